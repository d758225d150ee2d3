gulpix power: both supplies and the bias currents, idle at 1 nA
* ============================================================================
* power.sp   static power of the idle channel at 1 nA
* ============================================================================
* The logic drivers have a supply of their own, so only the channel's VDDD
* current is counted. The bias sources hang on VDDA, so their power is in the
* analog supply, which feeds VDDA and VDDR.

.include circuits/core.sp
.include circuits/gulpix.sp
.include benches/fixture.sp

* supplies, each rail through 10 ohm, and bias
vsupply supply 0 {vdd}
vlogic  logic  0 {vddd}
rvdda   supply vdda 10
rvddr   supply vddr 10
rvddd   logic  vddd 10
vdrive  vdrive 0 {vddd}
xbias   ib_pr ib_sf ib_diff ib_on ib_off ib_rst vdda 0 bench_bias

vlight  light 0 1
xpd     pd light 0 bench_photodiode

vreset  reset_in 0 pwl(0 {vddd} 50u {vddd} 50.01u 0)

* logic inputs on the drivers' own supply, only RESET moving
vzero   zero_in  0 0
xinputs reset_in zero_in zero_in zero_in zero_in zero_in zero_in zero_in
+       reset test code0 code1 code2 code3 code4 code5 vdrive 0 bench_inputs

* channel, events loaded as by a VDDD gate
xdut    vdda vddr vddd 0 pd vdda ib_pr ib_sf ib_diff ib_on ib_off ib_rst
+       test code0 code1 code2 code3 code4 code5 reset on off gulpix
con     on  0 5f
coff    off 0 5f

.save v(on) v(off) i(vsupply) i(vlogic)
.tran 0.5u 300u
.meas tran analog_w avg par('-v(supply)*i(vsupply)') from=100u to=300u
.meas tran logic_w  avg par('-v(logic)*i(vlogic)') from=100u to=300u
.meas tran on_peak  max v(on)  from=60u to=300u
.meas tran off_peak max v(off) from=60u to=300u
.meas tran total_nw param='(analog_w+logic_w)*1e9'

.end
