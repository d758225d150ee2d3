* ============================================================================
* follower.sp   source follower onto the differencer input
* ============================================================================

.subckt gulpix_sf VPR VSF VBN_SF VDDA VSS

xmsf    VDDA VPR    VSF  VSS  sg13_hv_nmos w=5u   l=1u            $ ten times MFB for 10 nA, so VSF sits at PD
xmsk    VSF  VBN_SF VSS  VSS  sg13_hv_nmos w=0.3u l=10u           $ copy of the IB_SF diode

.ends gulpix_sf
