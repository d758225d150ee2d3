* ============================================================================
* dac.sp   6-bit binary-weighted current-steering test DAC
* ============================================================================

.subckt gulpix_dac B0 B0_B B1 B1_B B2 B2_B B3 B3_B B4 B4_B B5 B5_B OUT DUMP
+ VBN_OFF VBN_SF VBP_PR VDDA VSS

* 1 nA copy of IB_OFF
xmref   REF    VBN_OFF VSS    VSS  sg13_hv_nmos w=0.4u l=25u           $ one IB_OFF diode unit
xmrp    REF    REF     VDDA   VDDA sg13_hv_pmos w=1u   l=5u
xmrm    VBN_U  REF     VDDA   VDDA sg13_hv_pmos w=1u   l=5u

* local unit diode, 25 pA per unit
xmdio   VBN_U  VBN_U   VSS    VSS  sg13_hv_nmos w=0.5u l=22u m=40      $ 40 units of the bit cell

* bit sinks
* Bit k is one instance of 2^k units, so it draws one mismatch sample of the right size.
xmu0    S0     VBN_U   VSS    VSS  sg13_hv_nmos w=0.5u l=22u m=1       $ 11 um2 units, monotonic at 70 C
xmu1    S1     VBN_U   VSS    VSS  sg13_hv_nmos w=0.5u l=22u m=2
xmu2    S2     VBN_U   VSS    VSS  sg13_hv_nmos w=0.5u l=22u m=4
xmu3    S3     VBN_U   VSS    VSS  sg13_hv_nmos w=0.5u l=22u m=8
xmu4    S4     VBN_U   VSS    VSS  sg13_hv_nmos w=0.5u l=22u m=16
xmu5    S5     VBN_U   VSS    VSS  sg13_hv_nmos w=0.5u l=22u m=32

* cascodes
* One cascode per unit, so every bit keeps the same drain voltage on its units.
xmc0    C0     VBN_SF  S0     VSS  sg13_hv_nmos w=0.3u l=1u m=1
xmc1    C1     VBN_SF  S1     VSS  sg13_hv_nmos w=0.3u l=1u m=2
xmc2    C2     VBN_SF  S2     VSS  sg13_hv_nmos w=0.3u l=1u m=4
xmc3    C3     VBN_SF  S3     VSS  sg13_hv_nmos w=0.3u l=1u m=8
xmc4    C4     VBN_SF  S4     VSS  sg13_hv_nmos w=0.3u l=1u m=16
xmc5    C5     VBN_SF  S5     VSS  sg13_hv_nmos w=0.3u l=1u m=32

* steering pairs and dummies
* Each dummy has half the switch width and takes the complement, so it returns the charge
* that the switch moves onto OUT.
xmso0   OUT    B0      C0     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmsd0   DUMP   B0_B    C0     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmdo0   OUT    B0_B    OUT    VSS  sg13_hv_nmos w=0.15u l=0.45u

xmso1   OUT    B1      C1     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmsd1   DUMP   B1_B    C1     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmdo1   OUT    B1_B    OUT    VSS  sg13_hv_nmos w=0.15u l=0.45u

xmso2   OUT    B2      C2     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmsd2   DUMP   B2_B    C2     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmdo2   OUT    B2_B    OUT    VSS  sg13_hv_nmos w=0.15u l=0.45u

xmso3   OUT    B3      C3     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmsd3   DUMP   B3_B    C3     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmdo3   OUT    B3_B    OUT    VSS  sg13_hv_nmos w=0.15u l=0.45u

xmso4   OUT    B4      C4     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmsd4   DUMP   B4_B    C4     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmdo4   OUT    B4_B    OUT    VSS  sg13_hv_nmos w=0.15u l=0.45u

xmso5   OUT    B5      C5     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmsd5   DUMP   B5_B    C5     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmdo5   OUT    B5_B    OUT    VSS  sg13_hv_nmos w=0.15u l=0.45u

* DUMP replica of the photodiode node
* The stacks copy the input device and load of the photoreceptor at a tenth of their current,
* so DUMP settles at the PD level over corners. Stacking keeps the geometry of the originals.
xmrn0   RCAS   DUMP    RN1    VSS  sg13_hv_nmos w=2u   l=1u            $ input device of the photoreceptor
xmrn1   RN1    DUMP    RN2    VSS  sg13_hv_nmos w=2u   l=1u
xmrn2   RN2    DUMP    RN3    VSS  sg13_hv_nmos w=2u   l=1u
xmrn3   RN3    DUMP    RN4    VSS  sg13_hv_nmos w=2u   l=1u
xmrn4   RN4    DUMP    RN5    VSS  sg13_hv_nmos w=2u   l=1u
xmrn5   RN5    DUMP    RN6    VSS  sg13_hv_nmos w=2u   l=1u
xmrn6   RN6    DUMP    RN7    VSS  sg13_hv_nmos w=2u   l=1u
xmrn7   RN7    DUMP    RN8    VSS  sg13_hv_nmos w=2u   l=1u
xmrn8   RN8    DUMP    RN9    VSS  sg13_hv_nmos w=2u   l=1u
xmrn9   RN9    DUMP    VSS    VSS  sg13_hv_nmos w=2u   l=1u
xmrc    RAMP   VBN_SF  RCAS   VSS  sg13_hv_nmos w=1u   l=0.5u          $ cascode at the photoreceptor density
xmrp0   RAMP   VBP_PR  RP1    VDDA sg13_hv_pmos w=1u   l=4u            $ IB_PR diode
xmrp1   RP1    VBP_PR  RP2    VDDA sg13_hv_pmos w=1u   l=4u
xmrp2   RP2    VBP_PR  RP3    VDDA sg13_hv_pmos w=1u   l=4u
xmrp3   RP3    VBP_PR  RP4    VDDA sg13_hv_pmos w=1u   l=4u
xmrp4   RP4    VBP_PR  RP5    VDDA sg13_hv_pmos w=1u   l=4u
xmrp5   RP5    VBP_PR  RP6    VDDA sg13_hv_pmos w=1u   l=4u
xmrp6   RP6    VBP_PR  RP7    VDDA sg13_hv_pmos w=1u   l=4u
xmrp7   RP7    VBP_PR  RP8    VDDA sg13_hv_pmos w=1u   l=4u
xmrp8   RP8    VBP_PR  RP9    VDDA sg13_hv_pmos w=1u   l=4u
xmrp9   RP9    VBP_PR  VDDA   VDDA sg13_hv_pmos w=1u   l=4u
xmrf    VDDA   RAMP    DUMP   VSS  sg13_hv_nmos w=1u   l=1u            $ supplies the dumped current
xmka    DUMP   VBN_U   VSS    VSS  sg13_hv_nmos w=0.5u l=2.2u          $ keeps the loop alive at code 63
xcm     RAMP   DUMP cap_cmim w=8.2u l=8.2u                               $ 100 fF, damps the loop at full dump current

* wire loads (estimates)
xcw1    OUT    VSS cparasitic c=3f
xcw2    DUMP   VSS cparasitic c=3f
xcw3    VBN_U  VSS cparasitic c=3f

.ends gulpix_dac
