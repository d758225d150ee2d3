gulpix stability: photoreceptor, differencer and DUMP replica loop gains
* ============================================================================
* stability.sp   loop gains of the photoreceptor, differencer and DUMP
* ============================================================================
* Each loop is opened at a pin that the top level closes: a huge inductor
* keeps the operating point and a huge capacitor injects the signal.

.include circuits/core.sp
.include circuits/bias.sp
.include circuits/dac.sp

* supplies, each rail through 10 ohm, and bias currents
vsupply supply 0     {vdd}
vlogic  logic  0     {vddd}
rvdda   supply vdda  10
rvddr   supply vddr  10
rvddd   logic  vddd  10
xbias   ib_pr ib_sf ib_diff ib_on ib_off ib_rst vdda 0 gulpix_bias
ipr     ib_pr  0      20n
rpr     ib_pr  0      10g
isf     vdda   ib_sf  10n
rsf     vdda   ib_sf  10g
idiff   vdda   ib_diff 20n
rdiff   vdda   ib_diff 10g
ion     vdda   ib_on  10n
ron     vdda   ib_on  10g
ioff    vdda   ib_off 10n
roff    vdda   ib_off 10g
irst    vdda   ib_rst 5n
rrst    vdda   ib_rst 10g

* photodiode
* Only the photoreceptor row sets iph, and it reads only its own loop. The
* default of 0 marks the plain run, which holds 1 nA and opens the other two.
.param iph=0
.csparam photocurrent = {iph}
iph     pd  0   {iph > 0 ? iph : 1n}
cpd     pd  0   100f

* core in normal mode, RESET low, so the reset loop rests with the switch open
* A 1 Tohm resistor holds FG at the reset level, which junction leakage alone
* would not, and is open above 100 Hz.
xcore   pd vdda vpr vfb vsf fg vdiff vc2 con coff rst_b 0 on off out dump t t_b
+       ib_pr ib_sf ib_diff ib_on ib_off ib_rst vdda vddr vddd 0 gulpix_core
rfg     fg    vdiff 1t

* comparator outputs held at their idle levels for the operating point
* With CON and COFF free, gmin and source stepping failed in the reset loop and
* the transient operating point left the channel in reset. The inductors are
* open in every AC run.
lcon    con   0     1t
lcoff   coff  vdda  1t

* test DAC, at code 0 in normal mode or at code 63 in test mode
.param code=0
vbits   bits   0     {vdd*code/63}
vbitsb  bits_b 0     {vdd*(1-code/63)}
vtest   t      0     {vdd*code/63}
vtestb  t_b    0     {vdd*(1-code/63)}
xdac    bits bits_b bits bits_b bits bits_b bits bits_b bits bits_b bits bits_b out dump ramp dump_fb
+       ib_off ib_sf ib_pr vdda vddr 0 gulpix_dac

* start-up detector of the DAC, settled low
* Without this hint gmin and source stepping failed at slow_cold, and the
* transient operating point left VFB near 0 V.
.nodeset v(xdac.hstart)=0

* photoreceptor loop, opened at the feedback gate
lpr     vpr vfb 1t
cpr     vfb injpr 1
vinjpr  injpr 0 dc 0 ac 1

* differencer loop, opened at the top plate of C2
* MDP's gate-drain overlap also joins FG to VDIFF and stays closed, so the
* margin is that of the loop through C2 alone.
ldiff   vdiff vc2 1t
cdiff   vc2 injdiff 1
vinjdiff injdiff 0 dc 0 ac 1

* DUMP replica loop, opened at the gate of its follower
ldump   ramp dump_fb 1t
cdump   dump_fb injdump 1
vinjdump injdump 0 dc 0 ac 0

.control
if photocurrent > 0
* photoreceptor loop alone in a run with a photocurrent
  alter @vinjdiff[acmag] = 0
  ac dec 40 10 100meg
  let pr_loop = -v(vpr)/v(vfb)
  wrdata pr_loop.txt pr_loop
else
* differencer and DUMP loops in the plain run, one at a time
  alter @vinjpr[acmag] = 0
  alter @vinjdiff[acmag] = 1
  ac dec 40 1k 100meg
  let diff_loop = -v(vdiff)/v(vc2)
  wrdata diff_loop.txt diff_loop

  alter @vinjdiff[acmag] = 0
  alter @vinjdump[acmag] = 1
  ac dec 40 1 100meg
  let dump_loop = -v(ramp)/v(dump_fb)
  wrdata dump_code0.txt dump_loop

* every unit onto PD, only the keep-alive sink left on DUMP
  alterparam code = 63
  reset
  alter @vinjpr[acmag] = 0
  alter @vinjdiff[acmag] = 0
  alter @vinjdump[acmag] = 1
  ac dec 40 1 100meg
  let dump_loop = -v(ramp)/v(dump_fb)
  wrdata dump_code63.txt dump_loop
end
.endc

.end
