* Conversion timing

.subckt timing clk speed pd cal xp7 xn7 xp0 xn0 trk sample sample_b sh go rst_b ld ld_b strobe strobe_b timeout vdd vss

* allow one conversion per tracking phase
* Every gate that sees clk also sees pd or a net held by pd, so nothing behind it moves in power-down.
Xperm_b perm_b perm track vdd vss sg13g2_nor2_1
Xperm perm perm_b conv pd vdd vss sg13g2_nor3_1

* start at the clock edge, stop when bit 0 is stored or the timeout fires
* A calibration conversion stops once the MSB is stored, because only that decision is a vote
* and the DAC then leaves the shorted plates early in the period.
Xstart conv_b clk perm conv vdd vss sg13g2_a21oi_2
Xundecided_0 undecided_0 xp0 xn0 vdd vss sg13g2_and2_1
Xundecided_7 undecided_7 xp7 xn7 vdd vss sg13g2_and2_1
Xdone done cal_b undecided_7 undecided_0 vdd vss sg13g2_o21ai_1
Xstate conv conv_b done timeout pd vdd vss sg13g2_nor4_1

* decode calibration
Xcal_b cal_b cal pd vdd vss sg13g2_nor2_1

* run the loop while converting
* The timeout stops the loop at once, so no late decision reaches the register while it loads.
Xgo_p2 go_m2 timeout vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ wide stack for a fast start of the first comparison
Xgo_p3 go conv_b go_m2 vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xgo_n2 go timeout vss vss sg13_lv_nmos w=1u l=0.13u
Xgo_n3 go conv_b vss vss sg13_lv_nmos w=1u l=0.13u

* time out a fixed delay after the falling clock edge
* The half period sets most of the timeout, so only this chain spreads over the corners.
* At 62.5 MS/s the falling edge is 4 ns later, and speed low adds two more delay gates,
* which the longer tracking window leaves room for.
Xclk_low clk_low clk pd vdd vss sg13g2_nor2_1
Xtmo_1 tmo_1 clk_low vdd vss sg13g2_dlygate4sd3_1
Xtmo_2 tmo_2 tmo_1 vdd vss sg13g2_dlygate4sd2_1
Xtmo_3 tmo_3 tmo_2 vdd vss sg13g2_dlygate4sd3_1
Xtmo_4 tmo_4 tmo_3 vdd vss sg13g2_dlygate4sd3_1
Xtmo_b tmo_b speed tmo_4 tmo_2 vdd vss sg13g2_o21ai_1
* clk masks the chain output, which is still high for a while after the next rising edge
Xtimeout timeout tmo_b conv_b clk vdd vss sg13g2_nor3_2

* load the register once the conversion has ended and clk is low
Xend_p1 end_m1 pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ series stack sized for a fast end of conversion
Xend_p2 end_m2 clk end_m1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xend_p3 end conv end_m2 vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xend_n1 end pd vss vss sg13_lv_nmos w=0.5u l=0.13u
Xend_n2 end clk vss vss sg13_lv_nmos w=0.5u l=0.13u
Xend_n3 end conv vss vss sg13_lv_nmos w=0.5u l=0.13u
Xend_dly end_dly end vdd vss sg13g2_dlygate4sd2_1
Xend_dly_b end_dly_b end_dly vdd vss sg13g2_inv_1
Xld_b ld_b end end_dly_b vdd vss sg13g2_nand2_2
Xld ld ld_b vdd vss sg13g2_inv_2

* track once the register has closed
* end_dly_b is held high in power-down through end, so track needs no pd input
Xtrack track clk end_dly_b vdd vss sg13g2_nor2_2

* reset bit cells while tracking and in power-down
Xrst_b rst_b track pd vdd vss sg13g2_nor2_2

* hold the plates shorted through calibration once the first conversion has sampled them
* The first register load after a tracking phase sets primed, so the plates carry the
* input's common mode before the short closes, and stay shorted across every later
* calibration conversion. The short then settles over whole periods, so the first
* comparison needs no calibration delay. The register also loads once as clk first
* falls after power-down, before any tracking, which is why tracking is remembered first.
Xseen_b seen_b seen trk vdd vss sg13g2_nor2_1
Xseen seen seen_b pd vdd vss sg13g2_nor2_1
Xprimed_b primed_b ld seen primed vdd vss sg13g2_a21oi_1
Xprimed primed primed_b pd vdd vss sg13g2_nor2_1
Xhold_b hold_b cal primed vdd vss sg13g2_nand2_1
Xhold hold hold_b vdd vss sg13g2_inv_1

* sample outside the hold, open the sampling switch straight from the clock
* trk waits for sh to fall and sh waits for trk to fall, so the two never overlap.
Xtrk trk clk end_dly_b hold sh vdd vss sg13g2_nor4_2

* let the register sample cal_done while tracking, held or powered down
* Sampling during the hold and in power-down clears a stale cal_done before the first
* conversion that the register can flag as ready.
Xsample_b sample_b trk hold pd vdd vss sg13g2_nor3_1
Xsample sample sample_b vdd vss sg13g2_inv_1

* strobe one delay gate after the register closes
* A decision that lands just before a timed-out conversion ends still moves a code
* output while the register closes, so ready waits for that output to settle.
Xsettled settled end_dly vdd vss sg13g2_dlygate4sd1_1
Xstrobe_b strobe_b settled clk_low vdd vss sg13g2_nand2_1
Xstrobe strobe strobe_b vdd vss sg13g2_inv_2

* short the plates while held
Xsh sh hold_b trk pd vdd vss sg13g2_nor3_1

.ends timing
