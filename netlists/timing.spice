* Conversion timing

.subckt timing clk speed pd cal xp0 xn0 conv fin trk sh go rst rst_b strobe strobe_b vdd vss

* gate the clock off in power-down
* The clock keeps running to a sleeping lane, so every gate behind this one must stay still.
Xpd_b pd_b pd vdd vss sg13g2_inv_1
Xclk_on clk_on clk pd_b vdd vss sg13g2_and2_1

* delay the clock for the set window
Xclk_dp clk_late_b clk_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xclk_dn clk_late_b clk_on vss vss sg13_lv_nmos w=0.15u l=1.5u $ slow pull-down opens a set window of about 250 ps

* hold conversion state, set in the window after clk rises, cleared by the end or power-down
Xstate_b conv_b clk_on clk_late_b conv vdd vss sg13g2_a21oi_2
Xstate conv conv_b fin_d pd vdd vss sg13g2_nor3_1

* end on bit 0 stored or timeout
Xfin fin xp0 xn0 tmo_b vdd vss sg13g2_nand3_1
* delay the end so the register settles before strobe
Xfin_dp fin_n fin vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xfin_dn fin_n fin vss vss sg13_lv_nmos w=0.15u l=0.3u $ slow fall gives the register about 120 ps
Xfin_d2 fin_d fin_n vdd vss sg13g2_inv_1

* time out a set delay after clk falls, speed 0 adds the second capacitor
* Starting the RC at the falling clock edge ties the timeout to the period, so only the short
* delay after the edge spreads over the corners.
Xtmo_go late clk_on conv_b vdd vss sg13g2_nor2_1
Xtmo_r late tm vss rhigh w=0.5e-6 l=6.0e-6 m=1 b=0 $ about 1.6 ns to the detector threshold at tt
Xtmo_c1 tm vss cap_cmim w=7e-6 l=7e-6 $ about 75 fF, speed 1 value
Xspeed_b speed_b speed vdd vss sg13g2_inv_1
Xtmo_sw tm speed_b tm2 vss sg13_lv_nmos w=1.0u l=0.13u
Xtmo_c2 tm2 vss cap_cmim w=7e-6 l=7e-6
Xtmo_gnd tm2 speed vss vss sg13_lv_nmos w=0.3u l=0.13u $ keeps the unused capacitor driven
Xtmo_clr tm conv_b vss vss sg13_lv_nmos w=1.0u l=0.13u
Xtmo_dp tmo_b tm vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ small and long to limit crowbar current on the slow ramp
Xtmo_dn tmo_b tm vss vss sg13_lv_nmos w=0.15u l=0.5u

* strobe and track
Xstrobe strobe conv pd vdd vss sg13g2_nor2_1
Xstrobe_b strobe_b strobe vdd vss sg13g2_inv_1
* open the sampling switch straight from the clock edge
Xtrk trk clk_on clk_late_b strobe_b vdd vss sg13g2_a21oi_1

* reset bit cells during tracking and power-down
Xrst_b rst_b trk pd vdd vss sg13g2_nor2_1
Xrst rst rst_b vdd vss sg13g2_inv_1

* short the plates in calibration, between trk falling and the end
Xcal_b cal_b cal pd vdd vss sg13g2_nor2_1
* Hold the short open in power-down, where the search keeps cal high
Xsh sh cal_b trk fin_d pd vdd vss sg13g2_nor4_1

* hold the first comparison for the calibration delay
Xcal_r conv tc vss rhigh w=0.5e-6 l=10e-6 m=1 b=0 $ about 25 kohm
Xcal_c tc vss cap_cmim w=7e-6 l=7e-6
Xcal_clr tc conv_b vss vss sg13_lv_nmos w=1.0u l=0.13u
Xwait wait cal_b tc vdd vss sg13g2_nor2_1
Xgo go conv_b wait vdd vss sg13g2_nor2_2

.ends timing
