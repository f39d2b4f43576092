* Code register

.subckt regbit d ld ld_b q vdd vss

* pass data while loading
Xpass_n m ld d vss sg13_lv_nmos w=0.5u l=0.13u
Xpass_p m ld_b d vdd sg13_lv_pmos w=0.5u l=0.13u

* drive output
Xout_p q m vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ 10 fF output load
Xout_n q m vss vss sg13_lv_nmos w=0.3u l=0.13u

* hold for a full 62.5 MS/s period
Xkeep_p m q vdd vdd sg13_lv_pmos w=0.15u l=1u $ weak so the pass gate overwrites it
Xkeep_n m q vss vss sg13_lv_nmos w=0.15u l=1u

.ends regbit

.subckt register bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 cal_done fin strobe_b
+ code7 code6 code5 code4 code3 code2 code1 code0 ready vdd vss

* load between the end of conversion and strobe
Xld_b ld_b fin strobe_b vdd vss sg13g2_nand2_1
Xld ld ld_b vdd vss sg13g2_inv_1

* store inverted decisions, so an undecided bit reads as 1
Xbit7 bn7 ld ld_b code7 vdd vss regbit
Xbit6 bn6 ld ld_b code6 vdd vss regbit
Xbit5 bn5 ld ld_b code5 vdd vss regbit
Xbit4 bn4 ld ld_b code4 vdd vss regbit
Xbit3 bn3 ld ld_b code3 vdd vss regbit
Xbit2 bn2 ld ld_b code2 vdd vss regbit
Xbit1 bn1 ld ld_b code1 vdd vss regbit
Xbit0 bn0 ld ld_b code0 vdd vss regbit

* sample cal_done in the same window and gate ready with strobe
Xcal cal_done ld ld_b cal_low vdd vss regbit
Xready ready strobe_b cal_low vdd vss sg13g2_nor2_1

.ends register
