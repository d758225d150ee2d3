gulpix latency: +50 % and -50 % steps at 1 nA to the ON and OFF outputs
* ============================================================================
* latency.sp   event latency for half-contrast steps at 1 nA
* ============================================================================

.include circuits/core.sp
.include circuits/gulpix.sp
.include benches/fixture.sp

* supplies, each rail through 10 ohm, and bias
vsupply supply 0 {vdd}
vlogic  logic  0 {vddd}
rvdda   supply vdda 10
rvddr   supply vddr 10
rvddd   logic  vddd 10
xbias   ib_pr ib_sf ib_diff ib_on ib_off ib_rst vdda 0 bench_bias

* light in nA: +50 % at 200 us, back to 1 under reset, -50 % at 500 us
vlight  light 0 pwl(0 1 200u 1 201u 1.5 300u 1.5 301u 1 500u 1 501u 0.5)
xpd     pd light 0 bench_photodiode

* forced reset before each step, the second at 300 us once the ON pulse has ended
vreset  reset_in 0 pwl(0 {vddd} 100u {vddd} 100.01u 0 300u 0 300.01u {vddd} 400u {vddd} 400.01u 0)

* logic inputs on VDDD, only RESET moving
vzero   zero_in  0 0
xinputs reset_in zero_in zero_in zero_in zero_in zero_in zero_in zero_in
+       reset test code0 code1 code2 code3 code4 code5 vddd 0 bench_inputs

* channel, events loaded as by a VDDD gate
xdut    vdda vddr vddd 0 pd vdda ib_pr ib_sf ib_diff ib_on ib_off ib_rst
+       test code0 code1 code2 code3 code4 code5 reset on off gulpix
con     on  0 5f
coff    off 0 5f

.csparam half = {0.5*vddd}

.control
save v(on) v(off) v(light) v(vddd) v(xdut.vpr) v(xdut.vdiff)

* The run stops at the OFF edge, which ends the last measure.
stop when time > 500u when v(off) > $&half
tran 0.2u 700u
let half = v(vddd)[0]/2
meas tran on_s  trig v(light) val=1.25 rise=1 targ v(on)  val=$&half rise=1
meas tran off_s trig v(light) val=0.75 fall=1 targ v(off) val=$&half rise=1
let on_us = on_s*1e6
let off_us = off_s*1e6
print on_us off_us

* reset offset and width, for the model and the review
meas tran reset_level   find v(xdut.vdiff) at=99u
meas tran release_level find v(xdut.vdiff) at=195u
meas tran pulse_s trig v(on) val=$&half rise=1 targ v(on) val=$&half fall=1
let reset_offset_mv = (release_level-reset_level)*1e3
let reset_width_us = pulse_s*1e6
print reset_offset_mv reset_width_us

* waveforms for the datasheet's step figure
set wr_singlescale
wrdata step.txt v(light) v(xdut.vpr) v(xdut.vdiff) v(on) v(off)
.endc

.end
