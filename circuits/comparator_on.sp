* ============================================================================
* comparator_on.sp   ON comparator, ratio-referenced common-source stage
* ============================================================================

.subckt gulpix_cmp_on VDIFF CON VBN_ON VDDA VSS

* The pFET carries IDIFF / 214 at the reset level, so the output flips when
* VDIFF falls by (UT/kp) ln(r_on) with r_on near 11.
xmp     CON  VDIFF  VDDA VDDA sg13_hv_pmos w=0.45u l=8u           $ r_on from the width to length ratio
xmn     CON  VBN_ON VSS  VSS  sg13_hv_nmos w=0.4u  l=25u          $ 1 nA, one unit of the IB_ON diode

* wire loads (estimates)
xcw1    CON  VSS cparasitic c=2f

.ends gulpix_cmp_on
