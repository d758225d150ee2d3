gulpix mismatch_off: OFF threshold at 1 nA from falling exponential light ramps of three rates
* ============================================================================
* mismatch_off.sp   OFF threshold from falling light ramps at three rates
* ============================================================================

.include circuits/core.sp
.include circuits/gulpix.sp
.include benches/fixture.sp

* power-on latch clear at the operating point, for the reason given in
* benches/mismatch.sp (failure note 1.57)
.nodeset v(xdut.xcore.xreset_pon)=0

* schedule of one ramp
* Each ramp is a transient of its own from the operating point, with the
* channel held in reset at 1 nA. It is released at 40 us, the light steps to
* -10 % 10 us later and falls as exp(-rate t) after 20 us of settling. The run
* stops at the OFF event, and the post extrapolates the contrast at the
* three events to zero rate.
.param rate    = 1000
.param release = 40u
.param step    = {release + 10u}
.param ramp    = {step + 20u}

* supplies, each rail through 10 ohm, and bias
vsupply supply 0 {vdd}
vlogic  logic  0 {vddd}
rvdda   supply vdda 10
rvddr   supply vddr 10
rvddd   logic  vddd 10
xbias   ib_pr ib_sf ib_diff ib_on ib_off ib_rst vdda 0 bench_bias

* light in nA: 1 under reset, -10 % in 1 us, then exp(-rate t)
.func rise(t) = min(max(t/1u, 0), 1)
blight  light 0 v = '(1 - 0.1*rise(time - step))*exp(-rate*max(time - ramp, 0))'
xpd     pd light 0 bench_photodiode

* forced reset until the release
vreset  reset_in 0 pwl(0 {vddd} {release} {vddd} {release + 10n} 0)

* logic inputs on VDDD, only RESET moving
vzero   zero_in  0 0
xinputs reset_in zero_in zero_in zero_in zero_in zero_in zero_in zero_in
+       reset test code0 code1 code2 code3 code4 code5 vddd 0 bench_inputs

* channel, events loaded as by a VDDD gate
xdut    vdda vddr vddd 0 pd vdda ib_pr ib_sf ib_diff ib_on ib_off ib_rst
+       test code0 code1 code2 code3 code4 code5 reset on off gulpix
con     on  0 5f
coff    off 0 5f

* end of each ramp
* Each ramp ends a little beyond the event of a -30 % threshold at its rate,
* so a sample with a threshold further out gives no event and fails the run.
.csparam release = {release}
.csparam ramp    = {ramp}
.csparam end1    = {ramp + ln(0.9/0.65)/1000}
.csparam end2    = {ramp + ln(0.9/0.63)/2000}
.csparam end3    = {ramp + ln(0.9/0.60)/4000}
.csparam half    = {0.5*vddd}

.control
save v(light) v(on) v(off) v(vddd)
set wr_singlescale

* ramps for the post: name, rate, release, ramp start, ramp end, data
* Each run sets its breakpoints afresh and stops at its first event. The
* sample keeps its mismatch over the three runs.
stop when v(on) > $&half
stop when v(off) > $&half
tran 0.5u $&end1 0 2u
wrdata mismatch_off_slow.txt v(light) v(on) v(off) v(vddd)
echo "ramp: slow 1000 $&release $&ramp $&end1 mismatch_off_slow.txt"

alterparam rate = 2000
reset
delete all
stop when v(on) > $&half
stop when v(off) > $&half
tran 0.5u $&end2 0 2u
wrdata mismatch_off_middle.txt v(light) v(on) v(off) v(vddd)
echo "ramp: middle 2000 $&release $&ramp $&end2 mismatch_off_middle.txt"

alterparam rate = 4000
reset
delete all
stop when v(on) > $&half
stop when v(off) > $&half
tran 0.5u $&end3 0 2u
wrdata mismatch_off_fast.txt v(light) v(on) v(off) v(vddd)
echo "ramp: fast 4000 $&release $&ramp $&end3 mismatch_off_fast.txt"
.endc

.end
