* Conversion timer

.subckt timer clk speed pd expire vdd vss

* invert power-down
Xpd_b pd_b pd vdd vss sg13g2_inv_1

* take the reference current from the resistor
* speed low opens Xfast and puts Xr_slow in series, which about halves the current, so the
* ramps keep their swing over the longer period.
Xref_on ref_top pd vdd vdd sg13_lv_pmos w=1u l=0.5u $ long enough to leak little at ff_hot in power-down
Xr_fast ref_top ref_mid vss rhigh w=0.5u l=27u $ about 81 kohm, 7.6 uA at tt, which keeps the block below its earlier 49 uA
Xr_slow ref_mid nbias vss rhigh w=0.5u l=30u
Xfast ref_mid speed nbias vss sg13_lv_nmos w=2u l=0.13u $ a few kohm against 81 kohm
Xn_ref nbias nbias vss vss sg13_lv_nmos w=1u l=1u $ small, its mismatch drops out of k
Xn_off nbias pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* mirror the charge and discharge currents
* k = (6.225 / 3) x (3 / 4) = 1.56 sets the timeout. Only the ratios within the NMOS pair
* and within the PMOS pair set k, so Xn_ref drops out. Each pair uses one finger size and
* one length, and the mismatch of the two pairs is what spreads the timeout.
Xn_mirror pbias nbias vss vss sg13_lv_nmos w=3u l=12u ng=2 $ 1.5 um fingers at W/L 1/8 as before, 12 um long for matching, longer shifts the timeout at ff_hot
Xn_sink drain nbias vss vss sg13_lv_nmos w=6.225u l=12u ng=4 $ k x I, 6.5 uA at tt, width trims the timeout
Xp_ref pbias pbias vdd vdd sg13_lv_pmos w=3u l=4u ng=3 $ 1 um fingers at W/L 1/4 as before, 4 um long, longer settles too slowly after wake-up
Xp_off pbias pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xp_source charge pbias vdd vdd sg13_lv_pmos w=4u l=4u ng=4 $ I, 4.2 uA at tt, same fingers as Xp_ref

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

* block requests for about 45 ns after pd falls
* The mirrors settle over the first periods, and a current that still grows between a
* charge and the next discharge makes the request early.
Xwake_p wake pd vdd vdd sg13_lv_pmos w=0.15u l=12u $ weak, asleep falls 45 ns after pd at tt and 68 ns at ss_hot, after the kick
Xwake_n wake pd vss vss sg13_lv_nmos w=0.3u l=0.13u
Xwake_c vss wake vss vss sg13_lv_nmos w=1.5u l=2u $ gate capacitance for the ramp
Xasleep asleep wake kick_b vdd vss sg13g2_nand2_1 $ holds requests off until the kick has ended

* alternate the capacitors each period
* The clock is gated by pd on the and gate's lower input, so it stops inside the block in
* power-down.
Xck ck pd_b clk vdd vss sg13g2_and2_1
Xck_b clk_low ck vdd vss sg13g2_inv_1
Xck_late ck_b clk_low vdd vss sg13g2_dlygate4sd2_1
Xtoggle ph ph_b ck ph_b pd_b vdd vss sg13g2_dfrbp_1

* kick the bias nodes at wake-up
* The mirror gates are too large for the reference alone to charge within the wake block.
* While kick is high, a copy of the reference at seven times the current drives nbias, and a
* short-channel copy of the pbias branch drives pbias slightly past its final level, so the
* first requests come late rather than early. kick ends on the wake ramp below the nand
* threshold, so asleep always falls after it.
Xkick kick pd wake vdd vss sg13g2_nor2_1
Xkick_b kick_b kick vdd vss sg13g2_inv_1
Xkick_on kick_top kick_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ wide, so its drop leaves nkick within a few mV of nbias
Xr_kick kick_top nkick vss rhigh w=0.5u l=27u m=7 $ seven copies of Xr_fast
Xn_kick_ref nkick nkick vss vss sg13_lv_nmos w=1u l=1u m=7 $ seven copies of Xn_ref, same current density
Xn_kick nbias kick nkick vss sg13_lv_nmos w=4u l=0.13u
Xn_kick_mirror pkick nkick vss vss sg13_lv_nmos w=2.2u l=2u $ short, so it adds little gate load to nkick
Xp_kick_ref pkick pkick vdd vdd sg13_lv_pmos w=5u l=2u $ short for speed, sized so pbias lands a few mV low at tt
Xp_kick pbias kick_b pkick vdd sg13_lv_pmos w=2u l=0.13u

.ends timer
