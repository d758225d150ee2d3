gulpix channel: light steps, test-mode entry and a code staircase at 1 nA
* ============================================================================
* channel.sp   whole channel doing its job over light and code steps
* ============================================================================

.include circuits/core.sp
.include circuits/gulpix.sp
.include benches/fixture.sp

* supplies and bias
vdda    vdda  0 {vdd}
vddd    vddd  0 {vddd}
xbias   ib_pr ib_sf ib_diff ib_on ib_off vdda 0 bench_bias

* light in nA: 1, +50 %, -50 %, then dark for test mode
vlight  light 0 pwl(0 1 200u 1 201u 1.5 500u 1.5 501u 0.75 900u 0.75 901u 0)
xpd     pd light 0 bench_photodiode

* forced reset at start, at test-mode entry and before the return to code 40
vreset  reset_in 0 pwl(0 {vddd} 100u {vddd} 100.01u 0 900u 0 900.01u {vddd} 1000u {vddd}
+ 1000.01u 0 2100u 0 2100.01u {vddd} 2200u {vddd} 2200.01u 0)
vtest   test_in 0 pwl(0 0 900u 0 900.01u {vddd})

* code 40, up to 50, back to 40, down to 30, one step each 100 us
vcode0  code0_in 0 pwl(0 0 1100u 0 1100.01u {vddd} 1200u {vddd} 1200.01u 0 1300u 0 1300.01u {vddd} 
+ 1400u {vddd} 1400.01u 0 1500u 0 1500.01u {vddd} 1600u {vddd} 1600.01u 0 1700u 0 1700.01u {vddd} 
+ 1800u {vddd} 1800.01u 0 1900u 0 1900.01u {vddd} 2000u {vddd} 2000.01u 0 2300u 0 2300.01u {vddd} 
+ 2400u {vddd} 2400.01u 0 2500u 0 2500.01u {vddd} 2600u {vddd} 2600.01u 0 2700u 0 2700.01u {vddd} 
+ 2800u {vddd} 2800.01u 0 2900u 0 2900.01u {vddd} 3000u {vddd} 3000.01u 0 3100u 0 3100.01u {vddd} 
+ 3200u {vddd} 3200.01u 0)
vcode1  code1_in 0 pwl(0 0 1200u 0 1200.01u {vddd} 1400u {vddd} 1400.01u 0 1600u 0 1600.01u {vddd} 
+ 1800u {vddd} 1800.01u 0 2000u 0 2000.01u {vddd} 2100u {vddd} 2100.01u 0 2300u 0 2300.01u {vddd} 
+ 2500u {vddd} 2500.01u 0 2700u 0 2700.01u {vddd} 2900u {vddd} 2900.01u 0 3100u 0 3100.01u {vddd})
vcode2  code2_in 0 pwl(0 0 1400u 0 1400.01u {vddd} 1800u {vddd} 1800.01u 0 2300u 0 2300.01u {vddd} 
+ 2700u {vddd} 2700.01u 0 3100u 0 3100.01u {vddd})
vcode3  code3_in 0 pwl(0 {vddd} 1800u {vddd} 1800.01u 0 2100u 0 2100.01u {vddd} 2300u {vddd} 
+ 2300.01u 0 3100u 0 3100.01u {vddd})
vcode4  code4_in 0 pwl(0 0 1800u 0 1800.01u {vddd} 2100u {vddd} 2100.01u 0 3100u 0 3100.01u {vddd})
vcode5  code5_in 0 pwl(0 {vddd} 3100u {vddd} 3100.01u 0)

* logic drivers on VDDD
xinputs reset_in test_in code0_in code1_in code2_in code3_in code4_in code5_in
+       reset test code0 code1 code2 code3 code4 code5 vddd 0 bench_inputs

* channel, events loaded as by a VDDD gate
xdut    vdda vddd 0 pd vdda ib_pr ib_sf ib_diff ib_on ib_off
+       test code0 code1 code2 code3 code4 code5 reset on off gulpix
con     on  0 5f
coff    off 0 5f

.control
save v(on) v(off) v(vddd) v(pd) v(xdut.vpr) v(xdut.vdiff)
tran 0.5u 3300u
set wr_singlescale
wrdata channel.txt v(on) v(off) v(vddd)

* VPR at the code step from 40 to 39: the settled step and the largest swing,
* whose difference shows the charge put onto PD
meas tran vpr_before find v(xdut.vpr) at=2299u
meas tran vpr_high max v(xdut.vpr) from=2300u to=2320u
meas tran vpr_low min v(xdut.vpr) from=2300u to=2320u
meas tran vpr_after find v(xdut.vpr) at=2395u
let vpr_step_mv = 1e3*(vpr_after-vpr_before)
let vpr_up = vpr_high-vpr_before
let vpr_down = vpr_before-vpr_low
if vpr_up > vpr_down
  let vpr_kick_mv = 1e3*vpr_up
else
  let vpr_kick_mv = -1e3*vpr_down
end
print vpr_step_mv vpr_kick_mv

* windows for the post: name, polarity, fewest and most events, start, end
* A +50 % step gives one or two ON events and a -50 % step one to four OFF
* events for thresholds of 15 to 25 %. The staircase must trip ON at codes 46
* to 50 and OFF at codes 34 to 30.
echo "window: release none 0 0 100e-6 200e-6"
echo "window: light_up on 1 2 200e-6 500e-6"
echo "window: light_down off 1 4 500e-6 900e-6"
echo "window: test_entry none 0 0 900e-6 1100e-6"
echo "window: codes_41_45 none 0 0 1100e-6 1600e-6"
echo "window: codes_46_50 on 1 1 1600e-6 2100e-6"
echo "window: return none 0 0 2100e-6 2300e-6"
echo "window: codes_39_35 none 0 0 2300e-6 2800e-6"
echo "window: codes_34_30 off 1 1 2800e-6 3300e-6"
.endc

.end
