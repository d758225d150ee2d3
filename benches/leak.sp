gulpix leak: drift of VDIFF after a forced reset at 1 nA, trip distances and the event rate it gives
* ============================================================================
* leak.sp   drift of the floating gate and its unprovoked event rate
* ============================================================================

.include circuits/core.sp
.include circuits/gulpix.sp
.include benches/fixture.sp

* tighter tolerance
* At the sign-off reltol of 1e-4 the simulator's own drift hid the leakage:
* on the extracted core of 93cd90c, with KLU, slow_cold read +0.183 mV/ms and
* typical -0.018 mV/ms, and at 1e-5 +0.020 and -0.041 mV/ms, so at those two
* corners the figure is still of the order of the simulator's drift. At
* fast_hot the junction's drift moved by 2 % between the two. Each run takes
* about twice as long as at 1e-4. A reset reloads the deck's options, so the
* trip runs keep 1e-5 as well (failure note 1.55).
.options reltol=1e-5

* solver
* With KLU the drift run at slow_cold read +2.2 mV/ms after a transient
* operating point, and +3.0 mV/ms at reltol 2e-5, where the operating point
* converged, against +0.0012 mV/ms with Sparse. Sparse solves the operating
* point at 1e-5 at every corner (failure note 1.55).
.options sparse

* schedule
* The drift is fitted over 500 us from 200 us after the release, in a run
* that holds the light at 1 nA. Two more runs from the operating point each
* release the channel at the same time, step the light by 12 % 100 us later,
* ramp it on at 300 e-folds per second after 20 us and stop at the event. The
* comparators' own lag adds a few millivolts to the trip distances at that
* rate, a few percent of the rate figure.
.param rate    = 300
.param sign    = 0
.param release = 100u
.param window0 = {release + 200u}
.param window1 = {window0 + 500u}
.param step    = {release + 100u}
.param ramp    = {step + 20u}

* supplies, each rail through 10 ohm, and bias
vsupply supply 0 {vdd}
vlogic  logic  0 {vddd}
rvdda   supply vdda 10
rvddr   supply vddr 10
rvddd   logic  vddd 10
xbias   ib_pr ib_sf ib_diff ib_on ib_off ib_rst vdda 0 bench_bias

* light in nA: 1, or for sign +-1 a 12 % step and then exp(+-rate t)
.func rise(t) = min(max(t/1u, 0), 1)
blight  light 0 v = '(1 + 0.12*sign*rise(time - step))*exp(sign*rate*max(time - ramp, 0))'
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

* schedule for the control section
* Each ramp ends at 27 % of contrast, beyond the trips at every corner.
.csparam window0 = {window0}
.csparam window1 = {window1}
.csparam quiet   = {step - 20u}
.csparam step    = {step}
.csparam ramp    = {ramp}
.csparam end_on  = {ramp + ln(1.27/1.12)/rate}
.csparam end_off = {ramp + ln(0.88/0.73)/rate}
.csparam half    = {0.5*vddd}

.control
save v(on) v(off) v(vddd) v(xdut.vdiff)

* drift over the window
* A least-squares line through the time points, from the vectors, because
* meas rounds its results to seven digits (1 uV at VDIFF), which is too
* coarse for a drift of a few uV/ms. V/s equals mV/ms.
* The simulator adds a drift of its own that grows with the number of time
* steps. At reltol 1e-4 and typical, over a 1 ms window, the figure read
* -0.0023, -0.0042 and -0.0100 mV/ms at maximum steps of 2, 1 and 0.5 us.
tran 1u $&window1
let inside = (time ge window0) and (time le window1)
let share = mean(inside)
let since = time - window0
let level = v(xdut.vdiff) - v(xdut.vdiff)[0]
let mean_t = mean(inside*since)/share
let mean_v = mean(inside*level)/share
let mean_tt = mean(inside*since*since)/share
let mean_tv = mean(inside*since*level)/share
let drift_mv_per_ms = (mean_tv - mean_t*mean_v)/(mean_tt - mean_t*mean_t)
let drift_events = vecmax(v(on)) gt half or vecmax(v(off)) gt half

* ON trip from the released level
* VDIFF is read 1 us before each event, because the latch kicks VDIFF by
* about 3 mV as it sets, just ahead of the event edge.
alterparam sign = 1
reset
delete all
stop when v(on) > $&half
stop when v(off) > $&half
tran 1u $&end_on
meas tran on_level avg v(xdut.vdiff) from=$&quiet to=$&step
meas tran on_s when v(on)=$&half rise=1 from=$&ramp
let before_on = on_s - 1u
meas tran on_trip find v(xdut.vdiff) at=$&before_on
let on_mv = 1e3*(on_trip - on_level)
meas tran on_early max v(on) from=0 to=$&ramp
let on_events = on_early gt half or vecmax(v(off)) gt half

* OFF trip from the released level
alterparam sign = -1
reset
delete all
stop when v(on) > $&half
stop when v(off) > $&half
tran 1u $&end_off
meas tran off_level avg v(xdut.vdiff) from=$&quiet to=$&step
meas tran off_s when v(off)=$&half rise=1 from=$&ramp
let before_off = off_s - 1u
meas tran off_trip find v(xdut.vdiff) at=$&before_off
let off_mv = 1e3*(off_trip - off_level)
meas tran off_early max v(off) from=0 to=$&ramp
let off_events = off_early gt half or vecmax(v(on)) gt half

* events outside the ramps
* An event in the drift window or before a ramp spoils the figures, and the
* ramps must each give their own polarity only.
if tran1.drift_events or tran2.on_events or off_events
    echo "error: an event outside its ramp"
end

* rate towards the side the drift moves to
let drift_mv_per_ms = tran1.drift_mv_per_ms
let on_mv = tran2.on_mv
if drift_mv_per_ms < 0
    let rate_hz = 1e3*drift_mv_per_ms/on_mv
else
    let rate_hz = 1e3*drift_mv_per_ms/off_mv
end
print drift_mv_per_ms on_mv off_mv rate_hz
.endc

.end
