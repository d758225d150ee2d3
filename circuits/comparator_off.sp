* ============================================================================
* comparator_off.sp   OFF comparator, ratio-referenced common-source stage
* ============================================================================

.subckt gulpix_cmp_off VDIFF COFF VBN_OFF VDDA VSS

* sixteen MDP units in parallel
* The pFET could carry 13 times its load at the reset level, so the output
* falls once VDIFF rises by (UT/kp) ln(r_off) with r_off near 13, plus the
* reset offset.
xmp     COFF VDIFF   VDDA VDDA sg13_hv_pmos w=0.75u l=1.5u m=16
xmn     COFF VBN_OFF VSS  VSS  sg13_hv_nmos w=0.4u l=25u          $ 1 nA, one unit of the IB_OFF diode

.ends gulpix_cmp_off
