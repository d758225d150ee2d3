* ============================================================================
* level_down.sp   event line shifter from VDDA to VDDD
* ============================================================================

.subckt gulpix_level_down IN OUT VDDD VSS

* input inverter
* A high input above VDDD only drives the pFET gate further off, so no
* cross-coupled stage is needed on the way down.
xmn1    MID  IN   VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u
xmp1    MID  IN   VDDD VDDD sg13_hv_pmos w=0.6u l=0.4u             $ trips near VDDD/2

* output inverter
xmn2    OUT  MID  VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u
xmp2    OUT  MID  VDDD VDDD sg13_hv_pmos w=1.2u l=0.4u

.ends gulpix_level_down
