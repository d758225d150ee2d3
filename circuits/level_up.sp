* ============================================================================
* level_up.sp   VDDD to VDDR level shifter
* ============================================================================

.subckt gulpix_level_up IN OUT OUT_B VDDD VDDR VSS

* input inverter
xmpi    IN_B  IN    VDDD VDDD sg13_hv_pmos w=0.3u l=0.4u
xmni    IN_B  IN    VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u

* pull-down pair
xmn1    OUT_B IN    VSS  VSS  sg13_hv_nmos w=2u   l=0.45u         $ 7:1 over the pFET, so the latch follows IN at any supply
xmn2    OUT   IN_B  VSS  VSS  sg13_hv_nmos w=2u   l=0.45u

* cross-coupled loads
xmp1    OUT_B OUT   VDDR VDDR sg13_hv_pmos w=0.3u l=1u            $ weak, a seventh of the pull-down
xmp2    OUT   OUT_B VDDR VDDR sg13_hv_pmos w=0.3u l=1u

* wire loads (estimates)
xcw1    IN_B  VSS cparasitic c=1f
xcw2    OUT   VSS cparasitic c=2f
xcw3    OUT_B VSS cparasitic c=2f

.ends gulpix_level_up
