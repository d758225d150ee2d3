gulpix DAC start-up: 10 us supply ramp in test mode at code 40, dark
* ============================================================================
* dac_startup.sp   power-up of the test current at code 40
* ============================================================================
* PRD has its own supply, so its current is the current that the feedback
* transistor delivers into PD, which in the dark is the test current.

.include circuits/core.sp
.include circuits/gulpix.sp
.include benches/fixture.sp

* supplies and bias currents, ramped together, each rail through 10 ohm
vsupply supply  0       pwl(0 0 10u {vdd})
vlogic  logic   0       pwl(0 0 10u {vddd})
rvdda   supply  vdda    10
rvddr   supply  vddr    10
rvddd   logic   vddd    10
vprd    prd     0       pwl(0 0 10u {vdd})
ipr     ib_pr   0       pwl(0 0 10u 20n)
isf     vdda    ib_sf   pwl(0 0 10u 10n)
idiff   vdda    ib_diff pwl(0 0 10u 20n)
ion     vdda    ib_on   pwl(0 0 10u 10n)
ioff    vdda    ib_off  pwl(0 0 10u 10n)
irst    vdda    ib_rst  pwl(0 0 10u 5n)
rpr     ib_pr   0       10g
rsf     vdda    ib_sf   10g
rdiff   vdda    ib_diff 10g
ron     vdda    ib_on   10g
roff    vdda    ib_off  10g
rrst    vdda    ib_rst  10g

vlight  light 0 0
xpd     pd light 0 bench_photodiode

vreset  reset_in 0 pwl(0 0 10u {vddd} 10.01u 0)

* logic inputs on VDDD, TEST, CODE3 and CODE5 high for code 40
vzero   zero_in  0 0
xinputs reset_in vddd zero_in zero_in zero_in vddd zero_in vddd
+       reset test code0 code1 code2 code3 code4 code5 vddd 0 bench_inputs

* channel, events loaded as by a VDDD gate
xdut    vdda vddr vddd 0 pd prd ib_pr ib_sf ib_diff ib_on ib_off ib_rst
+       test code0 code1 code2 code3 code4 code5 reset on off gulpix
con     on  0 5f
coff    off 0 5f

.control
save i(vprd)
tran 1u 1500u uic
let test_current = -i(vprd)
set wr_singlescale
wrdata dac_startup.txt test_current
.endc

.end
