* SAR bit cell

.subckt bitcell outp outn foot rst_b bp bn xp xn vdd vss

* precharge during reset
Xpre_p xp rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ resets the cell within about 100 ps, so the DAC is back at vmid early in tracking
Xpre_n xn rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* keep the undecided side high
Xkeep_p xp bp vdd vdd sg13_lv_pmos w=0.15u l=1u $ weak, loses quickly to the capture stack
Xkeep_n xn bn vdd vdd sg13_lv_pmos w=0.15u l=1u

* capture, blocked once the other side has fired
Xblock_p xp xn mid_p vss sg13_lv_nmos w=1.0u l=0.13u
Xcap_p mid_p outp foot vss sg13_lv_nmos w=1.0u l=0.13u $ stack fast enough to store in about 40 ps
Xblock_n xn xp mid_n vss sg13_lv_nmos w=1.0u l=0.13u
Xcap_n mid_n outn foot vss sg13_lv_nmos w=1.0u l=0.13u

* drive DAC inputs and register
Xinv_pp bp xp vdd vdd sg13_lv_pmos w=3.0u l=0.13u $ 20 fF of cdac and register load
Xinv_pn bp xp vss vss sg13_lv_nmos w=0.6u l=0.13u
Xinv_np bn xn vdd vdd sg13_lv_pmos w=3.0u l=0.13u
Xinv_nn bn xn vss vss sg13_lv_nmos w=0.6u l=0.13u

.ends bitcell
