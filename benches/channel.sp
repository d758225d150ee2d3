gulpix channel: light steps, then test mode run by gulpix_seq at 1 nA
* ============================================================================
* channel.sp   whole channel doing its job over light and code steps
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

* light in nA: 1, +50 %, -50 %, then dark for test mode
vlight  light 0 pwl(0 1 200u 1 201u 1.5 500u 1.5 501u 0.75 900u 0.75 901u 0)
xpd     pd light 0 bench_photodiode

* forced reset at start, before the sequencer takes over
vreset  reset_start 0 pwl(0 {vddd} 100u {vddd} 100.01u 0)

* ============================================================================
* Sequencer
* ============================================================================
* gulpix_seq runs in Icarus from 900 us with a base of 40 and records its
* outputs in sequencer.txt. They reach the bridges 1.02 us after the clock
* edge, 20 ns from the wrapper and 1 us from d_cosim. The d_cosim delay must
* exceed the 0.5 us maximum step, or d_cosim cuts back steps already taken,
* and a step redone short of the edge makes Icarus report a time reversal.
.model  seq_rtl   d_cosim simulation="ivlng" sim_args=["$ROOT/build/channel_seq.vvp"] delay=1u
aseq    [on_d off_d]
+       [mark_d test_d code5_d code4_d code3_d code2_d code1_d code0_d seq_reset_d done_d] seq_rtl

* events back to the sequencer
.model  event_adc adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}
aevents [on off] [on_d off_d] event_adc

* Every output edge follows a toggle of mark by 20 ns, whose bridge puts a
* breakpoint there. Reached in one long step, a bridge edge stopped the
* solver at a code step (time step too small on IB_PR), where the same edge
* from a PWL source did not.
.model  mark_dac  dac_bridge out_low=0 out_high=1 t_rise=10n t_fall=10n
amark   [mark_d] [mark] mark_dac
rmark   mark 0 1meg

* sequencer outputs with 10 ns edges into the drivers
.model  drive_dac dac_bridge out_low=0 out_high={vddd} t_rise=10n t_fall=10n
adrive  [seq_reset_d test_d code0_d code1_d code2_d code3_d code4_d code5_d done_d]
+       [seq_reset test_in code0_in code1_in code2_in code3_in code4_in code5_in done] drive_dac

* The start reset joins channel_reset in a kit gate, because d_cosim holds
* every output low in the operating point, which does not converge with
* RESET low.
xrstor  reset_in reset_start seq_reset vddd 0 sg13g2_or2_1

* logic drivers on VDDD
xinputs reset_in test_in code0_in code1_in code2_in code3_in code4_in code5_in
+       reset test code0 code1 code2 code3 code4 code5 vddd 0 bench_inputs

* channel, events loaded as by a VDDD gate
xdut    vdda vddr vddd 0 pd vdda ib_pr ib_sf ib_diff ib_on ib_off ib_rst
+       test code0 code1 code2 code3 code4 code5 reset on off gulpix
con     on  0 5f
coff    off 0 5f

.control
save v(on) v(off) v(vddd) v(done) v(xdut.vpr)

* The run ends when the sequencer raises done and releases the channel in
* normal mode in the dark, which this bench does not judge. 3500 us covers
* an ON code of 50 and an OFF code of 30.
stop when v(done) > 0.9
tran 0.5u 3500u 0 0.5u
set wr_singlescale
wrdata channel.txt v(on) v(off) v(vddd)
wrdata channel_vpr.txt v(xdut.vpr)
let time_points = length(time)
print time_points

* windows for the post: name, polarity, fewest and most events, start, end
* A +50 % step gives one or two ON events and a -50 % step one to four OFF
* events for thresholds of 15 to 25 %. Test mode is judged from the
* sequencer's record, moved by the 1.02 us to the bridges, and its codes
* must lie in the ranges below.
echo "window: release none 0 0 100e-6 200e-6"
echo "window: light_up on 1 2 200e-6 500e-6"
echo "window: light_down off 1 4 500e-6 900e-6"
echo "record: sequencer.txt 1.02e-6"
echo "codes: on 46 50"
echo "codes: off 30 34"

* VPR at the first code step below the base, 40 to 39, measured by the post
echo "vpr: channel_vpr.txt"
.endc

.end
