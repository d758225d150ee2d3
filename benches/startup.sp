gulpix startup: 10 us supply ramp to an idle channel at 1 nA
* ============================================================================
* startup.sp   power-up of the whole channel under a held reset
* ============================================================================
* Supplies and bias currents ramp together in 10 us, and RESET is released as
* the ramp ends. The post takes the time at which VPR stays within 1 % contrast
* (0.35 mV) of its final level, the reset switch has opened (RST_B high) and
* the last event pulse has ended, and counts the event pulses that start after
* the release. The channel holds itself in reset for well over 100 us after
* power-up and must give no event at all.

.include circuits/core.sp
.include circuits/gulpix.sp
.include benches/fixture.sp

* truncation error control
* The sign-off trtol of 1 is loosened to the default of 7. The ready time
* moved by 0.02 us at typical and read within 0.1 us of the sign-off figures
* at slow_cold and fast_hot, and the run took a quarter less time.
.options trtol=7

* supplies and bias currents, ramped together, each rail through 10 ohm
vsupply supply  0       pwl(0 0 10u {vdd})
vlogic  logic   0       pwl(0 0 10u {vddd})
rvdda   supply  vdda    10
rvddr   supply  vddr    10
rvddd   logic   vddd    10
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

vlight  light 0 1
xpd     pd light 0 bench_photodiode

* RESET rises with the logic rail and falls as the ramp ends
.param release = 10.01u
vreset  reset_in 0 pwl(0 0 10u {vddd} {release} 0)

* logic inputs on VDDD, only RESET moving
vzero   zero_in  0 0
xinputs reset_in zero_in zero_in zero_in zero_in zero_in zero_in zero_in
+       reset test code0 code1 code2 code3 code4 code5 vddd 0 bench_inputs

* channel, events loaded as by a VDDD gate
xdut    vdda vddr vddd 0 pd vdda ib_pr ib_sf ib_diff ib_on ib_off ib_rst
+       test code0 code1 code2 code3 code4 code5 reset on off gulpix
con     on  0 5f
coff    off 0 5f

.csparam release = {release}

.control
save v(on) v(off) v(vddd) v(xdut.vpr) v(xdut.rst_b)
tran 0.5u 1500u uic
set wr_singlescale
wrdata startup.txt v(xdut.vpr) v(on) v(off) v(vddd) v(xdut.rst_b)

* release time for the post, which counts the events after it
echo "release: $&release"
.endc

.end
