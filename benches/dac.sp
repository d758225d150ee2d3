gulpix DAC linearity into the photodiode node
* ============================================================================
* dac.sp   DAC current into PD for all 64 codes
* ============================================================================

.include circuits/bias.sp
.include circuits/photoreceptor.sp
.include circuits/follower.sp
.include circuits/level_up.sp
.include circuits/dac.sp
.include circuits/dac_switch.sp

* supplies, each rail through 10 ohm
vsupply supply   0        {vdd}
vlogic  logic    0        {vddd}
rvdda   supply   vdda     10
rvddr   supply   vddr     10
rvddd   logic    vddd     10

* bias currents
ipr     ib_pr    0        20n
rpr     ib_pr    0        10g
isf     vdda     ib_sf    10n
rsf     vdda     ib_sf    10g
idiff   vdda     ib_diff  20n
rdiff   vdda     ib_diff  10g
ion     vdda     ib_on    10n
ron     vdda     ib_on    10g
ioff    vdda     ib_off   10n
roff    vdda     ib_off   10g
irst    vdda     ib_rst   5n
rrst    vdda     ib_rst   10g
xbias   ib_pr ib_sf ib_diff ib_on ib_off ib_rst vdda 0 gulpix_bias

* photodiode and front end
iph     pd       0        1n
cpd     pd       0        100f
xpr     pd vpr vpr vdda ib_pr ib_sf vdda 0 gulpix_pr
xsf     vpr vsf ib_sf vdda 0 gulpix_sf

* test input, held high
vtest   test_in  0        {vddd}
rtest   test_in  test_a   1k
xbtest  test_x   test_a   vddd 0 sg13g2_buf_1
xuptest test_x   t        t_b   vddd vddr 0 gulpix_level_up

* code inputs, set by the sweep below
vcode0  code0_in 0        0
rcode0  code0_in code0_a  1k
xbcode0 code0_x  code0_a  vddd 0 sg13g2_buf_1
xup0    code0_x  b0       b0_b  vddd vddr 0 gulpix_level_up

vcode1  code1_in 0        0
rcode1  code1_in code1_a  1k
xbcode1 code1_x  code1_a  vddd 0 sg13g2_buf_1
xup1    code1_x  b1       b1_b  vddd vddr 0 gulpix_level_up

vcode2  code2_in 0        0
rcode2  code2_in code2_a  1k
xbcode2 code2_x  code2_a  vddd 0 sg13g2_buf_1
xup2    code2_x  b2       b2_b  vddd vddr 0 gulpix_level_up

vcode3  code3_in 0        0
rcode3  code3_in code3_a  1k
xbcode3 code3_x  code3_a  vddd 0 sg13g2_buf_1
xup3    code3_x  b3       b3_b  vddd vddr 0 gulpix_level_up

vcode4  code4_in 0        0
rcode4  code4_in code4_a  1k
xbcode4 code4_x  code4_a  vddd 0 sg13g2_buf_1
xup4    code4_x  b4       b4_b  vddd vddr 0 gulpix_level_up

vcode5  code5_in 0        0
rcode5  code5_in code5_a  1k
xbcode5 code5_x  code5_a  vddd 0 sg13g2_buf_1
xup5    code5_x  b5       b5_b  vddd vddr 0 gulpix_level_up

* DAC and output switch
* The sense source sits between the switch and PD, so it reads the current taken from PD.
xdac    b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b out dump ramp ramp
+       ib_off ib_sf ib_pr vdda vddr 0 gulpix_dac
xdsw    out pd_sense dump t t_b vdda 0 gulpix_dac_switch
vsense  pd       pd_sense 0

* ============================================================================
* code sweep
* ============================================================================

.control
setplot const
let high = 0
let count = 0
let bit = 0
let drive = 0
let offset = 0
let pd_start = 0
let bias_start = 0
let sampled = vector(64)

option noopiter
op
let const.high = v(vddd)
let const.offset = v(dump) - v(pd)
let const.pd_start = v(pd)
let const.bias_start = v(xdac.vbn_u)
destroy

* Each code is solved by gmin stepping. Source stepping fails at most codes now that the unit
* gate line is regulated, and its fallback, a 10 us transient, leaves DUMP and the unit gate
* line unsettled. A point that still lands off is solved again with source stepping.
option gminsteps=1
while const.count < 64
  let const.bit = 0
  while const.bit < 6
    let const.drive = const.high * (floor(const.count / 2^const.bit) - 2 * floor(const.count / 2^(const.bit + 1)))
    alter vcode$&const.bit dc = $&const.drive
    let const.bit = const.bit + 1
  end

  op
  if abs(v(dump) - v(pd) - const.offset) > 3m | abs(v(pd) - const.pd_start) > 3m | abs(v(xdac.vbn_u) - const.bias_start) > 0.5m
    destroy
    option gminsteps=0
    op
    option gminsteps=1
  end
  let const.sampled[const.count] = i(vsense)
  destroy
  let const.count = const.count + 1
end

setplot new
let code = vector(64)
let current = const.sampled
setscale code current
wrdata dac_currents.txt current
.endc

.end
