gulpix leak: drift of VDIFF after a forced reset at 1 nA, trip distances and the event rate it gives
* ============================================================================
* leak.sp   drift of the floating gate and its unprovoked event rate
* ============================================================================

.include circuits/core.sp
.include circuits/gulpix.sp
.include benches/fixture.sp

* tighter tolerance
* At the sign-off reltol of 1e-4 the simulator's own drift hid the leakage:
* on the extracted core slow_cold read +0.183 mV/ms and typical -0.018 mV/ms,
* and at 1e-5 +0.020 and -0.041 mV/ms, so at those two corners the figure is
* still of the order of the simulator's drift. At fast_hot the junction's
* drift moved by 2 % between the two.
* The run takes twice as long.
.options reltol=1e-5

* schedule
* The drift is fitted over 500 us from 200 us after the first release. The
* ON and OFF passes then each start from a forced reset held for 100 us, as
* in the mismatch bench, step the light by 12 % and ramp it on at 300 e-folds
* per second until the event. The comparators' own lag adds a few millivolts
* to the trip distances at that rate, a few percent of the rate figure.
.param rate     = 300
.param release0 = 100u
.param window0  = {release0 + 200u}
.param window1  = {window0 + 500u}
.param release1 = {window1 + 100u}
.param step1    = {release1 + 100u}
.param ramp1    = {step1 + 20u}
.param stop1    = {ramp1 + ln(1.27/1.12)/rate}
.param release2 = {stop1 + 100u}
.param step2    = {release2 + 100u}
.param ramp2    = {step2 + 20u}
.param stop2    = {ramp2 + ln(0.88/0.73)/rate}
.param finish   = {stop2 + 1u}

* supplies, each rail through 10 ohm, and bias
vsupply supply 0 {vdd}
vlogic  logic  0 {vddd}
rvdda   supply vdda 10
rvddr   supply vddr 10
rvddd   logic  vddd 10
xbias   ib_pr ib_sf ib_diff ib_on ib_off ib_rst vdda 0 bench_bias

* light in nA: 1 under reset, a 12 % step, then exp(+-rate t) until the stop
* The light returns to 1 over 1 us, 2 us after RESET is asserted at the stop.
.func rise(t) = min(max(t/1u, 0), 1)
.func pass(t, step, ramp, stop, sign) = ((1 + 0.12*sign*rise(t - step))*exp(sign*rate*max(t - ramp, 0)) - 1)*(1 - rise(t - stop - 2u))
blight  light 0 v = '1 + pass(time, step1, ramp1, stop1, 1) + pass(time, step2, ramp2, stop2, -1)'
xpd     pd light 0 bench_photodiode

* forced reset at the start and before each pass
vreset  reset_in 0 pwl(0 {vddd} {release0} {vddd} {release0 + 10n} 0
+       {window1} 0 {window1 + 10n} {vddd} {release1} {vddd} {release1 + 10n} 0
+       {stop1} 0 {stop1 + 10n} {vddd} {release2} {vddd} {release2 + 10n} 0)

* logic inputs on VDDD, only RESET moving
vzero   zero_in  0 0
xinputs reset_in zero_in zero_in zero_in zero_in zero_in zero_in zero_in
+       reset test code0 code1 code2 code3 code4 code5 vddd 0 bench_inputs

* channel, events loaded as by a VDDD gate
xdut    vdda vddr vddd 0 pd vdda ib_pr ib_sf ib_diff ib_on ib_off ib_rst
+       test code0 code1 code2 code3 code4 code5 reset on off gulpix
con     on  0 5f
coff    off 0 5f

* schedule for the control section
.csparam release0 = {release0}
.csparam window0  = {window0}
.csparam window1  = {window1}
.csparam release1 = {release1}
.csparam step1    = {step1}
.csparam ramp1    = {ramp1}
.csparam stop1    = {stop1}
.csparam release2 = {release2}
.csparam step2    = {step2}
.csparam ramp2    = {ramp2}
.csparam stop2    = {stop2}
.csparam finish   = {finish}

.control
save v(on) v(off) v(vddd) v(xdut.vdiff)
tran 1u $&finish
let half = 0.5*v(vddd)[0]

* drift over the window
* A least-squares line through the time points, from the vectors, because
* meas rounds its results to seven digits (1 uV at VDIFF), which is too
* coarse for a drift of a few uV/ms. V/s equals mV/ms.
* The simulator adds a drift of its own that grows with the number of time
* steps. At reltol 1e-4 and typical, over a 1 ms window, the figure read
* -0.0023, -0.0042 and -0.0100 mV/ms at maximum steps of 2, 1 and 0.5 us.
let inside = (time ge window0) and (time le window1)
let share = mean(inside)
let since = time - window0
let level = v(xdut.vdiff) - v(xdut.vdiff)[0]
let mean_t = mean(inside*since)/share
let mean_v = mean(inside*level)/share
let mean_tt = mean(inside*since*since)/share
let mean_tv = mean(inside*since*level)/share
let drift_mv_per_ms = (mean_tv - mean_t*mean_v)/(mean_tt - mean_t*mean_t)

* trip distances from the released level
* VDIFF is read 1 us before each event, because the latch kicks VDIFF by
* about 3 mV as it sets, just ahead of the event edge.
let quiet_start = step1 - 20u
meas tran on_level avg v(xdut.vdiff) from=$&quiet_start to=$&step1
meas tran on_s when v(on)=$&half rise=1 from=$&ramp1 to=$&stop1
let before_on = on_s - 1u
meas tran on_trip find v(xdut.vdiff) at=$&before_on
let on_mv = 1e3*(on_trip - on_level)

let quiet_start = step2 - 20u
meas tran off_level avg v(xdut.vdiff) from=$&quiet_start to=$&step2
meas tran off_s when v(off)=$&half rise=1 from=$&ramp2 to=$&stop2
let before_off = off_s - 1u
meas tran off_trip find v(xdut.vdiff) at=$&before_off
let off_mv = 1e3*(off_trip - off_level)

* events outside the ramps
* An event in the drift window or before a ramp spoils the figures, and the
* ramps must each give their own polarity only.
meas tran on_quiet0  max v(on)  from=0 to=$&ramp1
meas tran off_quiet0 max v(off) from=0 to=$&ramp2
meas tran on_quiet1  max v(on)  from=$&release2 to=$&finish
if on_quiet0 > half or off_quiet0 > half or on_quiet1 > half
    echo "error: an event outside its ramp"
end

* rate towards the side the drift moves to
if drift_mv_per_ms < 0
    let rate_hz = 1e3*drift_mv_per_ms/on_mv
else
    let rate_hz = 1e3*drift_mv_per_ms/off_mv
end
print drift_mv_per_ms on_mv off_mv rate_hz
.endc

.end
