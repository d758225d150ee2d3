gulpix mismatch: ON threshold at 1 nA from exponential light ramps of three rates
* ============================================================================
* mismatch.sp   ON threshold from light ramps at three rates
* ============================================================================

.include circuits/core.sp
.include circuits/gulpix.sp
.include benches/fixture.sp

* ramp rates in e-folds per second, and the light where each ramp stops
* The post extrapolates the contrast at the three ON events to zero rate. Each
* ramp stops a little beyond the event of a +30 % threshold at its rate, so a
* sample with a higher threshold gives no event and fails the run.
.param rate1 = 1000     top1 = 1.40
.param rate2 = 2000     top2 = 1.43
.param rate3 = 4000     top3 = 1.48

* schedule
* Each pass holds the channel in reset at 1 nA, releases it, steps the light to
* +10 % and ramps it from there after 20 us of settling. The later passes hold
* the reset for 50 us, past the end of the event's own reset. Their timer runs
* on its own bias line, so its expiry no longer kicks VDIFF, and holds of 50
* and 100 us read ON within 0.015 % of each other at typical and fast_hot.
.param release1 = 40u
.param step1    = {release1 + 10u}
.param ramp1    = {step1 + 20u}
.param stop1    = {ramp1 + ln(top1/1.1)/rate1}
.param release2 = {stop1 + 50u}
.param step2    = {release2 + 10u}
.param ramp2    = {step2 + 20u}
.param stop2    = {ramp2 + ln(top2/1.1)/rate2}
.param release3 = {stop2 + 50u}
.param step3    = {release3 + 10u}
.param ramp3    = {step3 + 20u}
.param stop3    = {ramp3 + ln(top3/1.1)/rate3}
.param finish   = {stop3 + 1u}

* supplies, each rail through 10 ohm, and bias
vsupply supply 0 {vdd}
vlogic  logic  0 {vddd}
rvdda   supply vdda 10
rvddr   supply vddr 10
rvddd   logic  vddd 10
xbias   ib_pr ib_sf ib_diff ib_on ib_off ib_rst vdda 0 bench_bias

* light in nA: 1 under reset, +10 % in 1 us, then exp(rate t) until the stop
* The light falls back to 1 over 1 us, 2 us after RESET is asserted at the stop.
.func rise(t) = min(max(t/1u, 0), 1)
.func pass(t, step, ramp, stop, rate) = ((1 + 0.1*rise(t - step))*exp(rate*max(t - ramp, 0)) - 1)*(1 - rise(t - stop - 2u))
blight  light 0 v = '1 + pass(time, step1, ramp1, stop1, rate1) + pass(time, step2, ramp2, stop2, rate2)
+                      + pass(time, step3, ramp3, stop3, rate3)'
xpd     pd light 0 bench_photodiode

* forced reset before each pass
vreset  reset_in 0 pwl(0 {vddd} {release1} {vddd} {release1 + 10n} 0
+       {stop1} 0 {stop1 + 10n} {vddd} {release2} {vddd} {release2 + 10n} 0
+       {stop2} 0 {stop2 + 10n} {vddd} {release3} {vddd} {release3 + 10n} 0)

* logic inputs on VDDD, only RESET moving
vzero   zero_in  0 0
xinputs reset_in zero_in zero_in zero_in zero_in zero_in zero_in zero_in
+       reset test code0 code1 code2 code3 code4 code5 vddd 0 bench_inputs

* channel, events loaded as by a VDDD gate
xdut    vdda vddr vddd 0 pd vdda ib_pr ib_sf ib_diff ib_on ib_off ib_rst
+       test code0 code1 code2 code3 code4 code5 reset on off gulpix
con     on  0 5f
coff    off 0 5f

* schedule for the post
.csparam rate1     = {rate1}
.csparam rate2     = {rate2}
.csparam rate3     = {rate3}
.csparam release1  = {release1}
.csparam release2  = {release2}
.csparam release3  = {release3}
.csparam ramp1     = {ramp1}
.csparam ramp2     = {ramp2}
.csparam ramp3     = {ramp3}
.csparam stop1     = {stop1}
.csparam stop2     = {stop2}
.csparam stop3     = {stop3}
.csparam finish    = {finish}

.control
save v(light) v(on) v(off) v(vddd)
tran 0.5u $&finish 0 2u
set wr_singlescale
wrdata mismatch.txt v(light) v(on) v(off) v(vddd)

* passes for the post: name, rate, release, ramp start, ramp stop
echo "ramp: slow $&rate1 $&release1 $&ramp1 $&stop1"
echo "ramp: middle $&rate2 $&release2 $&ramp2 $&stop2"
echo "ramp: fast $&rate3 $&release3 $&ramp3 $&stop3"
.endc

.end
