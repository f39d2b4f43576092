* SAR bit cell

.subckt bitcell outp outn foot rst_b bp bn xp xn vdd vss drive=1

* precharge during reset
Xpre_p xp rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ clears the cell within about 100 ps, so the DAC is back at vmid early in tracking
Xpre_n xn rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* hold either state
* The weak pair with each output inverter forms a latch, so a capture cut short by the
* footer still completes and the stored state holds for a full slow period.
Xkeep_pp xp bp vdd vdd sg13_lv_pmos w=0.15u l=0.5u
Xkeep_pn xp bp vss vss sg13_lv_nmos w=0.15u l=0.13u $ short channel, leaks less than a long one in this kit
Xkeep_np xn bn vdd vdd sg13_lv_pmos w=0.15u l=0.5u
Xkeep_nn xn bn vss vss sg13_lv_nmos w=0.15u l=0.13u

* capture a decision, blocked once the other side has fired
Xcap_p xp outp mid_p vss sg13_lv_nmos w={0.7u*drive} l=0.13u $ the late input sits next to the output node
Xblock_p mid_p xn foot vss sg13_lv_nmos w=1.5u l=0.13u
Xcap_n xn outn mid_n vss sg13_lv_nmos w={0.7u*drive} l=0.13u
Xblock_n mid_n xp foot vss sg13_lv_nmos w=1.5u l=0.13u

* drive DAC inputs and register
Xinv_pp bp xp vdd vdd sg13_lv_pmos w={3u*drive} l=0.13u
Xinv_pn bp xp vss vss sg13_lv_nmos w={0.8u*drive} l=0.13u
Xinv_np bn xn vdd vdd sg13_lv_pmos w={3u*drive} l=0.13u
Xinv_nn bn xn vss vss sg13_lv_nmos w={0.8u*drive} l=0.13u

.ends bitcell
