* ============================================================================
* comparator_on.sp   ON comparator, ratio-referenced common-source stage
* ============================================================================

.subckt gulpix_cmp_on VDIFF CON VBN_ON VDDA VSS

* seven MDP units in series
* The stack carries IDIFF / 168 at the reset level, so the output flips when
* VDIFF falls by (UT/kp) ln(r_on) with r_on near 8.4. The reset offset adds to
* that fall, so r_on sits below the 11 of an ideal reset.
xmp1    S1   VDIFF  VDDA VDDA sg13_hv_pmos w=0.75u l=1.5u
xmp2    S2   VDIFF  S1   VDDA sg13_hv_pmos w=0.75u l=1.5u
xmp3    S3   VDIFF  S2   VDDA sg13_hv_pmos w=0.75u l=1.5u
xmp4    S4   VDIFF  S3   VDDA sg13_hv_pmos w=0.75u l=1.5u
xmp5    S5   VDIFF  S4   VDDA sg13_hv_pmos w=0.75u l=1.5u
xmp6    S6   VDIFF  S5   VDDA sg13_hv_pmos w=0.75u l=1.5u
xmp7    CON  VDIFF  S6   VDDA sg13_hv_pmos w=0.75u l=1.5u

* load
xmn     CON  VBN_ON VSS  VSS  sg13_hv_nmos w=0.4u  l=25u          $ 1 nA, one unit of the IB_ON diode

.ends gulpix_cmp_on
