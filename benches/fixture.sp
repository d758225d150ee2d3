* ============================================================================
* fixture.sp   bench sources: bias currents, logic drivers, photodiode
* ============================================================================

* solver for the whole-channel transients
* KLU takes a third less time than Sparse on the extracted channel, and it
* finds the operating point of mismatch samples at slow_cold where Sparse
* fails. The loop-gain benches keep Sparse, which KLU does not match there.
.options klu

* start-up detector of the DAC, settled low
* Every deck that includes this file names the channel xdut. Without the hint
* the operating point of forced_reset ended in NaN with KLU at typical and
* fell back on the transient operating point with Sparse at slow_cold, which
* left the reset loop unsettled and gave three wrong events.
.nodeset v(xdut.xdac.hstart)=0

* bias currents with a 10 Gohm source impedance
.subckt bench_bias IB_PR IB_SF IB_DIFF IB_ON IB_OFF IB_RST VDDA VSS
ipr     IB_PR   VSS     20n
rpr     IB_PR   VSS     10g
isf     VDDA    IB_SF   10n
rsf     VDDA    IB_SF   10g
idiff   VDDA    IB_DIFF 20n
rdiff   VDDA    IB_DIFF 10g
ion     VDDA    IB_ON   10n
ron     VDDA    IB_ON   10g
ioff    VDDA    IB_OFF  10n
roff    VDDA    IB_OFF  10g
irst    VDDA    IB_RST  5n
rrst    VDDA    IB_RST  10g
.ends bench_bias

* logic input through 1 kohm and a kit buffer on VDDD
.subckt bench_driver IN OUT VDDD VSS
rin     IN      A       1k
xbuf    OUT     A       VDDD VSS sg13g2_buf_1
.ends bench_driver

* the eight logic inputs of the channel, each through its own driver
.subckt bench_inputs RESET_IN TEST_IN C0_IN C1_IN C2_IN C3_IN C4_IN C5_IN
+ RESET TEST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VDDD VSS
xdreset RESET_IN RESET VDDD VSS bench_driver
xdtest  TEST_IN  TEST  VDDD VSS bench_driver
xdcode0 C0_IN    CODE0 VDDD VSS bench_driver
xdcode1 C1_IN    CODE1 VDDD VSS bench_driver
xdcode2 C2_IN    CODE2 VDDD VSS bench_driver
xdcode3 C3_IN    CODE3 VDDD VSS bench_driver
xdcode4 C4_IN    CODE4 VDDD VSS bench_driver
xdcode5 C5_IN    CODE5 VDDD VSS bench_driver
.ends bench_inputs

* photodiode: photocurrent out of PD beside its junction capacitance
.subckt bench_photodiode PD LIGHT VSS
gph     PD      VSS     LIGHT VSS 1n
cj      PD      VSS     100f
.ends bench_photodiode

