gulpix disturbance: 100 mV, 1 ns step on the 1.2 V rail at 1 nA
* ============================================================================
* disturbance.sp   input-referred effect of a logic rail step
* ============================================================================
* A +5 % light step first calibrates VDIFF in contrast, then the rail steps
* with the channel idle. The largest VDIFF excursion is referred to the input
* through the calibration.

.include circuits/core.sp
.include circuits/gulpix.sp
.include benches/fixture.sp

* supplies, each rail through 10 ohm, and bias
* VDDD steps by 100 mV in 1 ns at 300 us.
vsupply supply 0 {vdd}
vlogic  logic  0 pwl(0 {vddd} 300u {vddd} 300.001u {vddd+0.1})
rvdda   supply vdda 10
rvddr   supply vddr 10
rvddd   logic  vddd 10
xbias   ib_pr ib_sf ib_diff ib_on ib_off ib_rst vdda 0 bench_bias

* light in nA, +5 % at 150 us for calibration
vlight  light 0 pwl(0 1 150u 1 151u 1.05)
xpd     pd light 0 bench_photodiode

vreset  reset_in 0 pwl(0 {vddd} 100u {vddd} 100.01u 0)

* logic inputs on VDDD, only RESET moving
vzero   zero_in  0 0
xinputs reset_in zero_in zero_in zero_in zero_in zero_in zero_in zero_in
+       reset test code0 code1 code2 code3 code4 code5 vddd 0 bench_inputs

* channel, events loaded as by a VDDD gate
xdut    vdda vddr vddd 0 pd vdda ib_pr ib_sf ib_diff ib_on ib_off ib_rst
+       test code0 code1 code2 code3 code4 code5 reset on off gulpix
con     on  0 5f
coff    off 0 5f

.save v(on) v(off) v(xdut.vdiff) v(xdut.vsf)
.tran 0.1u 400u
.meas tran before_cal  find v(xdut.vdiff) at=149u
.meas tran after_cal   find v(xdut.vdiff) at=299u

* excursion from the level 1 us before the step
* The window holds the whole kick and is kept to 20 us, because FG floats
* after the release and drifts by leakage (leak bench). Over the 100 us of
* the event window that drift can exceed the kick itself.
.meas tran upper       max v(xdut.vdiff) from=300u to=320u
.meas tran lower       min v(xdut.vdiff) from=300u to=320u
.meas tran on_peak     max v(on)  from=300u to=400u
.meas tran off_peak    max v(off) from=300u to=400u
.meas tran cal_v       param='abs(after_cal-before_cal)'
.meas tran excursion_v param='max(upper-after_cal, after_cal-lower)'
.meas tran input_pct   param='100*(exp(ln(1.05)*excursion_v/cal_v)-1)'
.meas tran sf_before   find v(xdut.vsf) at=149u
.meas tran sf_after    find v(xdut.vsf) at=299u
.meas tran diff_gain   param='(after_cal-before_cal)/(sf_after-sf_before)'
.meas tran spurious_events param='(on_peak > vddd/2 ? 1 : 0) + (off_peak > vddd/2 ? 1 : 0)'

.end
