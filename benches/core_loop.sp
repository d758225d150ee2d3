gulpix core: photoreceptor loop gain at 10 nA on the extracted core
* ============================================================================
* core_loop.sp   photoreceptor loop of the drawn core, opened at VFB
* ============================================================================
* As in stability.sp: the level above joins VFB to VPR, so the loop opens
* there, with a huge inductor that keeps the operating point and a huge
* capacitor that injects the signal. 10 nA is the photocurrent with the
* least margin.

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
.param iph=10n
iph     pd  0   {iph}
cpd     pd  0   100f

* core in normal mode with RESET high, so the differencer is held in reset,
* which gives FG a firm operating point and leaves the photoreceptor loop as it is
xcore   pd vdda vpr vfb vsf fg vdiff vc2 con coff rst_b vddr on off out dump 0 vddr
+       ib_pr ib_sf ib_diff ib_on ib_off ib_rst vdda vddr vddd 0 gulpix_core
rc2     vc2   vdiff 1m

* test DAC at code 0, every unit parked on DUMP
xdac    0 vddr 0 vddr 0 vddr 0 vddr 0 vddr 0 vddr out dump ramp ramp
+       ib_off ib_sf ib_pr vdda vddr 0 gulpix_dac

* start-up detector of the DAC, settled low
* Without this hint gmin and source stepping failed at slow_cold, and the
* transient operating point left VFB near 0 V.
.nodeset v(xdac.hstart)=0

* photoreceptor loop, opened at the feedback gate
lpr     vpr vfb 1t
cpr     vfb injpr 1
vinjpr  injpr 0 dc 0 ac 1

.control
ac dec 40 10 100meg
let pr_loop = -v(vpr)/v(vfb)
wrdata pr_loop.txt pr_loop
.endc

.end
