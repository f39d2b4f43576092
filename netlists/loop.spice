* Comparator clock loop

.subckt loop outp outn go clkc hold vdd vss

* detect comparator reset
Xidle_p1 idle_m outp vdd vdd sg13_lv_pmos w=3.0u l=0.13u $ series pair, sized for a fast rise into five gates
Xidle_p2 idle outn idle_m vdd sg13_lv_pmos w=3.0u l=0.13u
Xidle_n1 idle outp vss vss sg13_lv_nmos w=1.0u l=0.13u
Xidle_n2 idle outn vss vss sg13_lv_nmos w=1.0u l=0.13u

* delay the rising edge so the next cell arms before the comparator fires again
Xdly1_p dly_b idle vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xdly1_n dly_b idle vss vss sg13_lv_nmos w=0.15u l=0.13u
Xdly2_p idle_d dly_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xdly2_n idle_d dly_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* fire when enabled, idle and armed
Xfire_p1 clkc_b go vdd vdd sg13_lv_pmos w=1.0u l=0.13u
Xfire_p2 clkc_b idle vdd vdd sg13_lv_pmos w=2.0u l=0.13u $ fast fall of clkc after a decision
Xfire_p3 clkc_b idle_d vdd vdd sg13_lv_pmos w=1.0u l=0.13u
Xfire_n1 clkc_b idle_d fire_m1 vss sg13_lv_nmos w=2.0u l=0.13u
Xfire_n2 fire_m1 idle fire_m2 vss sg13_lv_nmos w=2.0u l=0.13u
Xfire_n3 fire_m2 go vss vss sg13_lv_nmos w=2.0u l=0.13u

* drive comparator clock
Xclk_p clkc clkc_b vdd vdd sg13_lv_pmos w=3.0u l=0.13u $ 10 fF comparator gate plus wiring
Xclk_n clkc clkc_b vss vss sg13_lv_nmos w=1.5u l=0.13u

* allow arming only in comparator reset
Xhold_p1 hold clkc_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xhold_p2 hold idle vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xhold_n1 hold idle hold_m vss sg13_lv_nmos w=0.6u l=0.13u
Xhold_n2 hold_m clkc_b vss vss sg13_lv_nmos w=0.6u l=0.13u

.ends loop
