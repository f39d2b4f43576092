* Conversion timing

.subckt timing clk speed pd cal xp7 xn7 xp0 xn0 idle complete trk sample sample_b sh go stop rst_b ld ld_b strobe strobe_b timeout vdd vss

* allow one conversion per tracking phase
* Every gate that sees clk also sees pd or a net held by pd, so nothing behind it moves in power-down.
Xperm_b perm_b perm track vdd vss sg13g2_nor2_1
Xperm perm perm_b conv pd vdd vss sg13g2_nor3_1

* start at the clock edge, stop when bit 0 is stored or the timeout is granted
* A calibration conversion stops once the MSB is stored, because only that decision is a vote
* and the DAC then leaves the shorted plates early in the period.
Xstart conv_b clk perm conv vdd vss sg13g2_a21oi_2
Xundecided_0 undecided_0 xp0 xn0 vdd vss sg13g2_and2_1
Xundecided_7 undecided_7 xp7 xn7 vdd vss sg13g2_and2_1
Xdone done cal_b undecided_7 undecided_0 vdd vss sg13g2_o21ai_1
Xstate conv conv_b done timeout pd vdd vss sg13g2_nor4_2

* decode calibration
Xcal_b cal_b cal pd vdd vss sg13g2_nor2_1

* request the timeout a fixed fraction of the period after the clock edge
Xclk_low clk_low clk pd vdd vss sg13g2_nor2_2
Xtimer clk speed pd expire vdd vss timer

* arbitrate between the timeout and a decision in flight
* A decision that the loop has seen holds the grant off until its capture is stored and the
* comparator has reset. Two gates after a grant, stop makes the loop hold the comparator
* outputs low and turn the capture footer off, so a decision that regenerates after that
* starts no capture. The filter passes the grant only once the two gates have parted by a
* threshold, so a metastable pair never reaches the state gate.
Xvalid valid idle vdd vss sg13g2_inv_1
Xlock_t lock_t expire lock_v vdd vss sg13g2_nand2_2 $ expire is already low while clk is high
Xlock_v lock_v valid lock_t vdd vss sg13g2_nand2_2 $ also sources the grant through the filter
Xgrant_p grant lock_t lock_v vdd sg13_lv_pmos w=2u l=0.13u $ passes lock_v to grant once lock_t is a threshold below it
Xgrant_n grant lock_t vss vss sg13_lv_nmos w=0.5u l=0.13u
Xgrant_b grant_b grant vdd vss sg13g2_inv_2

* end the conversion on the grant, released by clk so the next conversion starts at once
Xtimeout timeout grant_b clk vdd vss sg13g2_nor2_2
Xstop stop grant_b clk vdd vss sg13g2_nor2_2

* run the loop while converting
Xgo_p2 go_m2 timeout vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ wide stack for a fast start of the first comparison
Xgo_p3 go conv_b go_m2 vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xgo_n2 go timeout vss vss sg13_lv_nmos w=1u l=0.13u
Xgo_n3 go conv_b vss vss sg13_lv_nmos w=1u l=0.13u

* end once the conversion has stopped or the grant is up, and clk is low
* The grant reaches end directly, two gates ahead of the state gate, to give tracking its time.
Xfinish finish conv grant_b vdd vss sg13g2_nand2_2
Xend_b end_b clk_low finish vdd vss sg13g2_nand2_2
Xend end end_b vdd vss sg13g2_inv_2

* load the register for one delay gate, and keep it open in power-down
* Nothing captures once the conversion has ended, so the bit lines are still and a short window
* loads them. The bit cells reset one gate after the window closes. In power-down the register
* follows the reset bit cells, so none of its latches is left to settle either way.
Xlate_1 late_1 end vdd vss sg13g2_dlygate4sd1_1
Xlate_b late_b late_1 vdd vss sg13g2_inv_1
Xload_b load_b end late_b pd vdd vss sg13g2_a21oi_2 $ drive 2 for the two inv_4 loads, as the nand2_2 before it
Xld ld load_b vdd vss sg13g2_inv_4 $ ten pass gates
Xld_b ld_b ld vdd vss sg13g2_inv_4

* enter the tracking phase of the bit cells once the register has closed
* late_b is held high in power-down through end, so track needs no pd input
Xtrack track clk late_b vdd vss sg13g2_nor2_2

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
* trk waits for sh to fall and sh waits for trk to fall, so the two never overlap. Tracking
* starts with the end of conversion, before the register has closed, because only the bit
* cells' reset, which waits for the register, can move its inputs.
Xfree free hold sh vdd vss sg13g2_nor2_1
Xfree_b free_b end free vdd vss sg13g2_nand2_2
Xtrk_p1 trk_m clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ series pair, sized for a fast start of tracking
Xtrk_p2 trk free_b trk_m vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xtrk_n1 trk clk vss vss sg13_lv_nmos w=2u l=0.13u
Xtrk_n2 trk free_b vss vss sg13_lv_nmos w=2u l=0.13u

* let the register sample cal_done while tracking, held or powered down
* Sampling during the hold and in power-down clears a stale cal_done before the first
* conversion that the register can flag as ready.
Xsample_b sample_b trk hold pd vdd vss sg13g2_nor3_1
Xsample sample sample_b vdd vss sg13g2_inv_1

* strobe once every code output has stayed at a rail for a while
* The slow node charges through a weak device only once the register has closed and the
* completion detector has had time to see it, while clk is low and every code output is at a
* rail, and any output that leaves its rail discharges it at once. ready and the search's strobe therefore wait for completion, whatever delay the last
* decision or a forced code had.
Xbegin_1 begin_1 late_b vdd vss sg13g2_dlygate4sd2_1 $ covers the completion detector's own delay and a late decision's charge sharing
Xbegin begin begin_1 vdd vss sg13g2_inv_1
Xwait_b wait_b begin complete clk_low vdd vss sg13g2_nand3_1
Xwait_p waited wait_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ weak against the gate load, sets the time from completion to ready; 0.3 um left ready 54 ps before the next edge at ss_hot
Xwait_n waited wait_b vss vss sg13_lv_nmos w=1u l=0.13u $ strong, clears at once
Xwait_c vss waited vss vss sg13_lv_nmos w=0.5u l=0.5u $ gate load of the slow node
Xstrobe_b strobe_b waited clk_low vdd vss sg13g2_nand2_2 $ clk_low again, so ready falls three gates after the clock edge
Xstrobe strobe strobe_b vdd vss sg13g2_inv_2

* short the plates while held
Xsh sh hold_b trk pd vdd vss sg13g2_nor3_1

.ends timing
