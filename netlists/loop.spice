* Comparator clock loop

.subckt loop outp outn go stop clkc phase phase_b eval idle vdd vss

* detect a decision
* The strong pull-downs set a low switching point, so a rising comparator output is seen early.
Xidle_p1 idle_m outp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
Xidle_p2 idle outn idle_m vdd sg13_lv_pmos w=5u l=0.13u ng=2
Xidle_n1 idle outp vss vss sg13_lv_nmos w=2.5u l=0.13u
Xidle_n2 idle outn vss vss sg13_lv_nmos w=2.5u l=0.13u

* fire once the outputs are idle and the conversion runs
Xfire_p1 fire_b idle vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
Xfire_p2 fire_b go vdd vdd sg13_lv_pmos w=2u l=0.13u
Xfire_n1 fire_b idle fire_m vss sg13_lv_nmos w=5u l=0.13u ng=2
Xfire_n2 fire_m go vss vss sg13_lv_nmos w=5u l=0.13u ng=2

* drive comparator clock
Xclk_p clkc fire_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ 25 fF of comparator gates and wiring
Xclk_n clkc fire_b vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* drive arm phase and capture footer
* A buffered copy keeps the arm and footer load off clkc. The footer closes every capture
* stack while the comparator resets, so a cell armed in that phase never sees the old decision.
* While it is closed the stacks are lifted to a threshold below vdd through the arm devices.
* That alone does not stop a capture, so the two clamps below also hold the comparator
* outputs low from two gates after a granted timeout.
Xcopy_p phase_b clkc vdd vdd sg13_lv_pmos w=1.5u l=0.13u
Xcopy_n phase_b clkc vss vss sg13_lv_nmos w=0.8u l=0.13u
Xphase_p1 phase_m stop vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ two in series, twice the width of a single pull-up
Xphase_p2 phase phase_b phase_m vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xphase_n1 phase phase_b vss vss sg13_lv_nmos w=1.5u l=0.13u
Xphase_n2 phase stop vss vss sg13_lv_nmos w=1.5u l=0.13u $ a granted timeout turns the footer off at once
Xfooter eval phase vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ shared by all eight cells, one stack conducts at a time
Xfooter_p eval phase vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ lifts the stacks to vdd within the reset

* forbid a decision that comes after a granted timeout
* The arbiter grants only while both outputs are below the low switching point of the valid
* detector. Two gates later stop holds both outputs low until the next sampling edge, so a
* decision that regenerates after that reaches no capture stack, and the pending bit is
* forced. A decision that starts just before the grant can still be cut part way. stop
* comes from the grant, so the grant itself, which times the timeout, carries no more load.
Xforbid_p outp stop vss vss sg13_lv_nmos w=2u l=0.13u $ holds outp near 0.2 V against the comparator's 1.6 um output PMOS
Xforbid_n outn stop vss vss sg13_lv_nmos w=2u l=0.13u

.ends loop
