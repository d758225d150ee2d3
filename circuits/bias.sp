* ============================================================================
* bias.sp   diode references for the five bench bias currents
* ============================================================================
* Each pin is the gate line itself, so a bias generator sees one diode per pin.

.subckt gulpix_bias IB_PR IB_SF IB_DIFF IB_ON IB_OFF VDDA VSS

* photoreceptor load reference, 20 nA out of the pin
xmpr    IB_PR   IB_PR   VDDA VDDA sg13_hv_pmos w=1u   l=4u            $ 80 nA/sq, pin near 1.15 V

* follower sink and cascode gate, 10 nA
* Long and narrow so that its gate sits high enough to serve as VCAS.
xmsf    IB_SF   IB_SF   VSS  VSS  sg13_hv_nmos w=0.3u l=10u           $ moderate inversion, about 0.7 V

* differencer sink reference, 20 nA
* The reset timer's mirror hangs on this line too. Its restart as a forced
* reset ends kicked the line by about 3 mV while the reset switch opened, and
* the stored offset then spread by 20 mV between two mismatch samples at
* fast_hot. The capacitor holds the line through the release edge.
xmdiff  IB_DIFF IB_DIFF VSS  VSS  sg13_hv_nmos w=2u   l=8u            $ 16 um2 for matching
xcdiff  IB_DIFF VSS     cap_cmim w=26u l=26u                          $ 1 pF

* comparator load references, 10 nA, copied 1:10
xmon    IB_ON   IB_ON   VSS  VSS  sg13_hv_nmos w=0.4u l=25u   m=10    $ ten 10 um2 units, pin above 0.4 V
xmoff   IB_OFF  IB_OFF  VSS  VSS  sg13_hv_nmos w=0.4u l=25u   m=10    $ ten 10 um2 units, pin above 0.4 V

* wire loads (estimates)
xcw1    IB_PR   VSS cparasitic c=5f
xcw2    IB_SF   VSS cparasitic c=10f
xcw3    IB_DIFF VSS cparasitic c=5f
xcw4    IB_ON   VSS cparasitic c=5f
xcw5    IB_OFF  VSS cparasitic c=10f

.ends gulpix_bias
