* ============================================================================
* differencer.sp   switched-capacitor differencing amplifier, gain -20
* ============================================================================
* VC2 is the top plate of C2. The core ties it to VDIFF; a stability bench
* opens the loop there. FG is a port only so that benches can reach it.

.subckt gulpix_diff VSF VDIFF VC2 FG RST_B VBN_DIFF VDDA VSS

* input and feedback capacitors
* Both are built from one 8.3 fF unit, so their ratio holds over the MIM corners.
xc1     VSF  FG   cap_cmim w=2.3u l=2.3u m=46                   $ 382 fF, gain of 20 on the extracted core
xc2     VC2  FG   cap_cmim w=2.3u l=2.3u m=2                    $ 17 fF, plus MDP overlap and switch make 20 fF

* amplifier
* MDP and both comparator pFETs are built from one 0.75/1.5 um unit, because the
* kit scales the pFET threshold and its temperature drift with W and L.
xmdp    VDIFF FG       VDDA VDDA sg13_hv_pmos w=0.75u l=1.5u m=24 $ 18/1.5 um, IC 0.02, gain near 600
xmsk    VDIFF VBN_DIFF VSS  VSS  sg13_hv_nmos w=4u  l=16u         $ copy of the IB_DIFF diode, 64 um2 for the ON spread (failure note 1.45)

* reset switch
* RST_B rises slowly, so the switch gives up most of its channel charge while
* it still conducts and MDP, diode-connected, takes it. Only the overlap charge
* after it opens reaches FG, about -3.7 mV at VDIFF at every corner. A dummy
* on FG would take back a whole channel that grows with VDDA, and gave +1 to
* +10 mV over the corners.
xmrs    VDIFF RST_B    FG   VDDA sg13_hv_pmos w=0.3u  l=0.4u

.ends gulpix_diff
