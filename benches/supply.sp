gulpix supply: 10 mV, 1 ns step on VDDR and a slow 1 mV step on VDDA at 1 nA
* ============================================================================
* supply.sp   input-referred effect of steps on the analog rails
* ============================================================================

.include circuits/core.sp
.include circuits/gulpix.sp
.include benches/fixture.sp

* supplies, each rail through 10 ohm, and bias
* Each step is a source in series with one branch, so only its own rail moves.
* VDDR steps by 10 mV in 1 ns at 250 us, and VDDA rises by 1 mV from 350 to
* 360 us.
vsupply supply  0       {vdd}
vlogic  logic   0       {vddd}
vstepr  stepr   supply  pwl(0 0 250u 0 250.001u 10m)
vstepa  stepa   supply  pwl(0 0 350u 0 360u 1m)
rvdda   stepa   vdda    10
rvddr   stepr   vddr    10
rvddd   logic   vddd    10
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

.save v(on) v(off) v(vdda) v(vddr) v(xdut.vdiff)
.tran 0.2u 460u

* calibration, VDIFF per 5 % of contrast
.meas tran before_cal  find v(xdut.vdiff) at=149u
.meas tran after_cal   find v(xdut.vdiff) at=249u
.meas tran cal_v       param='after_cal-before_cal'

* VDDR step
* The excursion is taken over the 20 us after the step, which holds the whole
* kick. FG floats after the release and drifts by leakage (leak bench), and a
* longer window would add that drift to the figure.
.meas tran vddr_upper  max v(xdut.vdiff) from=250u to=270u
.meas tran vddr_lower  min v(xdut.vdiff) from=250u to=270u
.meas tran vddr_v      param='max(vddr_upper-after_cal, after_cal-vddr_lower)'
.meas tran vddr_pct    param='100*(exp(ln(1.05)*vddr_v/abs(cal_v))-1)'
.meas tran on_peak     max v(on)  from=250u to=350u
.meas tran off_peak    max v(off) from=250u to=350u
.meas tran vddr_events param='(on_peak > vddd/2 ? 1 : 0) + (off_peak > vddd/2 ? 1 : 0)'

* slow VDDA step
* The comparators are referred to VDDA, so VDIFF is read against VDDA. Both
* are read 1 us before the step and 90 us after its end, once the
* differencer has settled.
.meas tran vdda_before find v(vdda) at=349u
.meas tran vdda_after  find v(vdda) at=450u
.meas tran diff_before find v(xdut.vdiff) at=349u
.meas tran diff_after  find v(xdut.vdiff) at=450u
.meas tran vdda_mv     param='1e3*(vdda_after-vdda_before)'
.meas tran vdda_v      param='(diff_after-vdda_after)-(diff_before-vdda_before)'
.meas tran vdda_pct_per_mv param='100*(exp(ln(1.05)*vdda_v/cal_v)-1)/vdda_mv'

.end
