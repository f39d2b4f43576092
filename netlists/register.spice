* Code register

.subckt regbit d ld ld_b q vdd vss

* pass data while loading
Xpass_n m ld d vss sg13_lv_nmos w=0.8u l=0.13u
Xpass_p m ld_b d vdd sg13_lv_pmos w=1.5u l=0.13u $ carries the rising edge, which the NMOS passes poorly at ss_cold

* drive output
Xout_p q m vdd vdd sg13_lv_pmos w=2u l=0.13u $ settles a 10 fF output load well inside the load window
Xout_n q m vss vss sg13_lv_nmos w=1u l=0.13u

* hold and regenerate while closed
* The feedback is cut while loading, so it can be strong. A bit line that was still moving
* when the window closed leaves m between the rails, and the feedback must take it to a rail
* within tens of picoseconds, before the completion detector lets ready rise. The weak
* always-on keeper it replaces took about 0.8 ns at tt.
Xkeep_p1 keep_pm q vdd vdd sg13_lv_pmos w=1u l=0.13u $ about half the output inverter, for a fast regeneration
Xkeep_p2 m ld keep_pm vdd sg13_lv_pmos w=1u l=0.13u
Xkeep_n2 m ld_b keep_nm vss sg13_lv_nmos w=0.5u l=0.13u
Xkeep_n1 keep_nm q vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends regbit

.subckt railcheck q rail vdd vss

* sense the output near each rail
* The two inverters trip at about 0.51 and 0.65 V at tt and 1.2 V, so an output between them
* reads as moving. That window holds the point where a register bit sits while it resolves.
* Minimum lengths keep each detector within an inverter delay of q. Longer weak devices
* widen the window, but they delayed ready by up to 0.8 ns and lost it at ss_cold.
Xhigh_p high q vdd vdd sg13_lv_pmos w=1u l=0.13u $ strong pull-up, high falls once q is above the window
Xhigh_n high q vss vss sg13_lv_nmos w=0.15u l=0.13u
Xlow_p low q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Xlow_n low q vss vss sg13_lv_nmos w=1u l=0.13u $ strong pull-down, low rises once q is below the window

* flag an output at either rail
Xrail rail low high vdd vss sg13g2_nand2b_1

.ends railcheck

.subckt regform above_p above_n xn d vdd vss

* invert the code bit, (above_p or above_n) nand xn
* Hand-sized because the kit o21ai_1 pulls up through two 1.12 um PMOS in series, too weak
* to load the register within its window at ss_cold.
Xup_p1 up_m above_p vdd vdd sg13_lv_pmos w=2.5u l=0.13u
Xup_p2 d above_n up_m vdd sg13_lv_pmos w=2.5u l=0.13u
Xup_p3 d xn vdd vdd sg13_lv_pmos w=1.5u l=0.13u
Xdn_n1 d xn dn_m vss sg13_lv_nmos w=1u l=0.13u
Xdn_n2 dn_m above_p vss vss sg13_lv_nmos w=1u l=0.13u
Xdn_n3 dn_m above_n vss vss sg13_lv_nmos w=1u l=0.13u

.ends regform

.subckt register bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn7 bn6 bn5 bn4 bn3 bn2 bn1
+ xn6 xn5 xn4 xn3 xn2 xn1 xn0 cal_done sample sample_b ld ld_b strobe_b
+ code7 code6 code5 code4 code3 code2 code1 code0 ready complete vdd vss

* form each code bit, forcing a timed-out conversion
* A bit reads 1 if its cell stored p, or if it is the pending cell (the cell above has
* stored and this one has not). Cells below the pending one read 0.
Xform6 bp7 bn7 xn6 d6 vdd vss regform
Xform5 bp6 bn6 xn5 d5 vdd vss regform
Xform4 bp5 bn5 xn4 d4 vdd vss regform
Xform3 bp4 bn4 xn3 d3 vdd vss regform
Xform2 bp3 bn3 xn2 d2 vdd vss regform
Xform1 bp2 bn2 xn1 d1 vdd vss regform
Xform0 bp1 bn1 xn0 d0 vdd vss regform

* store the bits, the MSB straight from its cell
Xbit7 bn7 ld ld_b code7 vdd vss regbit
Xbit6 d6 ld ld_b code6 vdd vss regbit
Xbit5 d5 ld ld_b code5 vdd vss regbit
Xbit4 d4 ld ld_b code4 vdd vss regbit
Xbit3 d3 ld ld_b code3 vdd vss regbit
Xbit2 d2 ld ld_b code2 vdd vss regbit
Xbit1 d1 ld ld_b code1 vdd vss regbit
Xbit0 d0 ld ld_b code0 vdd vss regbit

* detect completion, every code output at a rail
Xrail7 code7 rail7 vdd vss railcheck
Xrail6 code6 rail6 vdd vss railcheck
Xrail5 code5 rail5 vdd vss railcheck
Xrail4 code4 rail4 vdd vss railcheck
Xrail3 code3 rail3 vdd vss railcheck
Xrail2 code2 rail2 vdd vss railcheck
Xrail1 code1 rail1 vdd vss railcheck
Xrail0 code0 rail0 vdd vss railcheck
Xupper_b upper_b rail7 rail6 rail5 rail4 vdd vss sg13g2_nand4_1
Xlower_b lower_b rail3 rail2 rail1 rail0 vdd vss sg13g2_nand4_1
Xcomplete complete upper_b lower_b vdd vss sg13g2_nor2_1

* hold cal_done from the sampling edge, then carry it with the code
* The flag is carried through one more conversion, because the first conversion after the
* search ends may start tracking late in its period, after a slow last vote at ss. The gate
* with cal_done clears the second stage in power-down, where the register may hold an old flag.
Xcal_edge cal_done sample sample_b cal_edge_b vdd vss regbit
Xcal_code cal_edge_b ld ld_b cal_first vdd vss regbit
Xcal_gate cal_gate cal_first cal_done vdd vss sg13g2_and2_1
Xcal_next cal_gate sample sample_b cal_next_b vdd vss regbit
Xcal_valid cal_next_b ld ld_b cal_valid vdd vss regbit

* ready only for a conversion that started with cal_done high
Xcal_valid_b cal_valid_b cal_valid vdd vss sg13g2_inv_1
Xready ready strobe_b cal_valid_b vdd vss sg13g2_nor2_2

.ends register
