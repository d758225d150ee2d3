* ============================================================================
* core.sp   drawn core: the whole in-pixel event channel
* ============================================================================
* VFB and VC2 are joined to VPR and VDIFF one level up, so that a bench can
* open either loop on the extracted core. VSF, FG, CON, COFF and RST_B are
* ports for probing only.

.subckt gulpix_core PD PRD VPR VFB VSF FG VDIFF VC2 CON COFF RST_B RESET_A
+ ON OFF OUT DUMP T T_B VBP_PR VBN_SF VBN_DIFF VBN_ON VBN_OFF VBN_RST
+ VDDA VDDR VDDD VSS

* signal path
xpr     PD    VPR   VFB    PRD  VBP_PR VBN_SF VDDA VSS gulpix_pr
xsf     VPR   VSF   VBN_SF VDDA VSS gulpix_sf
xdiff   VSF   VDIFF VC2    FG   RST_B VBN_DIFF VDDA VSS gulpix_diff
xcmpon  VDIFF CON   VBN_ON  VDDA VSS gulpix_cmp_on
xcmpoff VDIFF COFF  VBN_OFF VDDA VSS gulpix_cmp_off

* reset loop, on the switching rail
xreset  CON   COFF  RESET_A VBN_RST RST RST_B EV_ON EV_OFF VDDR VSS gulpix_reset

* test current onto the photodiode
xdsw    OUT   PD    DUMP T T_B VDDA VSS gulpix_dac_switch

* events down to VDDD
xdownon  EV_ON  ON  VDDD VSS gulpix_level_down
xdownoff EV_OFF OFF VDDD VSS gulpix_level_down

.ends gulpix_core
