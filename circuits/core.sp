* ============================================================================
* core.sp   drawn core: photoreceptor to comparators and DAC switch
* ============================================================================

.subckt gulpix_core PD PRD RST RST_B CON COFF OUT DUMP T T_B
+ VBP_PR VBN_SF VBN_DIFF VBN_ON VBN_OFF VDDA VSS

* signal path
xpr     PD   VPR  VPR  PRD  VBP_PR VBN_SF VDDA VSS gulpix_pr
xsf     VPR  VSF  VBN_SF VDDA VSS gulpix_sf
xdiff   VSF  VDIFF VDIFF FG RST RST_B VBN_DIFF VDDA VSS gulpix_diff
xcmpon  VDIFF CON  VBN_ON  VDDA VSS gulpix_cmp_on
xcmpoff VDIFF COFF VBN_OFF VDDA VSS gulpix_cmp_off

* test current onto the photodiode
xdsw    OUT  PD   DUMP T T_B VDDA VSS gulpix_dac_switch

.ends gulpix_core
