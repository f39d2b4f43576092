* Bit cell arming stage

.subckt arm phase_b bp_prev bn_prev rst_b foot eval vdd vss

* clear during reset
Xclear armed_b rst_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* set once the cell above has stored, while the comparator resets
* The stored state is read from the cell's driven outputs, not its capture nodes, because
* charge sharing into the capture stacks pulls those nodes down by up to 0.45 V at ff_hot.
Xphase armed_b phase_b mid vss sg13_lv_nmos w=1u l=0.13u $ on top, so a decision above cannot share charge in while the footer is on
Xprev_p mid bp_prev vss vss sg13_lv_nmos w=1u l=0.13u
Xprev_n mid bn_prev vss vss sg13_lv_nmos w=1u l=0.13u

* hold the unarmed state
Xkeep armed_b armed vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* enable the capture stacks
Xarmed_p armed armed_b vdd vdd sg13_lv_pmos w=1u l=0.13u
Xarmed_n armed armed_b vss vss sg13_lv_nmos w=0.5u l=0.13u
Xfoot foot armed eval vss sg13_lv_nmos w=2u l=0.13u $ shared by both stacks of the cell

.ends arm
