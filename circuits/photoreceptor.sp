* ============================================================================
* photoreceptor.sp   logarithmic photoreceptor with Miller capacitor
* ============================================================================
* VFB is the feedback gate. The core ties it to VPR; a stability bench opens
* the loop there.

.subckt gulpix_pr PD VPR VFB PRD VBP_PR VBN_SF VDDA VSS

* feedback transistor
xmfb    PRD  VFB    PD   VSS  sg13_hv_nmos w=0.5u l=1u            $ tenth of the follower density at 1 nA

* cascoded input stage
xmin    CASN PD     VSS  VSS  sg13_hv_nmos w=2u   l=1u            $ 20 nA, PD near 0.5 V
xmcas   VPR  VBN_SF CASN VSS  sg13_hv_nmos w=10u  l=0.5u          $ wide, leaves 0.25 V on MIN
xmload  VPR  VBP_PR VDDA VDDA sg13_hv_pmos w=1u   l=4u            $ copy of the IB_PR diode

* Miller capacitor, splits the PD and VPR poles
xcm     VPR  PD cap_cmim w=7.5u l=7.5u                            $ 85 fF, holds 55 deg at 10 nA

.ends gulpix_pr
