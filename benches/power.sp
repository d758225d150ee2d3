gulpix power: both supplies and the bias currents, idle at 1 nA
* ============================================================================
* power.sp   static power of the idle channel at 1 nA
* ============================================================================
* The logic drivers have a supply of their own, so only the channel's VDDD
* current is counted. The bias sources hang on VDDA, so their power is in it.

.include circuits/core.sp
.include circuits/gulpix.sp
.include benches/fixture.sp

* supplies and bias
vdda    vdda  0 {vdd}
vddd    vddd  0 {vddd}
vdrive  vdrive 0 {vddd}
xbias   ib_pr ib_sf ib_diff ib_on ib_off vdda 0 bench_bias

vlight  light 0 1
xpd     pd light 0 bench_photodiode

vreset  reset_in 0 pwl(0 {vddd} 50u {vddd} 50.01u 0)

* logic inputs on the drivers' own supply, only RESET moving
vzero   zero_in  0 0
xinputs reset_in zero_in zero_in zero_in zero_in zero_in zero_in zero_in
+       reset test code0 code1 code2 code3 code4 code5 vdrive 0 bench_inputs

* channel, events loaded as by a VDDD gate
xdut    vdda vddd 0 pd vdda ib_pr ib_sf ib_diff ib_on ib_off
+       test code0 code1 code2 code3 code4 code5 reset on off gulpix
con     on  0 5f
coff    off 0 5f

.save v(on) v(off) i(vdda) i(vddd)
.tran 0.5u 300u
.meas tran analog_w avg par('-v(vdda)*i(vdda)') from=100u to=300u
.meas tran logic_w  avg par('-v(vddd)*i(vddd)') from=100u to=300u
.meas tran on_peak  max v(on)  from=60u to=300u
.meas tran off_peak max v(off) from=60u to=300u
.meas tran total_nw param='(analog_w+logic_w)*1e9'

.end
