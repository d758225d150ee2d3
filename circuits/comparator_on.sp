* ============================================================================
* comparator_on.sp   ON comparator, ratio-referenced common-source stage
* ============================================================================

.subckt gulpix_cmp_on VDIFF CON VBN_ON VDDA VSS

* nine MDP units in series
* The stack carries IDIFF / 216 at the reset level, so the output flips when
* VDIFF falls by (UT/kp) ln(r_on) with r_on near 11, less the reset offset.
xmp1    S1   VDIFF  VDDA VDDA sg13_hv_pmos w=0.75u l=1.5u
xmp2    S2   VDIFF  S1   VDDA sg13_hv_pmos w=0.75u l=1.5u
xmp3    S3   VDIFF  S2   VDDA sg13_hv_pmos w=0.75u l=1.5u
xmp4    S4   VDIFF  S3   VDDA sg13_hv_pmos w=0.75u l=1.5u
xmp5    S5   VDIFF  S4   VDDA sg13_hv_pmos w=0.75u l=1.5u
xmp6    S6   VDIFF  S5   VDDA sg13_hv_pmos w=0.75u l=1.5u
xmp7    S7   VDIFF  S6   VDDA sg13_hv_pmos w=0.75u l=1.5u
xmp8    S8   VDIFF  S7   VDDA sg13_hv_pmos w=0.75u l=1.5u
xmp9    CON  VDIFF  S8   VDDA sg13_hv_pmos w=0.75u l=1.5u

* load
xmn     CON  VBN_ON VSS  VSS  sg13_hv_nmos w=0.8u  l=50u          $ 1 nA, one IB_ON unit, 40 um2 for the ON spread (failure note 1.45)

.ends gulpix_cmp_on
