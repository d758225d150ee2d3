gulpix power return: a dip or a cycle of the supplies, then a +50 % step at 1 nA
* ============================================================================
* power_return.sp   latency to ON after the supplies have dropped and returned
* ============================================================================
* The channel powers up from 0 V with RESET low, ends its power-on reset and
* sits idle. At 250 us the supplies drop and return, and 400 us after the
* return the light steps by +50 % at 1 nA. RESET is never asserted, so only
* the channel's own power-on reset can bring it back. The figure is the time
* from the step to the ON edge. A missing edge leaves the measure empty,
* which fails the row.
*
* cycle = 0: VDDA and VDDR fall to 0 V in 1 us, stay there 20 us and rise in
*            1 us, with VDDD held.
* cycle = 1: VDDA, VDDR and VDDD fall to 0 V in 10 us, stay there 140 us and
*            rise in 10 us.

.include circuits/core.sp
.include circuits/gulpix.sp
.include benches/fixture.sp

.param whole = {cycle}
.param tdown = 250u
.param edge  = {1u + 9u*whole}
.param toff  = {20u + 120u*whole}
.param tback = {tdown + 2*edge + toff}
.param tstep = {tback + 400u}
.param vdlow = {vddd*(1 - whole)}

* supplies, each rail through 10 ohm
vsupply supply  0 pwl(0 0 10u {vdd} {tdown} {vdd} {tdown+edge} 0 {tdown+edge+toff} 0 {tback} {vdd})
vlogic  logic   0 pwl(0 0 10u {vddd} {tdown} {vddd} {tdown+edge} {vdlow} {tdown+edge+toff} {vdlow} {tback} {vddd})
rvdda   supply  vdda    10
rvddr   supply  vddr    10
rvddd   logic   vddd    10

* bias currents, ramped with the supplies and on throughout, 50 fF on each pin
ipr     ib_pr   0       pwl(0 0 10u 20n)
isf     vdda    ib_sf   pwl(0 0 10u 10n)
idiff   vdda    ib_diff pwl(0 0 10u 20n)
ion     vdda    ib_on   pwl(0 0 10u 10n)
ioff    vdda    ib_off  pwl(0 0 10u 10n)
irst    vdda    ib_rst  pwl(0 0 10u 5n)
rpr     ib_pr   0       10g
rsf     vdda    ib_sf   10g
rdiff   vdda    ib_diff 10g
ron     vdda    ib_on   10g
roff    vdda    ib_off  10g
rrst    vdda    ib_rst  10g
cpr     ib_pr   0       50f
csf     ib_sf   0       50f
cdiff   ib_diff 0       50f
con_b   ib_on   0       50f
coff_b  ib_off  0       50f
crst    ib_rst  0       50f

* light in nA: +50 % in 1 us at the step
vlight  light 0 pwl(0 1 {tstep} 1 {tstep+1u} 1.5)
xpd     pd light 0 bench_photodiode

* logic inputs on VDDD, all held low
vzero   zero_in  0 0
xinputs zero_in zero_in zero_in zero_in zero_in zero_in zero_in zero_in
+       reset test code0 code1 code2 code3 code4 code5 vddd 0 bench_inputs

* channel, each event output loaded by a kit buffer on VDDD and 10 fF
xdut    vdda vddr vddd 0 pd vdda ib_pr ib_sf ib_diff ib_on ib_off ib_rst
+       test code0 code1 code2 code3 code4 code5 reset on off gulpix
xldon   on_l  on  vddd 0 sg13g2_buf_1
xldoff  off_l off vddd 0 sg13g2_buf_1
con     on  0 10f
coff    off 0 10f

.csparam half = {0.5*vddd}
.csparam tstep = {tstep}
.csparam tend = {tstep + 120u}

.control
save v(on) v(light)

* The run stops at the first ON edge after the step, which ends the measure.
stop when time > $&tstep when v(on) > $&half
tran 0.5u $&tend uic
meas tran on_s trig v(light) val=1.25 rise=1 targ v(on) val=$&half td=$&tstep rise=1
let on_us = on_s*1e6
print on_us
.endc

.end
