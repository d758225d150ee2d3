* ============================================================================
* gulpix.sp   temporal-contrast event channel, top level
* ============================================================================

.subckt gulpix VDDA VDDR VDDD VSS PD PRD IB_PR IB_SF IB_DIFF IB_ON IB_OFF IB_RST
+ TEST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RESET ON OFF

* bias lines
xbias   IB_PR IB_SF IB_DIFF IB_ON IB_OFF IB_RST VDDA VSS gulpix_bias

* core, both loops closed here
xcore   PD PRD VPR VPR VSF FG VDIFF VDIFF CON COFF RST_B RESET_A
+       ON OFF OUT DUMP T T_B
+       IB_PR IB_SF IB_DIFF IB_ON IB_OFF IB_RST VDDA VDDR VDDD VSS gulpix_core

* test DAC
xdac    B0 B0_B B1 B1_B B2 B2_B B3 B3_B B4 B4_B B5 B5_B OUT DUMP RAMP RAMP
+       IB_OFF IB_SF IB_PR VDDA VDDR VSS gulpix_dac

* logic inputs up to VDDR
xuptest TEST  T       T_B     VDDD VDDR VSS gulpix_level_up
xuprst  RESET RESET_A RESET_B VDDD VDDR VSS gulpix_level_up
xup0    CODE0 B0      B0_B    VDDD VDDR VSS gulpix_level_up
xup1    CODE1 B1      B1_B    VDDD VDDR VSS gulpix_level_up
xup2    CODE2 B2      B2_B    VDDD VDDR VSS gulpix_level_up
xup3    CODE3 B3      B3_B    VDDD VDDR VSS gulpix_level_up
xup4    CODE4 B4      B4_B    VDDD VDDR VSS gulpix_level_up
xup5    CODE5 B5      B5_B    VDDD VDDR VSS gulpix_level_up

.ends gulpix
