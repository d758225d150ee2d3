* ============================================================================
* reset_loop.sp   event latch and self-timed differencer reset
* ============================================================================

.subckt gulpix_reset CON COFF RESET_A VBN_RST RST RST_B EV_ON EV_OFF VDDR VSS

* input thresholds
* CON and COFF slew at about 0.1 V/us on their 1 nA loads, so each inverter
* trips early on its own edge and keeps its gate small: CON rises to a low
* trip, COFF falls to a high one.
xmon1   SET_ON_B    CON         VSS     VSS  sg13_hv_nmos w=0.15u l=0.45u  $ trips at 0.68 to 0.79 V
xmon2   SET_ON_B    CON         VDDR    VDDR sg13_hv_pmos w=0.15u l=1u     $ weak, small gate on CON
xmoff1  TRIP_OFF    COFF        VSS     VSS  sg13_hv_nmos w=0.15u l=1u     $ weak, small gate on COFF
xmoff2  TRIP_OFF    COFF        VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u   $ trips at 0.84 to 1.05 V
xmoff3  SET_OFF_B   TRIP_OFF    VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmoff4  SET_OFF_B   TRIP_OFF    VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u

* ON latch, clear-dominant, no set while forced
xmlon1  HOLD_ON     SET_ON_B    HNM1    VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmlon9  HOLD_ON     FORCE       HNM1    VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmlon2  HNM1        LATCH_ON_B  VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmlon3  HOLD_ON     SET_ON_B    HPM1    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmlon10 HPM1        FORCE       VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmlon4  HOLD_ON     LATCH_ON_B  VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmlon5  LATCH_ON_B  CLEAR_B     LNM1    VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmlon6  LNM1        HOLD_ON     VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmlon7  LATCH_ON_B  CLEAR_B     VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmlon8  LATCH_ON_B  HOLD_ON     VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u

* OFF latch, clear-dominant, no set while forced
xmlof1  HOLD_OFF    SET_OFF_B   HFM1    VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmlof9  HOLD_OFF    FORCE       HFM1    VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmlof2  HFM1        LATCH_OFF_B VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmlof3  HOLD_OFF    SET_OFF_B   HFP1    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmlof10 HFP1        FORCE       VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmlof4  HOLD_OFF    LATCH_OFF_B VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmlof5  LATCH_OFF_B CLEAR_B     LFM1    VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmlof6  LFM1        HOLD_OFF    VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmlof7  LATCH_OFF_B CLEAR_B     VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmlof8  LATCH_OFF_B HOLD_OFF    VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u

* event outputs
xmev1   EV_ON       LATCH_ON_B  VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmev2   EV_ON       LATCH_ON_B  VDDR    VDDR sg13_hv_pmos w=0.6u  l=0.4u
xmev3   EV_OFF      LATCH_OFF_B VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmev4   EV_OFF      LATCH_OFF_B VDDR    VDDR sg13_hv_pmos w=0.6u  l=0.4u

* forced reset latch
* RESET_A or the power-on state sets the latch and wins over expiry, and only
* expiry clears it. A short RESET therefore still gives a full reset, and a
* long one ends as RESET falls. The power-on state also opens the latch's
* pull-down, so it sets the latch whatever charge FORCE kept through a dip
* of the rails.
xmfb1   RESET_B     RESET_A     VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmfb2   RESET_B     RESET_A     VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmfl10  FORCE       PON_B       FLM0    VSS  sg13_hv_nmos w=0.3u  l=0.45u  $ off while PON is set
xmfl1   FLM0        RESET_B     FLM1    VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmfl2   FLM1        FORCE_B     VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmfl3   FLM1        EXPIRED     VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmfl4   FORCE       RESET_B     VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmfl5   FORCE       FORCE_B     FLP1    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmfl6   FLP1        EXPIRED     VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmfl7   FORCE_B     FORCE       VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmfl8   FORCE_B     FORCE       VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmfl9   FORCE       PON_B       VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u

* power-on state
* PON is set by a fast rise of VDDR and cleared by the first expiry. Its
* capacitor to VDDR outweighs the wiring on PON, and the weak devices of the
* latch let PON rise with the rail, but a slow rise leaves it clear. While it
* is set the channel is held in reset with both event latches clear, and the
* timer runs on a fifth of its current. The follower needs about 30 us after
* the bias is up to slew C1 to its level, which one normal width does not
* cover.
xmpo1   PON         PON_B       VSS     VSS  sg13_hv_nmos w=0.3u  l=2u     $ weak, so PON can rise with the rail
xmpo2   PON         PON_B       VDDR    VDDR sg13_hv_pmos w=0.3u  l=2u     $ weak, so expiry clears it
xmpo3   PON_B       PON         VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmpo4   PON_B       PON         VDDR    VDDR sg13_hv_pmos w=0.3u  l=2u     $ weak, so PON_B stays down as the rail rises
xmpo5   PON         EXPIRED     VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xcpon   PON         VDDR        cap_cmim w=4u   l=4u                       $ 24 fF, lifts PON with the rail

* delayed RESET
xmlt1   LATE_B      RESET_A     LTM1    VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmlt2   LTM1        VBN_RST    VSS     VSS  sg13_hv_nmos w=0.3u  l=6u     $ a few nA, about 1 us
xmlt3   LATE_B      RESET_A     VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmlt4   LATE        LATE_B      VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmlt5   LATE        LATE_B      VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u

* timer restart
* The timer is recharged for about the first microsecond of RESET, so a RESET
* that arrives during an event reset still gets a full width from its own edge.
xmrt1   RESTART_B   RESET_A     RTM1    VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmrt2   RTM1        LATE_B      VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmrt3   RESTART_B   RESET_A     VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmrt4   RESTART_B   LATE_B      VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmrt5   TIMER       RESTART_B   VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u

* reset request
xmrq1   REQUEST     LATCH_ON_B  RQM1    VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmrq2   RQM1        LATCH_OFF_B RQM2    VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmrq3   RQM2        FORCE_B     VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmrq4   REQUEST     LATCH_ON_B  VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmrq5   REQUEST     LATCH_OFF_B VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmrq6   REQUEST     FORCE_B     VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmrq7   REQUEST_B   REQUEST     VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmrq8   REQUEST_B   REQUEST     VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u

* RST driver, starved falling edge
xmrs1   RST         REQUEST_B   VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmrs2   RST         REQUEST_B   PULLDN  VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmrs3   PULLDN      VBN_RST    VSS     VSS  sg13_hv_nmos w=0.3u  l=1.2u   $ about IDIFF/3, below the switch

* release bias, on only while RST is high
xmpb1   PSINK       VBN_RST    VSS     VSS  sg13_hv_nmos w=0.3u  l=1.2u   $ about IDIFF/3, sets the RST_B slew
xmpb2   PBIAS       RST         PSINK   VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmpb3   PBIAS       PBIAS       VDDR    VDDR sg13_hv_pmos w=0.3u  l=1.2u

* RST_B driver, starved rising edge
xmrb1   RST_B       REQUEST     VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmrb2   RST_B       REQUEST     PULLUP  VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmrb3   PULLUP      PBIAS       VDDR    VDDR sg13_hv_pmos w=0.3u  l=1.2u
xmrb4   RST_B       DONE_B      VDDR    VDDR sg13_hv_pmos w=0.15u l=2u     $ keeper

* keeper control
* The keeper is turned on only once RST is near ground. Turned on by RST
* directly, it would speed up RST_B while the reset switch is opening.
xmdn1   DONE        RST         VSS     VSS  sg13_hv_nmos w=0.6u  l=0.45u  $ low threshold
xmdn2   DONE        RST         VDDR    VDDR sg13_hv_pmos w=0.15u l=2u     $ weak, limits crowbar on the slow edge
xmdn3   DONE_B      DONE        VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmdn4   DONE_B      DONE        VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u

* delay timer
* The timer is started and stopped by RST rather than REQUEST. Its mirror
* drain then collapses, and kicks VBN_RST, only after the switch has opened.
* The capacitor is referred to VDDR, so TIMER rises with the rail and the
* timer is full at power-up. A RESET held through power-up then still gets
* a whole timer width.
xmtpre  TIMER       RST         VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmten   TIMER       RST         SINK    VSS  sg13_hv_nmos w=0.3u  l=0.45u  $ on the drain side of the mirror
xmtsw   SINK        PON_B       SINKM   VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmtsk   SINKM       VBN_RST     VSS     VSS  sg13_hv_nmos w=1u    l=20u    $ 20 um2, IDIFF/5
xmtpw   SINK        PON         SINKP   VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmtsp   SINKP       VBN_RST     VSS     VSS  sg13_hv_nmos w=0.3u  l=20u    $ a fifth of that, after power-up
xctim   TIMER       VDDR        cap_cmim w=7.25u l=7.25u                   $ 79 fF, about 25 us to mid-rail

* timer threshold
* A plain inverter without hysteresis is enough. Expiry clears the latch,
* which restores TIMER, so the threshold is crossed only once.
xmtm1   EXPIRED     TIMER       VSS     VSS  sg13_hv_nmos w=0.15u l=4u     $ long, limits crowbar on the slow ramp
xmtm2   EXPIRED     TIMER       VDDR    VDDR sg13_hv_pmos w=0.45u l=4u     $ trips near mid-rail, tracks VDDR

* latch clear
* The clear is held until RST has fallen, so a comparator still tripped at
* release sets its latch again only after a full release edge. Neither set
* nor clear is ever withdrawn by the latch itself, which leaves no race.
* Only expiry clears a set latch, so an event pulse lasts until the timer
* runs out even when RESET arrives during it.
xmcl1   CLEAR_B     EXPIRED     VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmcl2   CLEAR_B     PON         VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmcl3   CLEAR_B     RST         CLM1    VSS  sg13_hv_nmos w=0.15u l=2u     $ long on the slow RST edge
xmcl4   CLM1        REQUEST_B   VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmcl5   CLP1        EXPIRED     CLP0    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmcl6   CLP0        PON         VDDR    VDDR sg13_hv_pmos w=0.3u  l=0.4u
xmcl7   CLEAR_B     RST         CLP1    VDDR sg13_hv_pmos w=0.15u l=2u
xmcl8   CLEAR_B     REQUEST_B   CLP1    VDDR sg13_hv_pmos w=0.3u  l=0.4u

.ends gulpix_reset
