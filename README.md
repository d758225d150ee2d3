# gulpix

gulpix is a temporal-contrast event channel on IHP SG13G2, the DVS half of a DAVIS pixel. A logarithmic photoreceptor turns the photocurrent into a voltage, a source follower drives a switched-capacitor differencing amplifier with a gain of -20, and two common-source comparators fire ON and OFF events when the light has changed by about 20 % since the last reset. Each event resets the differencer through a self-timed loop. In test mode a 6-bit current DAC with a 25 pA LSB sinks a known photocurrent from the photodiode node, so a tester without light can measure both thresholds.

Every analog device is sg13_hv_nmos or sg13_hv_pmos and every capacitor a cap_cmim. The analog section runs from two rails at the same voltage (1.62 to 1.98 V): a quiet VDDA for the photoreceptor, follower, differencer, comparators and bias diodes, and a switching VDDR for the reset loop, the level-up shifters and the DAC. The logic inputs and event outputs run from VDDD (1.08 to 1.32 V), over 0 to 70 C. Nothing is trimmed.

```
            IB_PR  IB_SF          IB_DIFF          IB_ON  IB_OFF  IB_RST
              |      |               |               |      |       |
        +----------------------------- bias -----------------------------------+
        | VBP_PR  VBN_SF (VCAS)   VBN_DIFF            VBN_ON  VBN_OFF  VBN_RST  |
        +----------------------------------------------------------------------+
                +-- Cm --+                         +-> cmp_on  -+
 photodiode PD -+-> photoreceptor -VPR-> follower -VSF-> differencer |-> reset_loop -> level_down -> ON, OFF
    ^                                          VDIFF +-> cmp_off -+      |  RST, RST_B
    |                                                ^-------------------+
    +-- dac_switch <-- dac (DUMP replica of PD) <-- level_up <-- CODE[5:0], TEST      RESET (level_up)
```

## 1 Design

The thresholds are ratio-referenced. At reset the differencer output sits at the source-gate voltage of its pFET MDP at IDIFF. Each comparator is a pFET from the same VDDA, loaded by 1 nA, so its trip point lies (UT/kp) ln(r) from the reset level. The photoreceptor and follower give UT per e-fold of photocurrent at VSF, so ln(1 + T) = ln(r) / (A kp) holds no UT and needs no trim over temperature (A the differencer gain, kp the pFET slope factor). MDP and both comparator pFETs are built from one 0.75/1.5 um unit, because the kit's hv pFET scales its threshold and its temperature drift with W and L. MDP is 24 units in parallel, the OFF pFET 16 units in parallel (r_off near 13) and the ON pFET 9 units in series, which carry IDIFF / 216 at reset (r_on near 11). The reset leaves VDIFF 5 to 12 mV below the reset level (section 2.3), which lowers the ON trip and raises the OFF trip, and the unit counts were set on the extracted core so that both thresholds sit near 20 % at every corner.

The photoreceptor is Miller-compensated by Cm (85 fF from VPR to PD), which holds its phase margin above 55 deg at 10 nA and above 80 deg at 1 nA at every corner (section 2.1, extracted core), and held it at seven crossed corners in a run before the reset loop was drawn (section 2.4). C1 and C2 are 46 and 2 units of one 8.3 fF cap_cmim, which gives a closed-loop gain of -19.7 to -20.4 on the extracted core (section 2.2). The reset switch is released by a slow edge, so it gives up most of its channel charge to MDP while it still conducts, and it has no dummy. The reset is timed by settling: its width comes from a copy of IB_RST discharging a 79 fF cap_cmim, and IB_RST is a fixed fraction of IB_DIFF, so the width tracks the differencer's time constant at every corner. RESET sets a latch that only the same timer clears, so even a 100 ns RESET gives a full reset, and a RESET held longer than the timer keeps the channel in reset until it falls. An event latch is likewise cleared only by the timer, which RESET restarts, so a pulse that RESET meets lasts until the forced reset ends (section 2.2).

The reset loop has a power-on state. Its timer capacitor is referred to VDDR, so the timer is full as the rail comes up, and a power-on latch, set by a fast rise of VDDR and cleared by the first expiry, holds the channel in reset with both event latches clear while the timer runs on a fifth of its current. While set, it also opens the pull-down of the forced-reset latch, so the reset is forced whatever charge that latch kept through a dip of the rails, and the channel came back by itself from a 20 us dip of VDDA and VDDR and from a 140 us cycle of all supplies (section 2.1). The first reset after power-up ends 150 to 192 us after the supply ramp begins (section 2.1, extracted core), with or without RESET after a fast ramp (datasheet section 3.1), which covers the 20 to 40 us that the follower needs to pull VSF back across C1 after the ramp has lifted it. The rails are kept apart because C1 refers FG to VSS through the follower while MDP and the comparators are referred to VDDA, so a millivolt on VDDA is about 4 % of contrast at VDIFF (section 2.2, extracted core). Nothing that switches draws from VDDA, and VDDR has n-wells of its own in the drawn core. The reset loop's mirrors hang on their own line VBN_RST, so VBN_DIFF carries only the differencer's static sink and needs no capacitor.

The test path is quiet. The DAC units stay biased in both modes and park on DUMP, which a regulated replica of the photoreceptor input holds at the PD voltage, and each bit's steering gates swing between VSS and a quiet local line VH. A follower drives the unit gate line, with the 20-unit reference closing the loop around it, and a start-up charge through a long pFET switch from VDDR brings VH up with it. That switch copies no bias line, so the end of the charge moves none.

The blocks are listed in the following table. Each is one hand-written subcircuit in circuits/, sized from the gm/ID tables that scripts/gmid.py makes from the kit (doc/gmid_hv.png).

| block | file | function |
|---|---|---|
| gulpix_pr | photoreceptor.sp | nFET feedback MFB, cascoded nFET input MIN (2/1 um, 20 nA), pFET load, Cm of 85 fF |
| gulpix_sf | follower.sp | nFET follower at ten times the MFB current density, so VSF sits at PD |
| gulpix_diff | differencer.sp | C1 46 and C2 2 units of 8.3 fF, MDP 24 units of 0.75/1.5 um, sink 4/16 um, reset pFET 0.30/0.40 um |
| gulpix_cmp_on | comparator_on.sp | 9 pFET units in series against a 1 nA load of 0.8/50 um |
| gulpix_cmp_off | comparator_off.sp | 16 pFET units in parallel against a 1 nA load of 0.4/25 um |
| gulpix_reset | reset_loop.sp | two polarity latches cleared only by the timer, forced-reset latch, power-on latch, timer on 79 fF referred to VDDR, slew-limited release, all on VDDR and VBN_RST |
| gulpix_dac | dac.sp | 63 units of 25 pA (0.75/33 um), unit gate line driven by a follower, saturated steering, DUMP replica, on VDDR |
| gulpix_dac_switch | dac_switch.sp | OUT to PD on TEST, to DUMP otherwise, dummy on PD |
| gulpix_bias | bias.sp | one diode per bias pin, the IB_DIFF diode as the sink (4/16 um), the IB_ON and IB_OFF diodes ten units of their loads |
| gulpix_level_up | level_up.sp | VDDD inverter and cross-coupled VDDR shifter |
| gulpix_level_down | level_down.sp | VDDD inverter pair |

circuits/core.sp (gulpix_core) and circuits/gulpix.sp (the top) only instantiate blocks. The core is the whole in-pixel channel: the photoreceptor, follower, differencer, both comparators, the reset loop, the DAC switch and the two level-down shifters. It is drawn by layout/core.py (section 2.3). It brings VFB and VC2 out as pins, which the top joins to VPR and VDIFF, so that a bench can open either loop on the extracted core, and CON, COFF and RST_B as pins for probing. The DAC, the bias block and the level-up shifters stay schematic, as the periphery that an array shares.

The ports of the top subcircuit gulpix are listed in the following table.

| port | type | function |
|---|---|---|
| VDDA | supply | 1.8 V quiet analog rail: photoreceptor, follower, differencer, comparators, bias diodes |
| VDDR | supply | 1.8 V switching analog rail: reset loop, level-up shifters, DAC |
| VDDD, VSS | supply | 1.2 V logic, common ground |
| PD | analog | photodiode cathode, photocurrent flows out to VSS |
| PRD | analog | feedback transistor drain, tied to VDDA |
| IB_PR | bias | 20 nA drawn out of the pin |
| IB_SF, IB_DIFF, IB_ON, IB_OFF | bias | 10, 20, 10 and 10 nA driven into the pins |
| IB_RST | bias | 5 nA driven into the pin, a quarter of IB_DIFF, sets the reset timer and release currents |
| TEST | VDDD input | DAC switched onto PD |
| CODE0 to CODE5 | VDDD input | DAC code, CODE0 the LSB |
| RESET | VDDD input | resets the differencer for at least one reset width and as long as it is held, with no event; not needed after a fast supply ramp, held through a slow one (datasheet section 3.1) |
| ON, OFF | VDDD output | one pulse per event, one reset width long (25 to 28 us at the sign-off corners, section 2.2), longer when RESET arrives during it |

The test mode is run by the sequencer rtl/gulpix_seq.sv at 10 MHz. From a base code of 40 it holds the channel in reset, releases it with the base applied, waits 100 us, steps the code up one LSB every 100 us until ON fires, returns to the base under reset, and steps down until OFF fires. scripts/thresholds.py turns the two codes into thresholds, (on_code - 0.5) / base - 1 and (off_code + 0.5) / base - 1. A real-number SystemVerilog model of the channel (model/gulpix_model.sv) is fitted at each corner from short runs of the blocks, and serves the sequencer's benches and the records that are too long for transistors. doc/datasheet.rst describes the IP as a datasheet, with the sequencer's ports and timing and the main curves.

## 2 Results

Every figure below comes from one whole run of .ci/run in a clean clone of commit 6ded272 on 2026-12-24, that is `signoff run` of signoff/gulpix.toml and of signoff/gulpix_core.toml, unless it names another run. Both ended in SIGNOFF PASS. The core (the whole in-pixel channel with its reset loop) is drawn, and every bench that holds it runs its C-only extraction. The DAC, the bias block and the level-up shifters stay schematic, so signoff prints every row as met on the schematic. The source column says "extracted core" where the bench runs the extracted core, "schematic" where it runs no drawn block (the dac bench), "model" where the figure is judged on the real-number model fitted at that corner, "logic" for the sequencer's Icarus testbenches and "routed" for its OpenROAD flow. The corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C) and fast_hot (ff, 1.98 V, 70 C), with VDDD at 1.2, 1.08 and 1.32 V and VDDR equal to VDDA.

### 2.1 Rows of the specification

The rows of the specification are listed in the following table.

| row | limit | typical | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| ON threshold at 1 nA | +15 to +25 % | +19.25 % | +19.85 % | +19.25 % | extracted core |
| OFF threshold at 1 nA | -15 to -25 % | -19.85 % | -19.15 % | -20.75 % | extracted core |
| ON threshold sigma, 30 samples | at most 3 % | 0.62 % (mean 19.39 %, 18.22 to 20.62 %) | | | extracted core |
| latency, +50 % step to ON | at most 100 us | 9.84 us | 9.72 us | 10.49 us | extracted core |
| latency, -50 % step to OFF | at most 100 us | 15.84 us | 14.80 us | 17.31 us | extracted core |
| disturbance from a 100 mV, 1 ns VDDD step | at most 5 % | 0.0024 % | 0.0037 % | 0.00031 % | extracted core |
| events from that step | 0 | 0 | 0 | 0 | extracted core |
| power, 1 nA, no events | at most 300 nW | 249.8 nW | | | extracted core |
| DAC INL at 70 C, 30 samples | at most 1 LSB | worst 0.33 LSB | | | schematic |
| DAC smallest step at 70 C, 30 samples | at least 0 | worst 0.38 LSB | | | schematic |
| DAC DNL at 70 C, 30 samples (stretch) | at most 0.25 LSB | worst 0.62 LSB, 17 of 30 over | | | schematic |
| wrong or missing events, channel bench | 0 | 0 | 0 | 0 | extracted core |
| photoreceptor phase margin at 10 pA | at least 45 deg | 90.1 deg | 90.1 deg | 90.1 deg | extracted core |
| photoreceptor phase margin at 1 nA | at least 45 deg | 82.7 deg | 83.1 deg | 82.2 deg | extracted core |
| photoreceptor phase margin at 10 nA | at least 45 deg | 56.3 deg | 57.2 deg | 55.2 deg | extracted core |
| differencer phase margin, loop opened at C2's plate | at least 45 deg | 111.6 deg | 112.6 deg | 110.7 deg | extracted core |
| DUMP loop phase margin, codes 0 and 63 | at least 45 deg | 56.2 deg | 56.8 deg | 55.6 deg | extracted core |
| start-up from a 10 us supply ramp | at most 1000 us | 157.9 us | 191.5 us | 150.1 us | extracted core |
| model against transistors, ON threshold at 1 nA | at most 2 % | 0.07 % | 0.18 % | 0.17 % | model and extracted core |
| sequencer's ON threshold from a base of 40 against a step | at most 2.5 % | 0.43 % | 0.92 % | 0.33 % | model |
| sequencer testbench failures | 0 | 0 | | | logic |
| unknown sequencer outputs after reset | 0 | 0 | | | logic |
| setup slack, slow library corner, 5 % derate | at least 0 ns | 78.12 ns | | | routed |
| hold slack, fast library corner, 5 % derate | at least 0 ns | 0.114 ns | | | routed |
| routing and DRC violations | 0 | 0 | | | routed |

The DAC rows are at 70 C at the typical process corner. The DNL row is a stretch row and gates nothing. The mismatch row is judged at typical; section 2.4 gives slow_cold and fast_hot. The differencer's loop is opened at the top plate of C2 while MDP's gate-drain overlap stays closed, so its margin is that of the loop through C2 alone. The start-up time includes the reset that the channel holds after power-up by itself (section 1). The model's ON threshold for a step was +19.18, +19.67 and +19.08 % against the transistors' +19.25, +19.85 and +19.25 %. The transistors' figure is the middle of a final bracket 0.1 % of contrast wide. The flow times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) library corners in one run, so its rows have one figure.

The project's own rows of signoff/gulpix.toml are listed in the following table.

| row | limit | typical | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| latency, +50 % step to ON, held to the channel before its reset loop was drawn | at most 11 us | 9.84 us | 9.72 us | 10.49 us | extracted core |
| latency, -50 % step to OFF, held the same way | at most 18 us | 15.84 us | 14.80 us | 17.31 us | extracted core |
| wrong or missing events when a 100 ns RESET follows ON at code 48 and the code returns to 40 | 0 | 0 | 0 | 0 | extracted core |
| events after RESET is released at the end of a 10 us supply ramp | 0 | 0 | 0 | 0 | extracted core |
| contrast referred to the input from a 10 mV, 1 ns VDDR step | at most 1 % | 0.032 % | 0.032 % | 0.029 % | extracted core |
| events from that step | 0 | 0 | 0 | 0 | extracted core |
| unprovoked events from the leakage drift of FG (stretch) | at most 1 Hz | 0.092 Hz | 0.042 Hz | 2.33 Hz, missed | extracted core |
| supply ramp to the DAC current at code 40 within 1 LSB of its final value | at most 1000 us | 309.0 us | 363.7 us | 263.4 us | extracted core |
| latency, +50 % step to ON, 400 us after a 20 us dip of VDDA and VDDR to 0 V with VDDD held, RESET never asserted | at most 100 us | 9.82 us | 9.71 us | 10.46 us | extracted core |
| latency, +50 % step to ON, 400 us after a 140 us cycle of all supplies to 0 V, RESET never asserted | at most 100 us | 9.83 us | 9.72 us | 10.46 us | extracted core |

The first two latency rows hold the comparator outputs short (section 2.3). The last two are one row, power_return_latency, at its two cases: the channel powers up with RESET low and idles, the supplies drop at 250 us, with 1 us edges for the dip and 10 us edges for the cycle, and the step comes 400 us after they are back. Before the power-on state opened the forced-reset latch's pull-down, the channel gave no event after the dip at typical (failure note 1.56). OFF at fast_hot keeps 0.69 us to its limit. The leak row is a stretch row and gates nothing. Section 2.2 gives its drift and trip distances and what limits them.

The planted faults were caught in the same run as listed in the following table.

| fault | slip | caught by |
|---|---|---|
| short_reset_delay | the reset timer's mirror ten times too wide, in the schematic and the layout script | forced_reset, 2, 2 and 1 wrong events at typical, slow_cold and fast_hot, with forced resets of about 3 us |
| power_up_sink | the timer's power-up sink drawn at the size of the main sink, in the schematic and the layout script | startup_events, an OFF event at 54.7 us at fast_hot |
| cm_too_small | Cm entered as 20 fF in the schematic and the layout script | photoreceptor_stability, 32.96 deg at fast_hot and 10 nA |
| step_direction | the down search steps the code up | logic_bench, 99 failures |
| cm_via_missing (core) | Cm's TopVia1 left out | LVS of signoff/gulpix_core.toml |

cm_too_small also moves the model: in a hand run of the sequence bench at typical with the patch applied at commit ff6c6de, the fitted photoreceptor damping fell from 1.71 to 0.70 at 1 nA and from 0.64 to 0.31 at 10 nA.

### 2.2 Figures for the design review

The same run printed the following figures, which have no row of their own. All come from the extracted core.

| figure | bench | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| differencer closed-loop gain | disturbance | -20.16 | -20.44 | -19.71 |
| reset offset at VDIFF | latency | -8.2 mV | -4.9 mV | -11.5 mV |
| reset width (event pulse) | latency | 26.6 us | 25.7 us | 28.0 us |
| forced reset width after a 100 ns RESET | forced_reset | 32.1 us | 30.3 us | 34.4 us |
| ON pulse under that RESET | forced_reset | 30.6 us | 28.6 us | 33.1 us |
| VPR step, code 40 to 39, settled | channel | -0.81 mV | -0.74 mV | -0.94 mV |
| VPR step, code 40 to 39, largest swing | channel | -0.88 mV | -0.90 mV | -0.95 mV |
| ON code recorded by gulpix_seq from a base of 40 | channel | 48 | 49 | 48 |
| OFF code recorded by gulpix_seq from a base of 40 | channel | 31 | 32 | 31 |
| contrast per millivolt of a slow VDDA step | supply | -4.20 %/mV | -4.72 %/mV | -3.67 %/mV |
| VDIFF drift after a reset, no shunt | leak | +0.0111 mV/ms | +0.0046 mV/ms | -0.252 mV/ms |
| ON trip from the released level | leak | -96.5 mV | -90.9 mV | -108.1 mV |
| OFF trip from the released level | leak | +121.6 mV | +107.8 mV | +142.8 mV |

The channel bench runs test mode from the sequencer itself, co-simulated in Icarus, and the codes are those that it recorded. Read by scripts/thresholds.py they give ON thresholds of +18.75, +21.25 and +18.75 % and OFF thresholds of -21.25, -18.75 and -21.25 %, each within one code (2.5 %) of the step threshold of section 2.1 at its corner. The reset offset spreads by 6.5 mV over the corners against the 2.5 mV of the plan's threshold budget. The unit counts of the OFF and ON pFETs absorb its typical value, and the spread shows as the 0.6 % spread of the ON threshold and 1.6 % of the OFF threshold over the corners. The largest VPR swing of a code step exceeds its settled value by at most 0.16 mV, which is about 14 aC across Cm. Hand runs of the DAC alone put 16 to 46 aC on PD per code step, against a budget of 20 aC, so that budget stays on the pending list.

A slow rise of VDDA by 1 mV after a reset reads as about 4 % less light, so a rise of 6 mV fires OFF at every corner, and VDDA must be held to about 0.2 mV for each percent of contrast that an application can spare between resets. VDDR moves the channel far less, 0.03 % for 10 mV. The drift of VDIFF after a reset comes from currents of a few femtoamperes on FG, about 0.05 mV/ms for each femtoampere. At fast_hot it is the junction of the reset switch, about 5 fA, which drives VDIFF down towards ON, and the drift gives an unprovoked event about every 0.43 s. At typical and slow_cold the figure is of the order of the simulator's own drift and not a measurement of the leakage. On the former core, typical read -0.018 and -0.041 mV/ms and slow_cold +0.183 and +0.020 mV/ms at reltol 1e-4 and 1e-5 (CI runs of 93cd90c and 5486945), and on the core of 9e18c0c the solver alone moved them from -0.038 to -0.016 mV/ms and from +2.16 to +0.0012 mV/ms (KLU against Sparse, failure note 1.55), while fast_hot moved by 11 %, from -0.267 to -0.237 mV/ms. The change of 3200dd5 (failure note 1.56) then moved them to +0.0089 and -0.0035 mV/ms and fast_hot to -0.240 mV/ms (CI run of 2cdf30c), and the shapes of 8cca872 (failure note 1.59), which added 0.01 fF to FG and drew nothing new at the reset switch, to +0.0111 and +0.0046 mV/ms and fast_hot to -0.252 mV/ms. Junction leakage at 27 C and 0 C is far smaller than at 70 C, so the channel's own rate there is likely below the printed one; how much of the printed drift is the simulator's was not separated.

### 2.3 Drawn core

The core is the whole in-pixel channel (photoreceptor, follower, differencer, both comparators, the reset loop, the DAC switch and the two level-down shifters). It is drawn by layout/core.py with gdstk on the kit's layers, without PCells, and is signed off alone by signoff/gulpix_core.toml. Magic extracts the wiring capacitance (parasitics "c"), and every bench of signoff/gulpix.toml that includes the core runs that extracted netlist. The figures of this section come from `signoff run signoff/gulpix_core.toml` at commit 4a823a3, which lengthened the differencer's sink and the ON load (section 2.4), the capacitances from the netlist that `signoff extract signoff/gulpix_core.toml` writes at that commit, and the bench figures from `signoff sim signoff/gulpix.toml BENCH --corner NAME` there, all on the extracted core. Commit 3200dd5 added one nFET to the forced-reset latch in the timer lane (failure note 1.56), and the extraction at 3200dd5 gives the same figures as 4a823a3 for every net in the tables of this section, except SET_OFF_B to VBN_RST (51.7 against 52.0 aF) and the wiring in all (662.6 fF). Commit 8cca872 put every Vmim cut of the core under TopMetal1 by the 0.42 um of TV1.d (failure note 1.59): the power-on latch's cap_cmim has its TopMetal1 pad, the TopMetal1 band over the dummies is 2.1 um wide instead of 1.9 um, and the VSF via stack sits 0.1 um further left. The extraction that `signoff run signoff/gulpix_core.toml --only pex` writes at 8cca872 gives the same figures as 3200dd5 for every net in the tables of this section except VSF, which has 14.6 fF to VSS and 32.2 fF in all (14.3 and 31.9 fF before), and 662.6 fF of wiring in all. PON's wiring to VDDR fell from 52.3 to 52.2 fF. `signoff sim signoff/gulpix.toml startup --corner typical` at 8cca872 gave 157.92 us on the extracted core, as the CI run of section 2. Later commits change no circuit and no shape. The figures before the resize of 4a823a3 come from the same commands at commit d6fb569, whose circuits and shapes are those of b57726e. The figures before the reset loop's input stage moved come from the same extraction at commit 263edba and from the clean-clone CI run of commit 5486945. The CI run of 73dd4b7, whose circuits and shapes are those of 4a823a3, printed the same figures as these runs to the digits given here, except the thresholds at typical (+19.35 and -19.85 % against +19.28 and -19.87 %), which lie within the resolution of the threshold search (section 4.3), and the OFF latency at fast_hot (17.30 against 17.31 us).

The core is 87.24 um wide and 75.2 um tall (6560 um2). It was 87.66 um wide (6592 um2) before the nFET of 3200dd5 was added to the timer lane. The placement and the routing channels, which the layout script derives from its device list, came out 0.42 um narrower with it, which was not traced further. It was 83.96 um wide (6314 um2) before the sink and the ON load were lengthened, which took 3.70 um for the ON load's own column and the sink's extra width. It was 85.64 um wide (6440 um2) while the input stage sat in the reset loop's lanes, and the routing channel that the stage's nets leave is narrower by more than the stage's own column. Its picture is doc/core_layout.png (made by `make plot`). The array of cap_cmim units lies in the middle, with the photoreceptor, Cm, the follower and the DAC switch on its left and the pFET unit column, the reset switch, two columns of comparator loads and the differencer's sink, and the reset loop's input stage on its right. The rest of the reset loop fills the right part of the tile in four lanes of devices around two routing channels, on VDDR with n-wells of its own, and the level-down shifters sit below it. The timer's and the power-on latch's cap_cmim lie over the lanes.

- C1 (46 units) and C2 (2 units) are one array of 2.3 um cap_cmim units at a 3.8 um pitch, 16 rows of 3, inside a ring of 42 dummies whose plates are both on VSS, under a TopMetal1 band that covers their Vmim cuts. The two C2 units are the two middle units of the middle column, so C1 and C2 share one centroid. VSF leaves the array on TopMetal2, and one TopMetal2 strap over both C2 units brings out VC2.
- The 24 MDP units, the 16 units of the OFF pFET and the 9 series units of the ON pFET are one column of identical 0.75/1.5 um pFETs, all with their source at the upper left and their drain at the lower right.
- FG leaves the array on Metal4 under the VSS ring and reaches the MDP gates between Metal4 VSS lines, under a Metal5 VSS cover. VPR leaves Cm's top plate through a via stack and runs on Metal2 between VSS lines. No digital line crosses either net. The reset switch has FG on its source side, drawn at the smallest diffusion the rules allow (0.10 um2, 1.28 um of perimeter), which sets the junction leakage into FG (section 2.2).
- The OFF load (0.4/25 um) and the differencer's sink (4/16 um) stand in one column beside the pFET units, with their drains at the top on the units' COFF and VDIFF strips. The ON load (0.8/50 um) is one straight device in a column of its own beyond them, with its drain at the bottom beside the end of the ON stack. Its 50.7 um of Activ fits the tile's height, so it is not split into a series pair of 0.8/25 um devices, and it keeps the geometry of the IB_ON units.
- The reset loop's input stage is two stacks beside the comparator loads, each on VDDR with an n-well of its own, which a Metal4 strap ties to the VDDR rail. The ON inverter sits at the height of the ON load's drain and the OFF inverter pair at that of the OFF load's drain, so CON runs about 6 um on Metal1 under the first column and 6 um on Metal2, and COFF about 11 um on Metal2. Only the rail-to-rail outputs SET_ON_B and SET_OFF_B enter the reset loop, each on a Metal3 line of its own across the first lane into its channel. A VSS column on Metal2 over that lane's tie strap screens the channel from the stage (failure note 1.43).
- The bias lines VBN_OFF and VBN_DIFF run down to the bottom edge on Metal3 over the first column, and VBN_ON over the ON load, each from the middle of its own gate, so none crosses another and no switching net crosses them. VDIFF leaves the sink above the top of the VBN_DIFF line and crosses no bias line.
- VBN_RST and the power-on node PON run on tracks of their own beside each lane, between grounded shields (VDDR for PON, so that it rises with the rail), and the reset loop's other long lines are ordered and shielded so that no two run side by side for long (failure note 1.42).
- VDDA and VSS are Metal2 rails along the top and bottom edges, VDDR a Metal4 rail over the middle of the reset loop, and RESET_A a Metal4 line, each across the whole tile. VDDD, ON and OFF run up the right edge on Metal3. Every port is labelled on metal in the top cell, VFB and VC2 too, which the level above joins to VPR and VDIFF.

The checks of the core configuration are listed in the following table.

| check | result |
|---|---|
| DRC, kit's KLayout decks (main and maximal) | no violation |
| Vmim under TopMetal1 by TV1.d (0.42 um), which the kit's decks do not check | no miss among the 504 cuts (tests/test_layout.py, 8cca872) |
| LVS, Magic and netgen | 132 devices and 28 ports match, as signoff counts them at 2cdf30c and 8cca872 |
| extraction | 662.6 fF of wiring capacitance at 3200dd5 and at 8cca872 (667.6 fF at 4a823a3, 659.5 fF at d6fb569, 713.8 fF at 263edba) |
| fault cm_via_missing (Cm's TopVia1 left out) | caught by LVS |

The capacitances that Magic extracts on the sensitive nets are listed in the following table, VSF's at 8cca872. Magic adds 40 aF/um of MIM perimeter to Metal5, which the kit's cap_cmim model already holds, so every unit of C1, C2 and Cm appears about 4.6 % larger in the extracted netlist. The error is common to C1 and C2 and leaves their ratio as drawn.

| net | to VSS | largest other | total |
|---|---|---|---|
| FG | 37.0 fF | VSF 15.6 fF (MIM perimeter), VDDA 4.7 fF | 59.1 fF |
| VPR | 3.1 fF | PD 0.7 fF | 5.2 fF |
| VDIFF | 1.0 fF | VDDA 5.4 fF (drain strip over the well), VBN_DIFF 0.43 fF (the sink's drain contacts beside its gate) | 9.5 fF |
| PD | 3.9 fF | VPR 0.7 fF | 6.1 fF |
| VSF | 14.6 fF | FG 15.6 fF | 32.2 fF |

The capacitances of the comparator outputs and of the nets that moved with the input stage are listed in the following table, before the move (263edba), after it (d6fb569) and after the resize (4a823a3).

| net | 263edba | d6fb569 | 4a823a3 | largest parts at 4a823a3 |
|---|---|---|---|---|
| CON | 12.5 fF | 2.1 fF | 2.5 fF | VSS 1.63 fF, SET_ON_B 0.32 fF, VDDR 0.30 fF |
| COFF | 15.9 fF | 3.3 fF | 3.6 fF | VSS 1.41 fF, VDDA 0.58 fF, VDIFF 0.52 fF, TRIP_OFF 0.39 fF |
| SET_ON_B | 11.0 fF | 7.4 fF | 7.4 fF | CLEAR_B 1.77 fF, VSS 1.48 fF, HOLD_ON 1.43 fF |
| SET_OFF_B | 14.0 fF | 11.9 fF | 11.6 fF | HOLD_OFF 2.79 fF, VSS 2.32 fF, TRIP_OFF 2.06 fF |
| TRIP_OFF | 4.2 fF | 3.4 fF | 3.4 fF | SET_OFF_B 2.06 fF, VSS 0.64 fF, COFF 0.39 fF |

CON and COFF gained 0.4 and 0.3 fF, almost all of it to VSS, over the 3.7 um of the new column. The wiring of the bias lines of the resized devices is listed in the following table.

| net | d6fb569 | 4a823a3 | largest parts at 4a823a3 |
|---|---|---|---|
| VBN_ON | 8.4 fF | 14.7 fF | VSS 12.97 fF, VBN_DIFF 1.13 fF, COFF 0.15 fF, CON 0.12 fF |
| VBN_OFF | 14.1 fF | 8.4 fF | VSS 4.88 fF, VBN_DIFF 2.72 fF, VDDA 0.39 fF, COFF 0.17 fF |
| VBN_DIFF | 11.7 fF | 13.6 fF | VSS 8.72 fF, VBN_OFF 2.72 fF, VBN_ON 1.13 fF, VDIFF 0.43 fF |

The longer gates put more of VBN_ON and VBN_DIFF on VSS. VBN_OFF and VBN_DIFF, which ran side by side on Metal3 for about 50 um, now share about 25 um, and RST_B, which reached VBN_DIFF with 0.18 fF near the top of the former load column, no longer reaches it.

Of the 3.3 fF on COFF, the 1.1 fF to VDDA and VDIFF lies on the OFF pFET's own drain strip in the unit column, as it did before the reset loop was drawn. The largest coupling into CON or COFF from a switching net is that of its own inverter's output, and every other switching net gives them at most 0.03 fF.

The coupling from the reset loop and the digital lines to the sensitive nets is listed in the following table, in aF. Every net of the reset loop that is not listed (RST, TIMER, REQUEST, PON, FORCE, EXPIRED, the latch nodes and the event lines), and RESET_A, ON, OFF, VDDR and VDDD, couples to none of these five nets.

| net | FG | VPR | VSF | VDIFF | PD |
|---|---|---|---|---|---|
| RST_B | 42.5 | 0 | 0 | 7.9 | 0 |
| T | 0 | 4.2 | 0 | 0 | 137.5 |
| T_B | 0 | 3.0 | 0 | 0 | 132.4 |
| SET_ON_B | 0 | 0 | 0 | 0 | 0 |
| SET_OFF_B | 0 | 0 | 0 | 0 | 0 |
| TRIP_OFF | 0 | 0 | 0 | 0 | 0 |

RST_B reaches FG and VDIFF only at the reset switch itself, and T and T_B reach PD at the DAC switch. The OFF comparator's output COFF, an analog node, reaches VDIFF with 0.52 fF where the two run side by side at the pFET column, and CON reaches it with 0.02 fF.

The coupling from the nets of the input stage to the reset loop's quiet lines and to the bias lines is listed in the following table, in aF, at 4a823a3 and, after a slash, at d6fb569.

| net | VBN_RST | PON | VBN_ON | VBN_OFF | VBN_DIFF |
|---|---|---|---|---|---|
| SET_ON_B | 64.4 / 64.4 | 26.2 / 26.2 | 10.9 / 3.1 | 0 / 0 | 0 / 5.8 |
| SET_OFF_B | 52.0 / 52.0 | 0 / 0 | 5.7 / 0 | 0 / 1.4 | 1.1 / 5.8 |
| TRIP_OFF | 0 / 0 | 0 / 0 | 13.3 / 1.1 | 0 / 2.8 | 2.3 / 7.0 |
| CON | 3.9 / 3.8 | 0 / 0 | 120.8 / 110.9 | 22.4 / 24.4 | 10.2 / 32.8 |
| COFF | 0 / 0 | 0 / 0 | 151.4 / 129.6 | 174.3 / 106.8 | 144.1 / 36.9 |

VBN_RST sees at most 0.13 fF from any switching net (RESET_A), as before the move. The ON load's gate now spans the height of both stacks of the input stage, and their nets reach VBN_ON by up to 13 aF, where they reached VBN_DIFF by up to 7 aF at d6fb569. CON and COFF reach the bias lines of the comparator loads and the sink by at most 0.17 fF (COFF to VBN_OFF), against 0.13 fF at d6fb569 and 0.40 fF from COFF to VBN_ON before the move.

The configuration's one row opens the photoreceptor loop at VFB on the extracted core (benches/core_loop.sp), at 10 nA where the margin is least. Its figures are listed in the following table.

| row | limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| photoreceptor phase margin at 10 nA, extracted | at least 45 deg | 56.31 deg | 57.29 deg | 55.30 deg |

The input stage moved together with a change of its sizes (failure note 1.44). Each inverter now trips early on its own edge, the ON inverter low for the rising CON and the OFF inverter high for the falling COFF, with half or less of its former gate area. The latency at 1 nA and the project's rows latency_on_short and latency_off_short are listed in the following table at 4a823a3, beside the core before the resize (d6fb569), the core before the move (clean-clone CI run of commit 5486945) and the channel whose reset loop was still schematic (clean-clone CI run of ff6c6de).

| figure | limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| latency, +50 % step to ON | at most 11 us | 9.83 us | 9.72 us | 10.48 us |
| latency, -50 % step to OFF | at most 18 us | 15.84 us | 14.80 us | 17.31 us |
| ON, before the resize (d6fb569) | | 9.44 us | 9.24 us | 10.17 us |
| OFF, before the resize (d6fb569) | | 15.48 us | 14.52 us | 16.85 us |
| ON, input stage in the lanes (5486945) | | 13.01 us | 12.55 us | 14.28 us |
| OFF, input stage in the lanes (5486945) | | 28.02 us | 25.05 us | 31.80 us |
| ON, reset loop schematic (ff6c6de) | | 9.30 us | 8.97 us | 10.19 us |
| OFF, reset loop schematic (ff6c6de) | | 15.27 us | 13.83 us | 17.26 us |

The resize added 0.3 to 0.5 us to each latency, and OFF at fast_hot keeps 0.69 us to its limit.

The benches of the rows that the move or the resize could disturb gave the figures listed in the following table, beside the CI run of 5486945. A blank cell is a bench that was not run at that commit.

| row | bench and corner | 4a823a3 | d6fb569 | 5486945 |
|---|---|---|---|---|
| ON threshold at 1 nA | threshold, typical | +19.28 % | +19.77 % | +20.26 % |
| OFF threshold at 1 nA | threshold, typical | -19.87 % | -19.77 % | -20.16 % |
| wrong or missing events when a 100 ns RESET follows ON at code 48 | forced_reset, typical | 0 | 0 | 0 |
| forced reset width after a 100 ns RESET | forced_reset, typical | 31.9 us | 31.6 us | 31.7 us |
| start-up from a 10 us supply ramp | startup, typical | 154.9 us | 154.6 us | 155.5 us |
| start-up from a 10 us supply ramp | startup, fast_hot | | 140.1 us | 140.5 us |
| events after RESET is released at the end of the ramp | startup, typical | 0 | 0 | 0 |
| events after RESET is released at the end of the ramp | startup, fast_hot | | 0 | 0 |
| disturbance from a 100 mV, 1 ns VDDD step | disturbance, typical | | 0.0058 % | 0.0019 % |
| events from that step | disturbance, typical | | 0 | 0 |
| contrast referred to the input from a 10 mV, 1 ns VDDR step | supply, typical | | 0.031 % | 0.031 % |
| events from that step | supply, typical | | 0 | 0 |
| contrast per millivolt of a slow VDDA step | supply, typical | | -4.18 %/mV | -4.18 %/mV |
| power, 1 nA, no events | power, typical | 249.8 nW | | 250.0 nW |
| reset offset at VDIFF | latency, typical | -8.3 mV | -6.6 mV | -6.5 mV |
| reset offset at VDIFF | latency, slow_cold | -5.0 mV | | -4.5 mV |
| reset offset at VDIFF | latency, fast_hot | -11.5 mV | | -8.2 mV |
| reset width (event pulse) | latency, typical | 26.2 us | 26.2 us | 26.2 us |
| reset width (event pulse) | latency, slow_cold | 25.3 us | | 25.4 us |
| reset width (event pulse) | latency, fast_hot | 27.5 us | | 27.5 us |

At the move both thresholds moved by about 0.4 % towards zero. The threshold bench counts a step only when the event comes within its window, and the heavier comparator outputs needed a larger overdrive to reach the inverter's trip in that time. Beside the thresholds, only the disturbance figure moved. Its 30 uV at VDIFF is about 0.5 aC on C2, a few electrons, and the figure does not resolve a design change at that level. Hand runs of the same bench gave 0.0017 % at commit 0049351 (the input stage moved, its sizes as before), 0.0031 % at d6fb569 without the VSS column over the lane's tie strap, which touches no path from VDDD, and 0.0044 % at d6fb569 against 0.0021 % at 263edba with reltol 1e-5. FG and VSF moved by less than 1 uV in those runs, and no bias line or rail moved with VDIFF.

The resize deepened the reset offset by 1.7 mV at typical and by 3.3 mV at fast_hot, so it spread by 6.6 mV over the corners there (3.7 mV at 5486945), and the ON threshold at typical fell by 0.49 %, because a deeper offset lowers the ON trip (section 1). The hand copy of failure note 1.45 had moved the offset the same way at typical (-7.3 against -6.5 mV). The cause was not separated. In the CI run of section 2 the ON threshold fell by 0.60 % at slow_cold and 1.20 % at fast_hot and the OFF threshold rose by 0.42 % at slow_cold and 0.29 % at fast_hot against the run of 5486945, so every threshold still lies at least 4.15 % inside its limits.

### 2.4 Corners and mismatch

doc/corners.rst records the runs outside CI. Each block's shortest bench ran at seven crossed corners (slow hot, fast hot at low supply, fast cold, the skewed processes with crossed supplies, and each transistor corner against the opposite MIM corner) by `make crossings` at commit 06a88ba, with the core extracted, and every row held there. The first crossed run, before the last circuit change, failed only in the mismatch bench's post (a ramp rate read across the ramp start at sf_cold), which was fixed; no circuit failed at a crossed corner. That run came before the rails were split and the reset loop was drawn into the core, and it was not repeated for this design.

The ON and OFF thresholds over 30 fixed-seed samples on the extracted core are listed in the following table. The ON figures at typical are those of the CI run of section 2. The OFF figures come from `make mismatch-off JOBS=8` at commit 2cdf30c, the ON figures at slow_cold from `make mismatch-corners JOBS=8` there, and those at fast_hot from `signoff sim signoff/gulpix.toml mismatch -j 8 --corner fast_hot` there, because make mismatch-corners stopped after slow_cold, where 4 of the 30 samples did not run through (failure note 1.58). That row gives the other 26. These runs at 2cdf30c came before the shapes of 8cca872 and were not repeated. Since 3200dd5 the extracted core numbers its devices afresh, so each seed draws other offsets than it did before. 8cca872 left the devices and their numbering as they were, so each seed draws the same offsets as at 2cdf30c. Against the CI run of 2cdf30c, the ON sigma at typical fell from 0.662 to 0.622 %, the mean from +19.420 to +19.393 % and the highest sample (7) from +20.909 to +20.622 %, a move inside the 0.35 % to which one sample reproduces (section 4.2). Each sample of either bench is one ngspice run of three light ramps, extrapolated to zero rate (section 4.2).

| threshold | corner | sigma | mean | lowest sample | highest sample |
|---|---|---|---|---|---|
| ON | typical | 0.622 % | +19.393 % | +18.218 % (sample 8) | +20.622 % (sample 7) |
| ON | slow_cold, 26 samples | 0.672 % | +19.783 % | +17.765 % (sample 26) | +20.920 % (sample 16) |
| ON | fast_hot | 0.544 % | +19.200 % | +18.189 % (sample 8) | +20.385 % (sample 14) |
| OFF | typical | 0.394 % | -19.795 % | -20.624 % (sample 20) | -18.543 % (sample 2) |
| OFF | slow_cold | 0.399 % | -19.143 % | -20.171 % (sample 20) | -18.048 % (sample 2) |
| OFF | fast_hot | 0.367 % | -20.777 % | -21.436 % (sample 9) | -19.554 % (sample 2) |

Every sample lies inside the limits of its row, and every mean at least 7.0 sigma of its own corner inside them (ON at typical, 4.39 % from +15 % with a sigma of 0.622 %). On the draws of commit 029c3db, with the core before 3200dd5, the same commands gave an ON sigma of 0.609 and 0.508 % at slow_cold and fast_hot and an OFF sigma of 0.533, 0.581 and 0.477 %, and the CI run of 73dd4b7 an ON sigma of 0.565 % at typical. Before the larger differencer sink and ON load, the ON sigma was 0.93, 0.95 and 0.77 % and the OFF sigma 0.51, 0.57 and 0.47 % at the three corners (make mismatch-corners and make mismatch-off at commit 93cd90c, the ON figure at typical from the CI run of 5486945), and before the reset loop had its own bias line the ON sigma was 0.60 to 0.68 % with the 1 pF on VBN_DIFF (make mismatch-corners at commit 06a88ba).

Hand runs on fixed seeds at typical (failure note 1.45, extracted cores of 93cd90c and d7b6c8c) showed the 0.60 and 0.93 % to be draws of one spread of about 0.8 %. It is set by the differencer's sink, the ON comparator's load and pFET stack, MDP and the IB_DIFF diode, whose sensitivities are the same in both designs, and the reset loop, its bias line, the 1 pF and the holds of the mismatch bench moved no sample by more than 0.3 %. The capacitor therefore stays out. Four times the area in the differencer's sink and the ON load, with the IB_DIFF and IB_ON diodes at the same sizes, gave 0.63 % over the same 30 seeds in a hand copy of the extracted netlist, and commit 4a823a3 draws these sizes (section 2.3). The ON spread was then 0.51 to 0.61 % at the three corners on those draws, and the OFF spread, which these devices do not set, did not move by more than 0.03 %. On the draws since 3200dd5 the ON spread reads 0.54 to 0.67 % and the OFF spread 0.37 to 0.40 % (table above).

### 2.5 Model and sequencer

The model bench fits the real-number model at each corner from short runs of the blocks with the core extracted, and doc/datasheet.rst (section 4.2) lists the fitted parameters of the run of section 2. The records that are too long for transistors ran on the model by `make model-records` at commit ff6c6de, with parameters fitted at typical by the sequence bench, and were not repeated for this design, whose model is the same with refitted parameters. The model's ON and OFF thresholds are +19.28 % and -19.96 % from 10 pA to 10 nA (-20.06 % at 10 pA), flat by construction because the model has one log slope, fitted near 1 nA, so this record says nothing about the transistors away from 1 nA. The model's 64-code DAC transfer has an INL of 0.0014 LSB, because its bit weights are fitted without mismatch. The sequencer against the model found both codes from every even base code of 8 to 52 within half an LSB of the model's step threshold, The ON error exceeded the 2.5 % of the sequencer row at bases of 10 (4.28 %) and 16 (2.60 %), where half an LSB is 5 and 3.1 % of contrast, and was at most 1.88 % from a base of 18 up.

gulpix_seq synthesises to 348 kit cells (69 flip-flops, 6034 um2 of cells) and routes on a die of 166 x 166 um (doc/seq_routed.png, made by `make flow`). The flow printed a wall time of 222 s in the run of section 2.

## 3 Use

The project needs the `signoff` command on PATH (the sign-off tool of this machine), ngspice with the kit's OSDI models and d_cosim's Icarus shim, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, the IHP SG13G2 PDK under PDK_ROOT, and Python 3 with numpy, pytest and gdstk. PDK_ROOT must be set: the layout tests read TV1.d from the kit's rule table there, and .ci/run stops if it holds no ihp-sg13g2. Only a run whose last line is SIGNOFF PASS is signed off. A failed row that stands in signoff/pending turns the verdict into SIGNOFF OPEN.

Set up and run the main job, the whole channel at the typical corner:

```
python3 -m pip install -r requirements.txt
make channel
```

Run the tests, which is what CI runs (the unit tests, the open items, then `signoff run` on every configuration in signoff/):

```
make ci
```

`make layout` writes build/layout/gulpix_core.gds, and `make ci` runs it before the sign-off. `make plot` remakes doc/core_layout.png with KLayout's Python module ($PYTHON_EXE). `signoff extract signoff/gulpix_core.toml` runs the core's LVS and writes build/extracted/gulpix_core.spice in a few seconds. One bench at one corner is `make bench BENCH=latency CORNER=slow_cold`. The 30 mismatch samples of the ON threshold at slow_cold and fast_hot, which CI leaves out, are run by `make mismatch-corners`, those of the OFF threshold at all three corners by `make mismatch-off`, each keeping its logs in build/ and running at most JOBS simulations at once when JOBS=N is given, and each block's shortest bench at the seven crossed corners of benches/crossed.toml by `make crossings` (doc/corners.rst). The gm/ID tables and doc/gmid_hv.png are remade by `make gmid` (it needs matplotlib).

`make logic` runs the sequencer's two Icarus testbenches, and `make flow` runs the OpenROAD flow in build/flow and remakes doc/seq_routed.png. `make model-records` fits the model at typical (by the sequence bench, in build/model_fit) and writes the model's records that are too long for transistors: the thresholds from 10 pA to 10 nA, the 64-code DAC transfer and the sequencer's search from every even base code of 8 to 52 (build/model_*.txt). `make curves RUN=DIR` draws the datasheet's curves into doc/ from the run folder of a `signoff run` of signoff/gulpix.toml (it needs matplotlib).

## 4 Benches

The benches are plain ngspice decks in benches/, except the threshold search, the model and sequence benches, and the sequencer's logic and flow benches, which are command benches. Each feeds the photodiode model (a current source beside 100 fF), the six bias currents through 10 Gohm, every logic input through 1 kohm and a kit buffer (sg13g2_buf_1) on VDDD, and each of VDDA, VDDR and VDDD through its own 10 ohm from the corner's supply. No bench puts a shunt on every node, because a shunt on FG reverses its leakage drift. The whole-channel transients use KLU (benches/fixture.sp, failure note 1.30), except the leak bench, and the loop-gain benches use Sparse. With KLU the leak bench read a drift of its own at slow_cold (failure note 1.55). Every bench holds the DAC's start-up detector at its settled level for the operating point, and the loop-gain benches hold CON and COFF at their idle levels too (failure notes 1.38 and 1.39). The startup bench sets the default trtol of 7 in place of the sign-off 1 (section 4.3). The contrast of a figure is the photocurrent change from its level at the last reset.

| bench | what it does |
|---|---|
| channel | +50 % and -50 % light steps, then test mode run by gulpix_seq itself (d_cosim of rtl/gulpix_seq.sv in Icarus, with its 10 MHz clock inside the co-simulation), with windows that allow 1 to 2 ON events for +50 %, 1 to 4 OFF events for -50 %, one ON and one OFF event in the searches and nothing else, and that check the recorded codes (ON 46 to 50, OFF 30 to 34, both found, done) |
| threshold | bisection of photocurrent steps from a fresh reset, one ngspice run per trial that stops at its first event after the step, ON and OFF side by side. Each search halves a bracket of +18.6 to +21.8 % (ON) or -21.8 to -18.6 % (OFF) to one of 0.1 % contrast in 5 trials, and a threshold outside it moves the search into the rest of 8 to 33 % for 8 trials more. An end of a bracket is tried only if the search closes on it, so the figure always lies between a quiet and a firing trial |
| mismatch | ON threshold at 1 nA from three exponential light ramps in one ngspice run, each a transient from the operating point at the default trtol of 7 that stops at its ON event, extrapolated to zero rate (section 4.2), for 30 fixed-seed samples |
| latency | +50 % and -50 % steps at 1 nA to the ON and OFF outputs, with reset offset and width, in a run that stops at the OFF edge |
| disturbance | 100 mV, 1 ns step on VDDD, the largest change of VDIFF over the 20 us after it against the level just before, referred to the input through a +5 % calibration step |
| supply | the same calibration, then a 10 mV, 1 ns step on VDDR (its excursion over 20 us and any event over 100 us) and a 1 mV step of VDDA over 10 us, read as the change of VDIFF against VDDA per millivolt once settled |
| leak | at reltol 1e-5 and with Sparse, the drift of VDIFF fitted over 500 us from 200 us after a forced reset at 1 nA with no shunt, then the ON and OFF trip distances from a 12 % light step and a ramp of 300 e-folds per second, each in a run of its own from the operating point that stops at its event, and the rate of unprovoked events that the drift gives towards the trip it moves to |
| power | the analog supply (VDDA, VDDR and the bias currents) and VDDD averaged over 200 us idle at 1 nA |
| dac | current taken from PD at all 64 codes at 70 C, endpoint INL, DNL and smallest step |
| stability | loop gains opened at the feedback gate (photoreceptor, at 10 pA, 1 nA and 10 nA), at the top plate of C2 (differencer) and at the gate of the DUMP follower (DAC at code 0 in normal mode and at code 63 in test mode) |
| forced_reset | ON at code 48 from a base of 36, then a 100 ns RESET 200 ns after the ON edge with the code back to 40, as the sequencer gives it, then a step to code 24, with windows that allow one ON event and one OFF event |
| startup | 10 us ramp of supplies and bias currents with RESET released as it ends, time until VPR is within 1 % contrast of its final level, the reset switch has opened and no event is pending, and the number of events after the release |
| dac_startup | the same ramp with TEST high at code 40, time until the current taken from PD is within 1 LSB of its final value |
| power_return | the same ramp with RESET never asserted, 50 fF on each bias pin and ON and OFF each loaded by a kit buffer and 10 fF, then at 250 us a 20 us dip of VDDA and VDDR to 0 V with VDDD held (cycle 0) or a 140 us cycle of all supplies (cycle 1), and a +50 % step at 1 nA 400 us after the return, time from the step to the ON edge, in a run that stops at it |
| core_loop | photoreceptor loop gain at 10 nA opened at VFB on the extracted core, with the differencer held in reset (signoff/gulpix_core.toml) |
| model | fits the model at the corner from four short runs (photoreceptor operating points and AC at 1 and 10 nA, one whole-channel transient, a VDIFF sweep of the comparators, the DAC bit by bit), finds the model's ON threshold for a step in Icarus and the transistors' with the threshold bench's search, and prints their difference |
| sequence | the same fit, then gulpix_seq against the model in Icarus from a base of 40, and the difference between the threshold from its ON code and the model's step threshold |
| logic | the self-checking testbench of gulpix_seq around the model (searches with events at the end of SETTLE and of a dwell, rst_n in mid-search, a model that never trips, bases of 63 and 0) and the reset test with unknown inputs (tb/) |
| flow | the kit's stock OpenROAD flow on gulpix_seq with CORNERS = slow fast, then OpenSTA on the routed design at both corners with the 5 % derate, and the router's DRC count (flow/) |

benches/measure.py, benches/ramps.py, benches/threshold.py and benches/dac_linearity.py turn the simulator's output into figures, and tests/ holds their known-answer tests. The supply and leak benches compute their figures in the deck. benches/records.toml adds the OFF threshold's mismatch bench (benches/mismatch_off.sp, falling ramps), which only make mismatch-off runs.

### 4.1 Run times

The run times of the CI run of section 2 are listed in the following table, beside those of the clean-clone CI runs of commit 73dd4b7 and of commit 5486945, which came before the benches were made cheaper (section 4.3). They were read from the times of the files in each run folder of build/signoff/, on this machine with 8 cores and up to eight runs at once, so a run alone is faster. Each run is one ngspice or Icarus process at a time, except that the threshold bench runs its ON and OFF searches side by side and the model bench runs its fit beside the transistor search, so their CPU seconds are up to twice their wall seconds, and the flow runs OpenROAD on all 8 cores, so only its wall time is given.

| bench | runs | seconds per run | CPU seconds | CPU seconds at 73dd4b7 | CPU seconds at 5486945 |
|---|---|---|---|---|---|
| mismatch | 30 | 30 to 58 | 1204 | 2513 | 6091 |
| dac | 30 | 22 to 35 | 836 | 1682 | 1584 |
| threshold | 3 | 226 to 248 | 716 | 1446 | 2537 |
| channel | 3 | 191 to 214 | 605 | 1258 | 1441 |
| model | 3 | 155 to 190 | 515 | 1034 | 1540 |
| leak | 3 | 81 to 258 | 432 | 646 | 845 |
| latency | 3 | 55 to 66 | 181 | 364 | 464 |
| sequence | 3 | 47 to 91 | 191 | 362 | 501 |
| forced_reset | 3 | 55 to 59 | 170 | 351 | 323 |
| dac_startup | 3 | 34 to 75 | 151 | 263 | 274 |
| startup | 3 | 24 to 33 | 89 | 206 | 313 |
| disturbance | 3 | 30 to 36 | 98 | 178 | 177 |
| supply | 3 | 21 to 22 | 63 | 134 | 117 |
| stability | 12 | 3 to 21 | 75 | 126 | 358 |
| logic | 1 | 24 | 24 | 53 | 41 |
| power | 1 | 22 | 22 | 34 | 28 |
| power_return | 6 | 43 to 57 | 301 | | |
| flow | 1 | 222 (wall) | | 352 (wall) | |
| fault short_reset_delay (forced_reset) | 3 | 58 to 83 | 208 | 440 | 566 |
| fault power_up_sink (startup) | 3 | 23 to 29 | 78 | 166 | 293 |
| fault cm_too_small (stability) | 9 | 2 to 8 | 37 | 57 | 310 |
| fault step_direction (logic) | 1 | 17 | 17 | 34 | 55 |

The benches and faults add up to about 6010 CPU seconds, against 11 350 s at 73dd4b7, 17 900 s at 5486945 and the budget of 9000 s (section 4.3), and the flow took 222 s on 8 cores. The power_return bench, new since 73dd4b7, took 301 s of it. The machine was faster in this run: the dac bench, which runs no drawn block and has not changed since 73dd4b7, took 50 % less time, and the other benches that are as they were at 73dd4b7 (channel, forced_reset, dac_startup, disturbance, supply, logic, power) 35 to 55 % less. At the dac bench's ratio the benches and faults of this run would have counted about 12 100 s on the machine of the run of 73dd4b7, so the budget is not shown to hold by the benches themselves, and it stays on the pending list. signoff reported 796 s of wall time for the rows of signoff/gulpix.toml and 128 s for its faults, and 17 s for the whole of signoff/gulpix_core.toml (DRC 7 s, its rows 6 s, the fault 2 s, LVS and extraction 1 s each). The whole of .ci/run took 1001 s of wall time and `time` gave it 5833 s of user and system time, the unit tests and the flow included. The file times count a run's waits for a core as well, so they can overstate its CPU time when more than eight processes share the machine, as they may while the threshold and model benches run two each. Between the runs of 5486945 and 73dd4b7, the benches that the work of section 4.3 left as they were (dac, channel, forced_reset, dac_startup, disturbance, supply, logic, power) moved by -13 to +29 %, which is the scatter of such a count on one machine. A whole run held to two cores was not made.

### 4.2 ON threshold from light ramps

The mismatch bench (benches/mismatch.sp) finds the ON threshold of one sample from three light ramps in one ngspice run. Each ramp is a transient of its own from the operating point, and signoff keeps the sample's mismatch across them. Each holds the channel in reset at 1 nA, releases it at 40 us, steps the light to +10 %, lets it settle for 20 us and then raises it as exp(k t), and it stops at the ON event. The rates k are 1000, 2000 and 4000 per second. A ramp ends a little beyond the event of a +30 % threshold, so a sample with a higher threshold gives no event and fails the run.

Each event comes late by two lags. The photoreceptor, follower and differencer add one in proportion to k. The comparator adds one in proportion to the square root of k, because its output charges from an overdrive that grows with time. benches/ramps.py therefore solves

```
ln(1 + c) = ln(1 + T) + a sqrt(k) + b k
```

for the contrasts c of the three events. A straight line through two rates would keep 0.6 a sqrt(k), which in hand runs of the schematic at typical put the threshold 1.4 to 1.9 % of contrast too high. The threshold bench counts a step only when ON rises within its 240 us window W, so its figure lies a^2 / 2W above the zero-rate threshold T, and the mismatch bench adds that term. Any OFF event, an ON event outside the ramps, or a ramp without an ON event fails the run.

The two benches compare as listed in the following table, on the extracted core without mismatch. The threshold bench figures come from the CI run of commit 93cd90c, and the mismatch bench figures from `signoff sim signoff/gulpix.toml mismatch --samples 0`, one corner a run, at commit 59c6914, whose circuits and benches are those of 93cd90c. That mismatch bench ran its three ramps in one transient, the later two each after a forced reset of 50 us.

| corner | threshold bench | mismatch bench | difference | zero-rate T |
|---|---|---|---|---|
| typical | +20.256 % | +19.918 % | -0.338 % | +19.370 % |
| slow_cold | +20.451 % | +20.411 % | -0.040 % | +19.986 % |
| fast_hot | +20.451 % | +20.435 % | -0.016 % | +19.934 % |

Both benches read the channel to about 0.3 % of contrast and no better. At typical the threshold bench steps the light 60 us after the release; a hand run of its ON search with the step 100 us after the release gave +20.158 %, so about 0.1 % of the gap is the shorter settle, and the rest lies inside the spread of numerical variants that failure note 1.32 records: five variants of one fast_hot sample (solver, RESET edge, gmin, maximum step, node shunt) gave 19.01 to 19.28 %. Before the rails were split (commit 06a88ba) the two benches differed by -0.029 to -0.125 %.

An earlier version of this bench, at commit 1401777 on the schematic before the repairs of the design review, gave a sigma of 1.148 % at fast_hot with 11 of 30 samples above +25 %. Section 2.4 gives the figures of the current design.

A single sample's figure is reproducible to about 0.35 % and no better. With a comparator lag a near 0.0013, the extrapolation weighs the three event contrasts by about +5.4, -6.0 and +1.7, so an error of 0.05 % of contrast in one event moves the figure by up to 0.3 %. At 1000 per second, 0.1 % of contrast is 1 us of ramp, half the maximum time step. The former single-run bench with its maximum step cut from 2 to 1.8 us moved samples 1 to 6 at typical by -0.35 to +0.27 % (section 4.3). Those six moves have an rms of 0.25 %, so each run carries about 0.18 % rms of such error. It adds to the spread of 30 samples in quadrature and raises a sigma of 0.9 % by about 0.02 %.

### 4.3 CPU time of the benches

CI must also end within 2 hours on a machine of 2 cores. The benches and faults together are therefore held to 9000 CPU seconds, counted as in section 4.1, which keeps the whole run under 30 minutes on 8 cores and leaves about 1500 s for the APS readout. Six benches and one fault were made cheaper without a change of circuit, row, corner or sample count. Each was run at typical on the extracted core unless the table names another corner, once at commit 263edba and once at the commit that changed it, by `signoff sim signoff/gulpix.toml BENCH --corner typical` (the mismatch bench with `--samples 6 -j 3`, seeds 1 to 6). The CPU seconds are the user and system time that /usr/bin/time -v gave for the whole command. Each run shared the 8 cores with up to two other runs of this work and up to five runs of other work. The runs are listed in the following table.

| bench | change | commit | CPU s at 263edba | CPU s after | figures at 263edba | figures after |
|---|---|---|---|---|---|---|
| mismatch, samples 1 to 6 | each ramp a transient of its own from the operating point, stopped at its ON event | 51a4088 | 1129 | 634 | sigma 0.698 %, mean +20.323 % | sigma 0.673 %, mean +20.175 % |
| threshold | first bracket of 3.2 % about the design's thresholds, 5 trials a polarity, each trial stopped at its first event | d5780d2 | 726 | 362 | ON +20.256 %, OFF -20.158 % | ON +20.150 %, OFF -20.150 % |
| model | the same search for the transistors' ON threshold | d5780d2 | 475 | 299 | transistors +20.256 %, model +19.768 %, error 0.488 % | +20.150 %, +19.768 %, 0.382 % |
| leak | drift from a run of its own, each trip from a run of its own stopped at its event, all at reltol 1e-5 (failure note 1.55) | da22e38 | 333 | 206 | -0.0411 mV/ms, ON trip -103.60 mV, OFF trip +126.34 mV, 0.397 Hz | -0.0412 mV/ms, -103.61 mV, +126.34 mV, 0.398 Hz |
| latency | second reset at 300 us in place of 500 us, run stopped at the OFF edge | bcc37d0 | 186 | 123 | ON 13.014 us, OFF 28.019 us, offset -6.54 mV, width 26.21 us | 13.014 us, 28.018 us, -6.54 mV, 26.21 us |
| startup | trtol 7 in place of 1 | c677cd2 | 90 | 68 | ready 155.47 us, 0 events | 155.49 us, 0 |
| fault power_up_sink (startup), at fast_hot | trtol 7 in place of 1 | c677cd2 | 102 | 71 | 1 event, ready 96.32 us | 1 event, 96.35 us |

The leak, latency and startup figures moved by less than the resolution at which the rows and section 2.2 print them, and the model's own fit did not move. The startup bench at trtol 7 also read 168.38 us at slow_cold and 140.39 us at fast_hot, within 0.1 us of section 2.1, and the fault was still caught. It ran with its patch applied to copies of the two commits, at fast_hot, where CI catches it. The forced_reset and dac_startup benches were tried at trtol 7 as well and keep 1. The first counted a wrong event at slow_cold (failure note 1.48), and the second read 367.69 us at slow_cold against 370.61 us at 1, three maximum steps apart. A trtol of 7 changed neither the figures nor the time points of the channel bench, whose steps are held to 0.5 us for the co-simulation, nor the CPU time of the latency bench, so both keep the sign-off trtol. The threshold figure moved by 0.106 %, within the reproducibility of its trials. The mismatch samples moved by up to 0.40 %, two of them for a cause in the former bench, and the sigma of the six samples by -0.025 %. Both are explained below.

The threshold bench's trials are not monotonic within 0.1 % of the threshold. At typical, a step of +20.200 % fired at 347.4 us in the trial decks of both commits (hand runs of the decks that the two runs wrote), while in the run of 263edba a step of +20.207 % stayed quiet to the end of the window at 360 us and one of +20.305 % fired at 349.0 us. The former search tried +20.207 % and +20.305 % last, and the new one +20.100 % and +20.200 %, so each figure lies between a quiet and a firing trial of its own, 0.106 % apart. The OFF figure moved by 0.008 %.

The per-sample ON figures of the mismatch bench are listed in the following table, with a run of the former bench whose maximum time step was cut from 2 to 1.8 us (a hand change of commit 263edba, same command).

| sample | 263edba | 51a4088 | 263edba, maximum step 1.8 us |
|---|---|---|---|
| 1 | +21.044 % | +21.076 % | +20.761 % |
| 2 | +20.056 % | +19.652 % | +19.708 % |
| 3 | +20.307 % | +20.239 % | +20.424 % |
| 4 | +21.224 % | +20.832 % | +21.234 % |
| 5 | +19.391 % | +19.362 % | +19.047 % |
| 6 | +19.918 % | +19.887 % | +20.188 % |
| sigma | 0.698 % | 0.673 % | 0.775 % |
| CPU s | 1129 | 634 | 1125 |

At 51a4088, samples 1, 3, 5 and 6 moved by less than 0.07 %. Samples 2 and 4 moved by -0.40 and -0.39 %, because their middle and fast ramps had followed a forced reset in the single run and read 0.095 % lower there (failure note 1.46). The slow ramp's contrast did not move in any sample. The new bench reads all three ramps under the same start, the one that every trial of the threshold bench has. The bench keeps the sign-off trtol of 1, because at 7 three of four samples at slow_cold stopped with a time step too small (failure note 1.48). The nominal run at typical (`--samples 0`) of 51a4088 gave +19.876 % against +19.918 % of section 4.2.

The row's own 30 samples at typical (`signoff sim signoff/gulpix.toml mismatch --corner typical -j 3` at e8ffae7, whose mismatch bench is that of 51a4088) gave a sigma of 0.909 %, a mean of +20.415 %, +17.925 % at the lowest (sample 23) and +22.423 % at the highest (sample 15), against 0.929 %, +20.564 %, +17.865 % and +22.481 % for the same samples in the CI run of 5486945. That run took 3302 CPU seconds, 110 s a sample, with two other samples of it and up to five runs of other work on the 8 cores.

Scaled by the ratios of the table, the benches and faults of the CI run of 5486945 (section 4.1) would take about 12 700 CPU seconds: mismatch 3420, threshold 1260, model 970, leak 520, latency 310, startup 240 and fault power_up_sink 200, with the other benches and faults unchanged at 5780. That is still about 3700 s over the budget. The largest items left are listed below.

The stability bench now opens only the loops that the rows of a run read (commit f13569f). A run of the photoreceptor_stability row sets iph and opens the photoreceptor loop alone. The plain run keeps the deck's default iph of 0, which the deck reads as 1 nA, and opens the differencer and DUMP loops. Its post, `benches/measure.py margin --at iph ... --plain ...`, expects the loop files of one group or the other by whether signoff set SIGNOFF_IPH, so a run that lacks a file it should have written fails. The fault cm_too_small reruns the photoreceptor row alone, so each of its runs now opens one loop in place of four. The bench was run on the extracted core by `signoff sim signoff/gulpix.toml stability --corner CORNER -j 1`, once at commit 6545147 and once with the new bench (f13569f at typical, e0e5b2f at slow_cold, which changed only a usage message). Each command ran two of its four runs at once, beside up to six simulations of other work on the 8 cores, and the run at typical of f13569f beside one other run of this work. The margins in degrees and the CPU seconds of the whole command are listed in the following table.

| corner | commit | CPU s | photoreceptor, 10 pA | 1 nA | 10 nA | differencer | DUMP |
|---|---|---|---|---|---|---|---|
| typical | 6545147 | 123 | 90.05 | 82.67 | 56.25 | 112.34 | 56.18 |
| typical | f13569f | 54 | 90.05 | 82.67 | 56.25 | 112.34 | 56.18 |
| slow_cold | 6545147 | 176 | 90.05 | 83.05 | 57.24 | 113.51 | 56.82 |
| slow_cold | e0e5b2f | 71 | 90.05 | 83.05 | 57.24 | 113.51 | 56.82 |

Every margin is unchanged to 0.01 deg, because each AC analysis solves its own operating point from scratch as before. With the patch of cm_too_small applied to a copy of e0e5b2f, the same command at fast_hot missed photoreceptor_stability with 32.96 deg at 10 nA, as the CI run of section 2 did, in 42 CPU seconds for all four runs. In the runs at typical, a run with a photocurrent took 9 to 17 s against 30 to 60 s, so the bench would take about 160 s and the fault about 80 s in the CI run of 5486945, against 358 and 310 s there. In the CI run of section 2 they took 126 and 57 s.

The dac bench keeps one operating point a code, because no cheaper route gave the same currents in less time (failure note 1.49). Its three samples at typical and 70 C (`signoff sim signoff/gulpix.toml dac --corner typical --samples 3 -j 2` at 6545147, schematic, 193 CPU seconds) read INLs of 0.1032, 0.2487 and 0.2561 LSB, smallest steps of 0.8744, 0.5461 and 0.4905 LSB and DNLs of 0.1256, 0.4539 and 0.5095 LSB. The hand runs of failure note 1.49 used the deck of seed 1 that this command wrote.

The forced_reset bench keeps its timeline. In its run at typical (`signoff sim signoff/gulpix.toml forced_reset --corner typical` at 6545147, extracted core, 126 CPU seconds, event_errors 0, forced reset 31.62 us, ON pulse 30.46 us), ngspice accepted 6776 time points and rejected 2298 (hand run of the deck that this command wrote, with rusage added, 142 CPU seconds). The stretches without an edge, held to the maximum step of 0.5 us, take about 560 of the accepted points. The release at 50 us, the code steps and the events take the rest, because each logic edge costs some hundreds of points at the sign-off trtol of 1. A timeline shortened by 150 us would therefore save about 5 %. With the patch of short_reset_delay applied to a copy of 6545147 (200 CPU seconds at typical), the wrong events came 47 us after the 2.8 us forced reset ended (OFF at 214.1 us) and 29 us after the OFF edge (ON at 353.9 us), so windows shortened by 50 us would hold them with little margin at corners that were not run.

With the stability bench and its fault at about 240 s, the benches and faults of the CI run would take about 12 300 CPU seconds, still about 3300 s over the budget. The largest items left are listed below.

- The dac bench (1584 s) solves every code from scratch by gmin stepping, about 450 Newton iterations and 0.9 s a code (failure notes 1.47 and 1.49). Ideal drivers in place of the level-up shifters and their buffers cut a sample from 57 to 33 s, but seed 1 then read an INL of 0.237 LSB against 0.103 LSB, because the mismatch draws follow the order of the devices in the netlist, so the samples could not be compared. With the shifters left in the netlist and B and B_B driven ideally, the currents agree and the time does not fall.
- The channel bench (1441 s) holds its time steps to 0.5 us for the co-simulation.
- The trials of the threshold and model benches keep the sign-off trtol, because a time step too small stopped such a trial at the default one (failure note 1.13).
- The forced_reset bench and its fault (889 s) spend their time on logic edges at the sign-off trtol, which the default trtol of 7 cannot replace there (failure note 1.48).

The channel and mismatch benches and the fit of the model and sequence benches were then made cheaper as well, again without a change of circuit, row, corner or sample count. Each was run once at commit 6545147, from a clean copy of that commit, and once at the commit that changed it, by `signoff sim signoff/gulpix.toml BENCH --corner NAME` on the extracted core (the mismatch bench with `--samples 6 -j 1`, seeds 1 to 6). The CPU seconds are the user and system time that /usr/bin/time -v gave for the whole command. Each run shared the 8 cores with at most one other run of this work and up to six runs of other work, and two runs of the sequence bench at 6545147 took 126 and 143 s, so the CPU seconds compare to about 10 % and the time points exactly. The runs are listed in the following table.

| bench | change | corner | commit | CPU s at 6545147 | CPU s after | figures at 6545147 | figures after |
|---|---|---|---|---|---|---|---|
| channel | maximum step 2 us, co-simulation output delay 2.5 us | typical | 6c3e125 | 424 | 389 | 0 errors, ON 48, OFF 31, VPR -0.8144 and -0.8797 mV, 22 856 time points | 0, 48, 31, -0.8145 and -0.8798 mV, 19 112 |
| channel | the same | slow_cold | 6c3e125 | 415 | 384 | 0, 49, 32, -0.7371 and -0.9022 mV, 22 842 | 0, 49, 32, -0.7371 and -0.9025 mV, 19 017 |
| channel | the same | fast_hot | 6c3e125 | 403 | 395 | 0, 49, 31, -0.9448 and -0.9464 mV, 22 603 | 0, 49, 31, -0.9447 and -0.9467 mV, 18 752 |
| mismatch, samples 1 to 6 | each ramp at the default trtol of 7 (failure note 1.52) | typical | 6aa3eb3 | 635 | 450 | sigma 0.949 %, mean +19.372 %, 4298 to 4402 time points a sample | 0.921 %, +19.386 %, 2402 to 2447 |
| mismatch, samples 1 to 6 | the same | slow_cold | 6aa3eb3 | 666 | 489 | 0.790 %, +19.707 %, 4248 to 4436 | 0.863 %, +19.649 %, 2370 to 2500 |
| sequence | the fit's channel run stops 0.5 us after the ON pulse | typical | 2091d76 | 143 | 132 | ON code 48, OFF code 32, error 0.920 %, 27 fitted figures | every figure the same to its last digit, parameter files identical |
| model | the same | typical | 2091d76 | 339 | 318 | model +19.670 %, transistors +19.750 %, error 0.080 %, 27 fitted figures | the same to their last digits, parameter files identical |

The VPR figures are the settled step and the largest swing at the step from code 40 to 39. The channel bench's change was withdrawn: on the channel with the larger differencer sink and ON load, which came after these runs, the 2 us step stopped the bench at a code step at typical and fast_hot (failure note 1.54), so it is back at its maximum step of 0.5 us and output delay of 1 us, with which it read the same codes as before at every corner (ON 48, 49 and 48, OFF 31, 32 and 31) in 328 to 350 CPU seconds a corner (`signoff sim signoff/gulpix.toml channel --corner NAME` at 9e18c0c with the change reverted). The two sequence runs ran beside each other, and the two model runs one after the other, each with its fit beside its transistor search.

The channel run at typical shows what sets its step. Of its 22 856 time points at 6545147, 12 004 are shorter than 1 ns and together span 0.9 us. They lie in the digital edges of the bench's drivers, the kit buffers and the level-up shifters: every code step costs 240 to 340 time points within about 30 ns, and every RESET edge or event, with the reset release that follows it, about 500 to 1500. Another 5309 were held to the maximum step of 0.5 us in the quiet parts of the dwells and of the light steps. The sequencer's clock adds no time point. With the maximum step at 2 us the quiet parts took a quarter as many points, which removed 16 to 17 % of the time points but only 2 to 8 % of the CPU time, because a quiet point takes one or two Newton iterations and a point in an edge more. The d_cosim output delay must stay above the maximum step (failure note 1.35), so at 2 us the codes reached the channel 2.52 us after the sequencer's clock edge; with the step back at 0.5 us they reach it 1.02 us after the edge. The edges stay, because they are those of the bench's drivers and the VPR swing of a code step is read from them.

The recorded codes lie close to their thresholds. At typical the ON event at code 48 came 76 us after the code reached the channel at 6545147 and 54 us after it at 6c3e125, because code 48 is only about 0.2 % of contrast above the step threshold (+19.77 % at d6fb569, section 2.3), so the event's latency follows changes of VDIFF of a few microvolts. An event later than the dwell of 100 us would be recorded against code 49, so a later change of the bench's numerics should compare the event times as well as the codes.

Each ramp of the mismatch bench took about 1460 time points at typical at 6545147. The hold of 40 us took 29 of them, the RESET edge, the release and the light step from 40 to 51 us about 1065, the settling to the ramp 82 and the ramp to its event about 300. Halving the hold and the settling would save about 20 of the 1460 points, so both were left as they are, and no saved node or output costs time. The first 51 us are the same in the three runs of a sample, but ngspice could not load a snapshot of them (failure note 1.50). The bench now runs each ramp at the default trtol of 7. It was meant to resume at the sign-off trtol of 1 from 51 us, but an option line before resume leaves the resumed analysis at its first trtol, so the whole ramp runs at 7, and so did every run of this table at 6aa3eb3 (failure note 1.52). A ramp then takes about 810 time points, and every sample ran through at both corners, as did the 30 samples at each corner of section 2.4. The per-sample figures are listed in the following table.

| sample | typical, 6545147 | typical, 6aa3eb3 | move | slow_cold, 6545147 | slow_cold, 6aa3eb3 | move |
|---|---|---|---|---|---|---|
| 1 | +20.786 % | +20.847 % | +0.061 % | +20.848 % | +20.891 % | +0.043 % |
| 2 | +19.102 % | +19.148 % | +0.046 % | +19.754 % | +19.548 % | -0.206 % |
| 3 | +20.186 % | +20.067 % | -0.119 % | +20.370 % | +20.477 % | +0.107 % |
| 4 | +19.220 % | +19.200 % | -0.020 % | +19.482 % | +19.347 % | -0.135 % |
| 5 | +18.228 % | +18.338 % | +0.110 % | +18.843 % | +18.769 % | -0.074 % |
| 6 | +18.709 % | +18.716 % | +0.007 % | +18.947 % | +18.862 % | -0.085 % |
| sigma | 0.949 % | 0.921 % | -0.028 % | 0.790 % | 0.863 % | +0.073 % |

The samples moved by -0.21 to +0.11 %, and their means by +0.014 % at typical and -0.058 % at slow_cold. That lies within the reproducibility of about 0.35 % of a single sample (section 4.2), and below the moves of -0.35 to +0.27 % that a maximum step of 1.8 us in place of 2 us gave in the former bench. Sample 2 at slow_cold moved most, because its middle ramp's event moved by 0.033 % of contrast, which the extrapolation weighs by about -6. The row's 30 samples at typical on the bench of 6aa3eb3, in the CI run of 73dd4b7, gave a sigma of 0.565 % and a mean of +19.358 %, +18.138 % at sample 10 to +20.503 % at sample 22. The former single-run bench gave 0.57 %, +19.41 %, +18.08 % and +20.53 % for the same 30 samples of the same circuits (`signoff sim signoff/gulpix.toml mismatch --corner typical -j 3` at 4a823a3), so the sigma agrees to 0.01 % and the mean moved by -0.05 %.

The fit of the model and sequence benches took about 113 s at typical: the channel run about 80 s, the photoreceptor runs 15 s, the comparator sweep 14 s and the DAC 5 s. The channel run solved 6244 time points, 4000 of them at the maximum step of 0.1 us that its tstep sets, and the 48 us after the ON pulse, with the reset release that follows it, took 1157 points that no fit reads. It now stops 0.5 us after the pulse has fallen and takes 5390 time points and 15 006 Newton iterations against 17 717, and the parameter files of the runs at both commits are identical (failure note 1.51).

Scaled by the ratios of the table, with the channel's three corners averaged, the benches and faults of the CI run of 5486945 would have taken about 11 600 CPU seconds: mismatch 2470, channel 1360, model 910 and sequence 460. The channel bench's change was later withdrawn (failure note 1.54). The CI run of 73dd4b7 counted 11 350 CPU seconds for the benches and faults (section 4.1), so the budget of 9000 s was still missed by about 2350 s after the three rounds of this section. The CI run of section 2 counted about 6010 s on a faster machine, about 12 100 s at the speed of the former one (section 4.1), so the budget stays on the pending list. The items that were tried last or are left are listed below.

- The comparator sweep of the fit solves 801 points about both trip points, 14 s in each of the six fits of a CI run. A coarse sweep that finds the two crossings, with a fine one about each on the same 0.5 mV grid, took as many Newton iterations, because each sweep starts from an operating point of about 900 iterations (failure note 1.53), so the fit keeps its single sweep.
- The photoreceptor runs of the fit spend 0.3 s of their 15 s in their AC analyses, so their range stays as it is (failure note 1.53).
- The edges of the channel bench cost more than half of its time points, and the bench's drivers set them.
- The model bench repeats the transistors' ON search of the threshold bench at each corner, about 240 s, and the sequence bench repeats the model bench's fit, about 110 s, so one command a corner that served the threshold, model and sequence rows would save about 1000 s. It was not built.
- The threshold trials each run the same hold and release before their step. Starting them from the node voltages of one release run was begun and not finished. Only the circuit nodes can take an .ic line, so the PSP devices' internal nodes (about 2400 of the 2650 saved voltages) are solved again at each trial's operating point, and no figure of such a search was compared with the present bench.

## 5 Open items

Every row of the specification and every row of the project's own is met at every corner on the extracted core, except the two stretch rows, and the in-pixel channel is drawn whole. signoff/pending, which CI prints before the sign-off run, holds what is not met or not built:

- the charge that a DAC code step puts on PD (16 to 46 aC in hand runs against a budget of 20 aC), a budget of the plan. The channel bench's searches still trip at the codes of the step thresholds at every corner.
- the two stretch rows, which miss as printed and gate nothing: the DAC's DNL (0.62 LSB against 0.25 LSB) and the rate of unprovoked events from FG's leakage at fast_hot (2.33 Hz against 1 Hz, section 2.2).
- the CPU time of the benches and faults against the budget of 9000 s: 11 350 s in the CI run of 73dd4b7, after three rounds of cheaper benches (section 4.3), and about 6010 s in the CI run of section 2, on a machine on which the unchanged benches ran 35 to 55 % faster, which is about 12 100 s at the former speed (section 4.1). That run took 1001 s of wall time on 8 cores.
- the reset offset's spread over the corners, 6.5 mV against the 2.5 mV of the plan's threshold budget (section 2.2). It is not a row, and every threshold lies at least 4.15 % inside its limits.
- the global-shutter APS readout of the plan, which is not built yet: its block, shifters and bias, the frame sequencer and the logic top that holds both sequencers, its rows and its layout fault.

The kit's KLayout decks, which signoff runs for DRC, check TV1.d on TopVia1 only, and none of their rules checks the TopMetal1 over Vmim, the cut between a MIM top plate and TopMetal1 (they read Vmim only to find the cap and to see that each MIM has a cut, MIM.h). tests/test_layout.py stands in for that rule and checks every Vmim cut of the core against the 0.42 um of TV1.d (section 2.3). It finds none short since 8cca872.

One test case is a listed miss. tests/test_release_step.py expects that a sequencer patched to take its first step in the same cycle as the release reads ON at code 50 (23.75 %) on the model. It reads code 48 instead, as the sequencer as built does, because the model's release delay (1 us by default) releases the differencer before the photoreceptor has moved. The same patch in the channel bench read ON at code 48 on the extracted core at typical (hand run at commit ff6c6de), so the transistors agree with the model and the test stays in, marked as expected to fail (design review V3).

Test mode can be entered 0.4 ms after power-up at every corner (dac_startup bench, at most 364 us at slow_cold). Normal mode does not wait for the DAC, because OUT then sits on DUMP.
