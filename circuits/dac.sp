* ============================================================================
* dac.sp   6-bit binary-weighted current-steering test DAC
* ============================================================================

.subckt gulpix_dac B0 B0_B B1 B1_B B2 B2_B B3 B3_B B4 B4_B B5 B5_B OUT DUMP
+ RAMP DUMP_FB VBN_OFF VBN_SF VBP_PR VDDA VDDR VSS

* 0.5 nA copies of IB_OFF
xmref1  REF    VBN_OFF REF1   VSS  sg13_hv_nmos w=0.4u  l=25u            $ two IB_OFF diode units in series
xmref2  REF1   VBN_OFF VSS    VSS  sg13_hv_nmos w=0.4u  l=25u
xmrp    REF    REF     VDDR   VDDR sg13_hv_pmos w=1u    l=5u
xmrm    USET   REF     VDDR   VDDR sg13_hv_pmos w=1u    l=5u
xmrh    VH     REF     VDDR   VDDR sg13_hv_pmos w=1u    l=5u

* unit gate line, 25 pA per unit
* The 20 unit reference takes 0.5 nA, which alone would charge the unit gates in about 3 ms
* and settle them with a time constant near 200 us. A follower therefore drives the line and
* the reference sets only its gate, so the line sits exactly where the reference sinks 0.5 nA.
xmdio   USET   VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u m=20      $ 20 units, shared error is only gain
xmuf    VDDR   USET    VBN_U  VSS  sg13_hv_nmos w=1u    l=1u             $ follower, 5 nA
xmus    VBN_U  VBN_OFF VSS    VSS  sg13_hv_nmos w=0.4u  l=25u   m=5      $ five IB_OFF units, 5 nA
xcus    USET   VSS cap_cmim w=18.3u l=18.3u                                 $ 0.5 pF, dominant pole of the loop

* steering gate level
* VH is the on level of the steering gates, one steering VGS above the unit gate level, so
* the unit drains rest at the same voltage in both positions. Every toggle draws gate charge
* from VH, and the drains of the bits on OUT follow any dip, so VH carries 2 pF.
xmvh    VH     VH      VHB    VSS  sg13_hv_nmos w=0.3u  l=0.45u m=32     $ a quarter of the steering density
xmvhb   VHB    VHB     VSS    VSS  sg13_hv_nmos w=0.3u  l=13u   m=20     $ unit density, smaller area
xcvh    VH     VSS cap_cmim w=36.5u l=36.5u                                 $ 2 pF over the unit array

* start-up of both lines
* VH is charged at about 50 nA until the stack below it draws about half its current, and USET
* is held at VH meanwhile. USET settles 0.1 to 0.2 V above VH over the corners, so the loop
* then takes it the rest of the way from below and the unit line never overshoots. The cap
* to VDDR raises HSTART with the supply, so the charge starts at once.
xmhd    HSTART   VHB      VSS    VSS  sg13_hv_nmos w=0.3u  l=13u   m=4
xmhp    HSTART   REF      VDDR   VDDR sg13_hv_pmos w=0.5u  l=20u          $ 60 pA
xchk    HSTART   VDDR cap_cmim w=3.7u l=3.7u                                $ 20 fF
xmhi1   HSTART_B HSTART   VSS    VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmhi2   HSTART_B HSTART   VDDR   VDDR sg13_hv_pmos w=0.3u  l=0.4u

* charge source
* A long pFET switch on VDDR charges VH, so the end of the charge moves no bias line. A 2/4 um
* copy of VBP_PR did the job before, and its drain jump as the charge stopped kicked that
* line, which every photoreceptor load shares, by 1 mV. The switch gives 33 to 60 nA over
* the corners.
xmhc1   HCHG     HSTART_B VDDR   VDDR sg13_hv_pmos w=0.15u l=40u
xmhc2   VH       HSTART_B HCHG   VDDR sg13_hv_pmos w=0.15u l=40u
xmht1   USET     HSTART   VH     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmht2   USET     HSTART_B VH     VDDR sg13_hv_pmos w=0.3u  l=0.4u

* bit sinks
* The PDK draws the width error of an m-multiplied device once for all its copies, so no
* instance holds more than four units. This keeps the width error of bit 5 at about a third
* of what one device with m=32 would show.
xmu0_0  S0     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u              $ 25 um2 units, monotonic at 70 C

xmu1_0  S1     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u
xmu1_1  S1     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u

xmu2_0  S2     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u
xmu2_1  S2     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u
xmu2_2  S2     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u
xmu2_3  S2     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u

xmu3_0  S3     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u m=2
xmu3_1  S3     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u m=2
xmu3_2  S3     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u m=2
xmu3_3  S3     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u m=2

xmu4_0  S4     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u m=4
xmu4_1  S4     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u m=4
xmu4_2  S4     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u m=4
xmu4_3  S4     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u m=4

xmu5_0  S5     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u m=4
xmu5_1  S5     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u m=4
xmu5_2  S5     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u m=4
xmu5_3  S5     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u m=4
xmu5_4  S5     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u m=4
xmu5_5  S5     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u m=4
xmu5_6  S5     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u m=4
xmu5_7  S5     VBN_U   VSS    VSS  sg13_hv_nmos w=0.75u l=33u m=4

* steering pairs and dummies
* The steering gates swing between VSS and VH, so the on side stays saturated in weak
* inversion and carries almost no channel charge. The dummy on OUT has half the width
* and takes the complement, so it cancels the gate overlap of the OUT side. One device
* per side keeps the charge that a toggle draws from VH small.
xmso0   OUT    G0      S0     VSS  sg13_hv_nmos w=0.3u  l=0.9u            $ longer for the smallest current
xmsd0   DUMP   G0_B    S0     VSS  sg13_hv_nmos w=0.3u  l=0.9u
xmdo0   OUT    G0_B    OUT    VSS  sg13_hv_nmos w=0.15u l=0.45u

xmso1   OUT    G1      S1     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmsd1   DUMP   G1_B    S1     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmdo1   OUT    G1_B    OUT    VSS  sg13_hv_nmos w=0.15u l=0.45u

xmso2   OUT    G2      S2     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmsd2   DUMP   G2_B    S2     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmdo2   OUT    G2_B    OUT    VSS  sg13_hv_nmos w=0.15u l=0.45u

xmso3   OUT    G3      S3     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmsd3   DUMP   G3_B    S3     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmdo3   OUT    G3_B    OUT    VSS  sg13_hv_nmos w=0.15u l=0.45u

xmso4   OUT    G4      S4     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmsd4   DUMP   G4_B    S4     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmdo4   OUT    G4_B    OUT    VSS  sg13_hv_nmos w=0.15u l=0.45u

xmso5   OUT    G5      S5     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmsd5   DUMP   G5_B    S5     VSS  sg13_hv_nmos w=0.3u  l=0.45u
xmdo5   OUT    G5_B    OUT    VSS  sg13_hv_nmos w=0.15u l=0.45u

* steering gate drivers
* Transmission gates pass VH. An nFET alone stops one threshold below VDDR, short of VH at
* slow_cold, and a pFET with its well on VDDR is cut off by body effect at fast_hot.
xmgn0   VH     B0      G0     VSS  sg13_hv_nmos w=0.15u l=0.45u
xmgp0   VH     B0_B    G0     VDDR sg13_hv_pmos w=0.15u l=0.4u
xmgl0   G0     B0_B    VSS    VSS  sg13_hv_nmos w=0.15u l=0.45u
xmbn0   VH     B0_B    G0_B   VSS  sg13_hv_nmos w=0.15u l=0.45u
xmbp0   VH     B0      G0_B   VDDR sg13_hv_pmos w=0.15u l=0.4u
xmbl0   G0_B   B0      VSS    VSS  sg13_hv_nmos w=0.15u l=0.45u

xmgn1   VH     B1      G1     VSS  sg13_hv_nmos w=0.15u l=0.45u
xmgp1   VH     B1_B    G1     VDDR sg13_hv_pmos w=0.15u l=0.4u
xmgl1   G1     B1_B    VSS    VSS  sg13_hv_nmos w=0.15u l=0.45u
xmbn1   VH     B1_B    G1_B   VSS  sg13_hv_nmos w=0.15u l=0.45u
xmbp1   VH     B1      G1_B   VDDR sg13_hv_pmos w=0.15u l=0.4u
xmbl1   G1_B   B1      VSS    VSS  sg13_hv_nmos w=0.15u l=0.45u

xmgn2   VH     B2      G2     VSS  sg13_hv_nmos w=0.15u l=0.45u
xmgp2   VH     B2_B    G2     VDDR sg13_hv_pmos w=0.15u l=0.4u
xmgl2   G2     B2_B    VSS    VSS  sg13_hv_nmos w=0.15u l=0.45u
xmbn2   VH     B2_B    G2_B   VSS  sg13_hv_nmos w=0.15u l=0.45u
xmbp2   VH     B2      G2_B   VDDR sg13_hv_pmos w=0.15u l=0.4u
xmbl2   G2_B   B2      VSS    VSS  sg13_hv_nmos w=0.15u l=0.45u

xmgn3   VH     B3      G3     VSS  sg13_hv_nmos w=0.15u l=0.45u
xmgp3   VH     B3_B    G3     VDDR sg13_hv_pmos w=0.15u l=0.4u
xmgl3   G3     B3_B    VSS    VSS  sg13_hv_nmos w=0.15u l=0.45u
xmbn3   VH     B3_B    G3_B   VSS  sg13_hv_nmos w=0.15u l=0.45u
xmbp3   VH     B3      G3_B   VDDR sg13_hv_pmos w=0.15u l=0.4u
xmbl3   G3_B   B3      VSS    VSS  sg13_hv_nmos w=0.15u l=0.45u

xmgn4   VH     B4      G4     VSS  sg13_hv_nmos w=0.15u l=0.45u
xmgp4   VH     B4_B    G4     VDDR sg13_hv_pmos w=0.15u l=0.4u
xmgl4   G4     B4_B    VSS    VSS  sg13_hv_nmos w=0.15u l=0.45u
xmbn4   VH     B4_B    G4_B   VSS  sg13_hv_nmos w=0.15u l=0.45u
xmbp4   VH     B4      G4_B   VDDR sg13_hv_pmos w=0.15u l=0.4u
xmbl4   G4_B   B4      VSS    VSS  sg13_hv_nmos w=0.15u l=0.45u

xmgn5   VH     B5      G5     VSS  sg13_hv_nmos w=0.15u l=0.45u
xmgp5   VH     B5_B    G5     VDDR sg13_hv_pmos w=0.15u l=0.4u
xmgl5   G5     B5_B    VSS    VSS  sg13_hv_nmos w=0.15u l=0.45u
xmbn5   VH     B5_B    G5_B   VSS  sg13_hv_nmos w=0.15u l=0.45u
xmbp5   VH     B5      G5_B   VDDR sg13_hv_pmos w=0.15u l=0.4u
xmbl5   G5_B   B5      VSS    VSS  sg13_hv_nmos w=0.15u l=0.45u

* DUMP replica of the photodiode node
* The replica runs the input device and load of the photoreceptor at a tenth of their current,
* so DUMP settles at the PD level over corners. The nFET stack keeps the geometry of the input
* device, whose threshold depends on its length. The follower gate DUMP_FB is joined to RAMP
* one level up, so that the stability bench can open the loop there. The load copies VBP_PR,
* so it sits on VDDA with the IB_PR diode. On VDDR its 170 fF of gate would couple every step
* of the switching rail into the photoreceptor bias, and its current is steady.
xmrn0   RCAS   DUMP    RN1    VSS  sg13_hv_nmos w=2u    l=1u             $ input device of the photoreceptor
xmrn1   RN1    DUMP    RN2    VSS  sg13_hv_nmos w=2u    l=1u
xmrn2   RN2    DUMP    RN3    VSS  sg13_hv_nmos w=2u    l=1u
xmrn3   RN3    DUMP    RN4    VSS  sg13_hv_nmos w=2u    l=1u
xmrn4   RN4    DUMP    RN5    VSS  sg13_hv_nmos w=2u    l=1u
xmrn5   RN5    DUMP    RN6    VSS  sg13_hv_nmos w=2u    l=1u
xmrn6   RN6    DUMP    RN7    VSS  sg13_hv_nmos w=2u    l=1u
xmrn7   RN7    DUMP    RN8    VSS  sg13_hv_nmos w=2u    l=1u
xmrn8   RN8    DUMP    RN9    VSS  sg13_hv_nmos w=2u    l=1u
xmrn9   RN9    DUMP    VSS    VSS  sg13_hv_nmos w=2u    l=1u
xmrc    RAMP   VBN_SF  RCAS   VSS  sg13_hv_nmos w=1u    l=0.5u           $ cascode at the photoreceptor density
xmrl    RAMP   VBP_PR  VDDA   VDDA sg13_hv_pmos w=1u    l=36u            $ a tenth of the IB_PR diode current
xmrf    VDDR   DUMP_FB DUMP   VSS  sg13_hv_nmos w=1u    l=1u             $ supplies the dumped current
xmka    DUMP   VBN_U   VSS    VSS  sg13_hv_nmos w=0.5u  l=2.2u           $ keeps the loop alive at code 63
xcm     RAMP   DUMP cap_cmim w=8.2u l=8.2u                                 $ 100 fF, damps the loop at full dump current

* wire loads (estimates)
xcw1    OUT    VSS cparasitic c=3f
xcw2    DUMP   VSS cparasitic c=3f
xcw3    VBN_U  VSS cparasitic c=3f
xcw4    USET   VSS cparasitic c=2f
xcw5    HSTART VSS cparasitic c=1f

.ends gulpix_dac
