* Bit cell arming stage

.subckt arm hold xp_prev xn_prev rst foot vdd vss

* set the arm once the previous bit is stored and the comparator is idle
Xidle mid hold vdd vdd sg13_lv_pmos w=1u l=0.13u $ arms within the short window before clkc rises
Xprev_p armed xp_prev mid vdd sg13_lv_pmos w=1u l=0.13u
Xprev_n armed xn_prev mid vdd sg13_lv_pmos w=1u l=0.13u

* clear during reset
Xclear armed rst vss vss sg13_lv_nmos w=0.3u l=0.13u

* enable the capture stacks
Xfoot foot armed vss vss sg13_lv_nmos w=2.0u l=0.13u $ shared by both stacks of the cell

.ends arm
