* ============================================================================
* core.sp   drawn core: photoreceptor to comparators and shifters
* ============================================================================
* VFB and VC2 are joined to VPR and VDIFF one level up, so that a bench can
* open either loop on the extracted core. VSF and FG are ports for probing.

.subckt gulpix_core PD PRD VPR VFB VSF FG VDIFF VC2 RST_B CON COFF
+ EV_ON EV_OFF ON OFF OUT DUMP T T_B VBP_PR VBN_SF VBN_DIFF VBN_ON VBN_OFF
+ VDDA VDDD VSS

* signal path
xpr     PD    VPR   VFB    PRD  VBP_PR VBN_SF VDDA VSS gulpix_pr
xsf     VPR   VSF   VBN_SF VDDA VSS gulpix_sf
xdiff   VSF   VDIFF VC2    FG   RST_B VBN_DIFF VDDA VSS gulpix_diff
xcmpon  VDIFF CON   VBN_ON  VDDA VSS gulpix_cmp_on
xcmpoff VDIFF COFF  VBN_OFF VDDA VSS gulpix_cmp_off

* test current onto the photodiode
xdsw    OUT   PD    DUMP T T_B VDDA VSS gulpix_dac_switch

* events down to VDDD
xdownon  EV_ON  ON  VDDD VSS gulpix_level_down
xdownoff EV_OFF OFF VDDD VSS gulpix_level_down

.ends gulpix_core
