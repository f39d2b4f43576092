* Conversion timer

.subckt timer clk speed pd expire vdd vss

* invert power-down
Xpd_b pd_b pd vdd vss sg13g2_inv_1

* take the reference current from the resistor
* speed low opens Xfast and puts Xr_slow in series, which about halves the current, so the
* ramps keep their swing over the longer period.
Xref_on ref_top pd vdd vdd sg13_lv_pmos w=1u l=0.5u $ long enough to leak little at ff_hot in power-down
Xr_fast ref_top ref_mid vss rhigh w=0.5u l=25u $ about 75 kohm, 8 uA at tt
Xr_slow ref_mid nbias vss rhigh w=0.5u l=30u
Xfast ref_mid speed nbias vss sg13_lv_nmos w=2u l=0.13u $ a few kohm against 75 kohm
Xn_ref nbias nbias vss vss sg13_lv_nmos w=1u l=1u $ small gate, so nbias settles within 25 ns of wake-up
Xn_off nbias pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* mirror the charge and discharge currents
* k = (4.17 / 2) x (3 / 4) = 1.56 sets the timeout. Both pairs are built from equal
* fingers, and their mismatch moves the timeout by the same fraction.
Xn_mirror pbias nbias vss vss sg13_lv_nmos w=2u l=8u ng=2 $ 16 um2 and 32 um2, about 0.7 % sigma on the pair by Pelgrom
Xn_sink drain nbias vss vss sg13_lv_nmos w=4.17u l=8u ng=4 $ k x I, 6.5 uA at tt
Xp_ref pbias pbias vdd vdd sg13_lv_pmos w=1.5u l=2u ng=3 $ small, so pbias follows nbias soon after wake-up
Xp_off pbias pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xp_source charge pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=4 $ I, 4.2 uA at tt, short enough for headroom at 1.08 V

* hold the timing capacitors at vdd in power-down
* A MIM capacitor keeps the ramps linear. Its value cancels, because each capacitor is
* charged and discharged by itself.
Xcap_a a vss cap_cmim w=8u l=8u $ about 96 fF, 0.34 V swing at tt
Xcap_b b vss cap_cmim w=8u l=8u
Xhold_a a pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ leaks little onto the held level
Xhold_b b pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u

* steer the charge current to the capacitor being charged
Xcharge_a a ph charge vdd sg13_lv_pmos w=0.5u l=0.13u
Xcharge_b b ph_b charge vdd sg13_lv_pmos w=0.5u l=0.13u

* steer the discharge current, or dump it once the capacitor has tripped
* The sink never stops, so its drain stays near its level and shares little charge with
* the next capacitor.
Xsink_a a en_a drain vss sg13_lv_nmos w=0.5u l=0.13u
Xsink_b b en_b drain vss sg13_lv_nmos w=0.5u l=0.13u
Xsink_dump vdd en_dump drain vss sg13_lv_nmos w=0.5u l=0.13u
Xsink_off drain pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ holds the sink drain at vdd in power-down, where the steering switches leave it barely driven when cold

* detect the end of each discharge
Xdet_a_p trip_a pd vdd vdd sg13_lv_pmos w=0.3u l=3u $ 1.9 uA load at tt, on from the moment pd falls
Xdet_a_n trip_a a vss vss sg13_lv_nmos w=0.3u l=0.13u $ short channel for a high threshold, so the sink keeps its headroom
Xdet_b_p trip_b pd vdd vdd sg13_lv_pmos w=0.3u l=3u
Xdet_b_n trip_b b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xarmed_a_p armed_a trip_a vdd vdd sg13_lv_pmos w=0.3u l=1u $ long channel limits the crowbar current on the slow trip edge
Xarmed_a_n armed_a trip_a vss vss sg13_lv_nmos w=0.3u l=1u
Xarmed_b_p armed_b trip_b vdd vdd sg13_lv_pmos w=0.3u l=1u
Xarmed_b_n armed_b trip_b vss vss sg13_lv_nmos w=0.3u l=1u
Xtripped_a tripped_a armed_a vdd vss sg13g2_inv_1
Xtripped_b tripped_b armed_b vdd vss sg13g2_inv_1

* stop the discharge
* The capacitor holds where its discharge stopped, and the next discharge returns to
* that level, so the detector's threshold and delay drop out of the timeout. The delay
* gates then make the stop later than the request by about the flip-flop's delay, which
* starts each discharge, so the gate delays largely cancel over the corners.
* While clk is high the detectors are ignored, because the capacitor that starts its
* discharge has only just risen back past its detector. ck_b is delayed so the blanking
* never opens before the flip-flop has switched.
Xlate_a late_a tripped_a vdd vss sg13g2_dlygate4sd3_1
Xlate_b late_b tripped_b vdd vss sg13g2_dlygate4sd3_1
Xen_a en_a late_a ck_b ph_b vdd vss sg13g2_a21oi_1
Xen_b en_b late_b ck_b ph vdd vss sg13g2_a21oi_1
Xen_dump en_dump en_a en_b vdd vss sg13g2_nor2_1

* request once the discharging capacitor has tripped and clk is low
* clk drives the pin next to the output, so a clock running in power-down pumps no charge.
Xdone done_b ph tripped_a tripped_b ph_b vdd vss sg13g2_a22oi_1
Xexpire expire asleep done_b clk vdd vss sg13g2_nor3_1

* block requests for about 40 ns after pd falls
* The mirrors settle over the first periods, and a current that still grows between a
* charge and the next discharge makes the request early.
Xwake_p wake pd vdd vdd sg13_lv_pmos w=0.15u l=12u $ weak, asleep falls 42 ns after pd at tt
Xwake_n wake pd vss vss sg13_lv_nmos w=0.3u l=0.13u
Xwake_c vss wake vss vss sg13_lv_nmos w=1.5u l=2u $ gate capacitance for the ramp
Xasleep asleep wake vdd vss sg13g2_inv_1

* alternate the capacitors each period
* The clock is gated by pd on the and gate's lower input, so it stops inside the block in
* power-down.
Xck ck pd_b clk vdd vss sg13g2_and2_1
Xck_b clk_low ck vdd vss sg13g2_inv_1
Xck_late ck_b clk_low vdd vss sg13g2_dlygate4sd2_1
Xtoggle ph ph_b ck ph_b pd_b vdd vss sg13g2_dfrbp_1

.ends timer
