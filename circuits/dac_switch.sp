* ============================================================================
* dac_switch.sp   DAC output switch between PD and DUMP
* ============================================================================

.subckt gulpix_dac_switch OUT PD DUMP T T_B VDDA VSS

* switches
xmsp    PD    T     OUT  VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmsd    DUMP  T_B   OUT  VSS  sg13_hv_nmos w=0.3u  l=0.45u

* PD dummy
* Half the switch width on the complement line, so it takes back the switch charge on PD.
xmdp    PD    T_B   PD   VSS  sg13_hv_nmos w=0.15u l=0.45u

.ends gulpix_dac_switch
