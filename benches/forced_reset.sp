gulpix forced reset: 100 ns RESET after an ON event at code 48, code back to 40
* ============================================================================
* forced_reset.sp   short forced reset right after an ON event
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

* dark, test mode throughout
vlight  light 0 0
xpd     pd light 0 bench_photodiode

* forced reset at start, base code 36, code 48 at 150 us, code 24 at 300 us
* The base lies below 40 so that code 48 trips ON at every corner. The last
* step shows that the channel still fires after the short reset.
vstart  start 0 pwl(0 {vddd} 50u {vddd} 50.01u 0)
vstep   step  0 pwl(0 0 150u 0 150.01u {vddd})
vfall   fall  0 pwl(0 0 300u 0 300.01u {vddd})

* ============================================================================
* sequencer stand-in
* ============================================================================
* The first ON edge after the step starts a ramp of 1 V/us on a capacitor,
* which then holds itself near 1 V. RESET is asserted from 200 to 300 ns after
* the edge, as by a two-flop synchroniser, and the code returns to 40 as RESET
* rises.
.func rising(x, level) {0.5*(1 + tanh((x - level)/0.02))}

bcatch  0        seen i = 1e-6*max(rising(v(on), 0.5*v(vddd))*rising(v(step), 0.5*v(vddd)), rising(v(seen), 0.15))*(1 - rising(v(seen), 1))
cseen   seen     0    1p
rseen   seen     0    10meg

breset  reset_in 0    v = v(vddd)*(1 - (1 - rising(v(start), 0.6))*(1 - rising(v(seen), 0.2)*(1 - rising(v(seen), 0.3))))
bcode5  code5_in 0    v = v(vddd)*(1 - rising(v(fall), 0.6))
bcode4  code4_in 0    v = v(vddd)*max(rising(v(step), 0.6)*(1 - rising(v(seen), 0.2)), rising(v(fall), 0.6))
bcode3  code3_in 0    v = v(vddd)*rising(v(seen), 0.2)
bcode2  code2_in 0    v = v(vddd)*(1 - rising(v(step), 0.6))

* logic drivers on VDDD, codes 36, 48, 40 and 24 from bits 5 to 2
vzero   zero_in 0 0
xinputs reset_in vddd zero_in zero_in code2_in code3_in code4_in code5_in
+       reset test code0 code1 code2 code3 code4 code5 vddd 0 bench_inputs

* channel, events loaded as by a VDDD gate
xdut    vdda vddr vddd 0 pd vdda ib_pr ib_sf ib_diff ib_on ib_off ib_rst
+       test code0 code1 code2 code3 code4 code5 reset on off gulpix
con     on  0 5f
coff    off 0 5f

.control
save v(on) v(off) v(vddr) v(vddd) v(reset) v(xdut.rst_b)
tran 0.5u 450u
set wr_singlescale
wrdata forced_reset.txt v(on) v(off) v(vddd)

* forced reset and ON pulse widths, from the RESET pulse and the ON edge
let half_vddr = 0.5*v(vddr)[0]
let half_vddd = 0.5*v(vddd)[0]
meas tran reset_s trig v(reset) val=$&half_vddd rise=1 td=150u targ v(xdut.rst_b) val=$&half_vddr rise=1 td=150u
meas tran on_pulse_s trig v(on) val=$&half_vddd rise=1 targ v(on) val=$&half_vddd fall=1
let reset_width_us = 1e6*reset_s
let on_width_us = 1e6*on_pulse_s
print reset_width_us on_width_us

* windows for the post: name, polarity, fewest and most events, start, end
echo "window: settle none 0 0 0 150e-6"
echo "window: code_48 on 1 1 150e-6 300e-6"
echo "window: code_24 off 1 1 300e-6 450e-6"
.endc

.end
