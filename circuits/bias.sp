* ============================================================================
* bias.sp   diode references for the five bench bias currents
* ============================================================================
* Each pin is the gate line itself, so a bias generator sees one diode per pin.

.subckt gulpix_bias IB_PR IB_SF IB_DIFF IB_ON IB_OFF IB_RST VDDA VSS

* photoreceptor load reference, 20 nA out of the pin
xmpr    IB_PR   IB_PR   VDDA VDDA sg13_hv_pmos w=1u   l=4u            $ 80 nA/sq, pin near 1.15 V

* follower sink and cascode gate, 10 nA
* Long and narrow so that its gate sits high enough to serve as VCAS.
xmsf    IB_SF   IB_SF   VSS  VSS  sg13_hv_nmos w=0.3u l=10u           $ moderate inversion, about 0.7 V

* differencer sink reference, 20 nA
xmdiff  IB_DIFF IB_DIFF VSS  VSS  sg13_hv_nmos w=4u   l=16u           $ as the sink, 64 um2 for the ON spread (failure note 1.45)

* reset loop reference, 5 nA
* The line of its own takes the switched mirrors of the reset loop off
* VBN_DIFF. The diode puts the line near the VBN_DIFF level, so the timer
* mirror carries about IDIFF/5, as it did from VBN_DIFF.
xmrst   IB_RST  IB_RST  VSS  VSS  sg13_hv_nmos w=0.7u l=8u

* comparator load references, 10 nA, copied 1:10
xmon    IB_ON   IB_ON   VSS  VSS  sg13_hv_nmos w=0.8u l=50u   m=10    $ ten units as the ON load, 40 um2 for the ON spread (failure note 1.45)
xmoff   IB_OFF  IB_OFF  VSS  VSS  sg13_hv_nmos w=0.4u l=25u   m=10    $ ten 10 um2 units, pin above 0.4 V

* wire loads (estimates)
xcw1    IB_PR   VSS cparasitic c=5f
xcw2    IB_SF   VSS cparasitic c=10f
xcw3    IB_DIFF VSS cparasitic c=5f
xcw4    IB_ON   VSS cparasitic c=5f
xcw5    IB_OFF  VSS cparasitic c=10f
xcw6    IB_RST  VSS cparasitic c=5f

.ends gulpix_bias
