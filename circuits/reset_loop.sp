* ============================================================================
* reset_loop.sp   event latch and self-timed differencer reset
* ============================================================================

.subckt gulpix_reset CON COFF RESET_A VBN_DIFF RST RST_B EV_ON EV_OFF VDDA VSS

* ON input Schmitt and buffer
xmon1   ONM1    CON     VSS     VSS  sg13_hv_nmos w=0.15u l=0.6u    $ small gate on the 1 nA comparator node
xmon2   ONB     CON     ONM1    VSS  sg13_hv_nmos w=0.15u l=0.6u
xmon3   VDDA    ONB     ONM1    VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmon4   ONP1    CON     VDDA    VDDA sg13_hv_pmos w=0.15u l=0.6u
xmon5   ONB     CON     ONP1    VDDA sg13_hv_pmos w=0.15u l=0.6u
xmon6   VSS     ONB     ONP1    VDDA sg13_hv_pmos w=0.3u  l=0.4u
xmon7   TRIP_ON ONB     VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmon8   TRIP_ON ONB     VDDA    VDDA sg13_hv_pmos w=0.3u  l=0.4u

* OFF input Schmitt
xmoff1  OFFM1    COFF   VSS     VSS  sg13_hv_nmos w=0.15u l=0.6u
xmoff2  TRIP_OFF COFF   OFFM1   VSS  sg13_hv_nmos w=0.15u l=0.6u
xmoff3  VDDA     TRIP_OFF OFFM1 VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmoff4  OFFP1    COFF   VDDA    VDDA sg13_hv_pmos w=0.15u l=0.6u
xmoff5  TRIP_OFF COFF   OFFP1   VDDA sg13_hv_pmos w=0.15u l=0.6u
xmoff6  VSS      TRIP_OFF OFFP1 VDDA sg13_hv_pmos w=0.3u  l=0.4u

* set gating
* A trip sets its latch only once RST has fallen, so a comparator that is
* still tripped at release fires again after a full release edge.
xmrdy1  READY   RST     VSS     VSS  sg13_hv_nmos w=0.6u  l=0.45u   $ low threshold, after the dummy turns on
xmrdy2  READY   RST     VDDA    VDDA sg13_hv_pmos w=0.15u l=2u      $ weak, limits crowbar on the slow edge
xmsn1   SET_ON_B  TRIP_ON  SNM1  VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmsn2   SNM1      READY    VSS   VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmsn3   SET_ON_B  TRIP_ON  VDDA  VDDA sg13_hv_pmos w=0.3u  l=0.4u
xmsn4   SET_ON_B  READY    VDDA  VDDA sg13_hv_pmos w=0.3u  l=0.4u
xmsf1   SET_OFF_B TRIP_OFF SFM1  VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmsf2   SFM1      READY    VSS   VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmsf3   SET_OFF_B TRIP_OFF VDDA  VDDA sg13_hv_pmos w=0.3u  l=0.4u
xmsf4   SET_OFF_B READY    VDDA  VDDA sg13_hv_pmos w=0.3u  l=0.4u

* ON latch, clear-dominant
xmlon1  HOLD_ON    SET_ON_B   HNM1  VSS  sg13_hv_nmos w=0.3u l=0.45u
xmlon2  HNM1       LATCH_ON_B VSS   VSS  sg13_hv_nmos w=0.3u l=0.45u
xmlon3  HOLD_ON    SET_ON_B   VDDA  VDDA sg13_hv_pmos w=0.3u l=0.4u
xmlon4  HOLD_ON    LATCH_ON_B VDDA  VDDA sg13_hv_pmos w=0.3u l=0.4u
xmlon5  LATCH_ON_B CLEAR_B    LNM1  VSS  sg13_hv_nmos w=0.3u l=0.45u
xmlon6  LNM1       HOLD_ON    LNM2  VSS  sg13_hv_nmos w=0.3u l=0.45u
xmlon7  LNM2       LATCH_OFF_B VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u   $ lockout, one polarity per reset
xmlon8  LATCH_ON_B CLEAR_B    VDDA  VDDA sg13_hv_pmos w=0.3u l=0.4u
xmlon9  LATCH_ON_B HOLD_ON    VDDA  VDDA sg13_hv_pmos w=0.3u l=0.4u
xmlon10 LATCH_ON_B LATCH_OFF_B VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u

* OFF latch, clear-dominant
xmlof1  HOLD_OFF    SET_OFF_B   HFM1  VSS  sg13_hv_nmos w=0.3u l=0.45u
xmlof2  HFM1        LATCH_OFF_B VSS   VSS  sg13_hv_nmos w=0.3u l=0.45u
xmlof3  HOLD_OFF    SET_OFF_B   VDDA  VDDA sg13_hv_pmos w=0.3u l=0.4u
xmlof4  HOLD_OFF    LATCH_OFF_B VDDA  VDDA sg13_hv_pmos w=0.3u l=0.4u
xmlof5  LATCH_OFF_B CLEAR_B     LFM1  VSS  sg13_hv_nmos w=0.3u l=0.45u
xmlof6  LFM1        HOLD_OFF    LFM2  VSS  sg13_hv_nmos w=0.3u l=0.45u
xmlof7  LFM2        LATCH_ON_B  VSS   VSS  sg13_hv_nmos w=0.3u l=0.45u
xmlof8  LATCH_OFF_B CLEAR_B     VDDA  VDDA sg13_hv_pmos w=0.3u l=0.4u
xmlof9  LATCH_OFF_B HOLD_OFF    VDDA  VDDA sg13_hv_pmos w=0.3u l=0.4u
xmlof10 LATCH_OFF_B LATCH_ON_B  VDDA  VDDA sg13_hv_pmos w=0.3u l=0.4u

* event outputs
xmev1   EV_ON   LATCH_ON_B  VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u
xmev2   EV_ON   LATCH_ON_B  VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u
xmev3   EV_OFF  LATCH_OFF_B VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u
xmev4   EV_OFF  LATCH_OFF_B VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u

* reset request
xmfb1   FORCE_B RESET_A VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u
xmfb2   FORCE_B RESET_A VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u
xmrq1   REQUEST LATCH_ON_B  RQM1 VSS  sg13_hv_nmos w=0.3u l=0.45u
xmrq2   RQM1    LATCH_OFF_B RQM2 VSS  sg13_hv_nmos w=0.3u l=0.45u
xmrq3   RQM2    FORCE_B     VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u
xmrq4   REQUEST LATCH_ON_B  VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u
xmrq5   REQUEST LATCH_OFF_B VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u
xmrq6   REQUEST FORCE_B     VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u
xmrq7   REQUEST_B REQUEST   VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u
xmrq8   REQUEST_B REQUEST   VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u

* delay timer
xmtpre  TIMER   REQUEST VDDA    VDDA sg13_hv_pmos w=0.3u l=0.4u
xmten   TIMER   REQUEST SINK    VSS  sg13_hv_nmos w=0.3u l=0.45u    $ on the drain side, keeps VBN_DIFF quiet
xmtsk   SINK    VBN_DIFF VSS    VSS  sg13_hv_nmos w=1u   l=20u      $ 20 um2, IDIFF/5, tracks within 3 % over corners
xctim   TIMER   VSS cap_cmim w=6.5u l=6.5u                          $ 63 fF, about 22 us to the falling threshold

* timer threshold
xmtm1   TMN1    TIMER   VSS     VSS  sg13_hv_nmos w=0.15u l=2u      $ long, limits crowbar on the slow ramp
xmtm2   EXPIRED TIMER   TMN1    VSS  sg13_hv_nmos w=0.15u l=2u
xmtm3   VDDA    EXPIRED TMN1    VSS  sg13_hv_nmos w=0.15u l=2u      $ weak feedback, thresholds near mid-rail
xmtm4   TMP1    TIMER   VDDA    VDDA sg13_hv_pmos w=0.15u l=2u
xmtm5   EXPIRED TIMER   TMP1    VDDA sg13_hv_pmos w=0.15u l=2u
xmtm6   VSS     EXPIRED TMP1    VDDA sg13_hv_pmos w=0.15u l=2u

* latch clear
xmcl1   CLEAR_B EXPIRED VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u
xmcl2   CLEAR_B RESET_A VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u
xmcl3   CLM1    EXPIRED VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u
xmcl4   CLEAR_B RESET_A CLM1 VDDA sg13_hv_pmos w=0.3u l=0.4u

* release bias, runs only while RST is high
xmpb1   PSINK   VBN_DIFF VSS   VSS  sg13_hv_nmos w=0.3u l=1.2u      $ about IDIFF/3
xmpb2   PBIAS   RST      PSINK VSS  sg13_hv_nmos w=0.3u l=0.45u
xmpb3   PBIAS   PBIAS    VDDA  VDDA sg13_hv_pmos w=0.3u l=1.2u

* RST_B driver, starved rising edge
xmrb1   RST_B   REQUEST  VSS    VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmrb2   RST_B   REQUEST  PULLUP VDDA sg13_hv_pmos w=0.3u  l=0.4u
xmrb3   PULLUP  PBIAS    VDDA   VDDA sg13_hv_pmos w=0.3u  l=1.2u
xmrb4   RST_B   RST      VDDA   VDDA sg13_hv_pmos w=0.15u l=2u      $ keeper, finishes the edge once RST falls

* RST driver, starved falling edge
xmrs1   RST     REQUEST_B VDDA  VDDA sg13_hv_pmos w=0.3u  l=0.4u
xmrs2   RST     REQUEST_B PULLDN VSS sg13_hv_nmos w=0.3u  l=0.45u
xmrs3   PULLDN  VBN_DIFF  VSS   VSS  sg13_hv_nmos w=0.3u  l=1.2u    $ about IDIFF/3, switch above it

* wire loads (estimates)
xcw1    TIMER   VSS cparasitic c=2f
xcw2    RST     VSS cparasitic c=3f
xcw3    RST_B   VSS cparasitic c=3f
xcw4    PBIAS   VSS cparasitic c=1f
xcw5    REQUEST VSS cparasitic c=2f

.ends gulpix_reset
