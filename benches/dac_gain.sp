* DAC gain and top-plate parasitic
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../netlists/bootstrap.spice
.include ../netlists/short.spice
.include ../netlists/cdac.spice
.include ../netlists/comparator.spice

* Front end of one channel
* Each channel has its own references, so the two polarities do not disturb each other.
* pup and pdn move the P bottom plates to vref and to vss, nup and ndn those of N.
.subckt channel sinp sinn topp topn trk pup pdn nup ndn vdd vss
Vref_src ref_src vss 0.8
Rref ref_src vref 5
Vmid_src mid_src vss 0.4
Rmid mid_src vmid 50
Rinp sinp inp 50
Rinn sinn inn 50
Xbp pd vss vdd vss sg13g2_buf_1
Xbs sh vss vdd vss sg13g2_buf_1
Xbz zero vss vdd vss sg13g2_buf_1
Xswp inp topp trk pd vdd vss bootstrap
Xswn inn topn trk pd vdd vss bootstrap
Xsh topp topn sh pd vmid vdd vss short
Xdacp topp pdn pdn pdn pdn pdn pdn pdn pup pup pup pup pup pup pup vref vmid vdd vss cdac
Xdacn topn ndn ndn ndn ndn ndn ndn ndn nup nup nup nup nup nup nup vref vmid vdd vss cdac

* Comparator with its clock low and trim code 32
Xbc clkc vss vdd vss sg13g2_buf_1
Xt5 t5 vdd vdd vss sg13g2_buf_1
Xt4 t4 vss vdd vss sg13g2_buf_1
Xt3 t3 vss vdd vss sg13g2_buf_1
Xt2 t2 vss vdd vss sg13g2_buf_1
Xt1 t1 vss vdd vss sg13g2_buf_1
Xt0 t0 vss vdd vss sg13g2_buf_1
Xcmp topp topn clkc outp outn t5 t4 t3 t2 t1 t0 vdd vss comparator
.ends channel

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Tracking windows
* The first window is long and leaves the plates at one full-scale extreme. The input
* then swaps sides during hold, and the second window is exactly 1.8 ns between the
* 50 % points of trk, as at 125 MS/s.
Vtrk trk_src 0 pwl(0 0 2n 0 2.05n {vdd} 8n {vdd} 8.05n 0 14.2n 0 14.25n {vdd} 16n {vdd} 16.05n 0)
Xbt trk trk_src vdd vss sg13g2_buf_1

* Full-scale inputs, swapped at 10 ns with a 100 ps edge
Vpos pos 0 pwl(0 1.0 10n 1.0 10.1n 0.2)
Vneg neg 0 pwl(0 0.2 10n 0.2 10.1n 1.0)

* Bottom plates move at 20 ns, as the converter moves them
Vmove move_src 0 pwl(0 0 20n 0 20.05n {vdd})
Xbm move move_src vdd vss sg13g2_buf_1
Xbz zero vss vdd vss sg13g2_buf_1

* Channel A samples -0.8 V and then lifts P and lowers N
Xa pos neg topp_a topn_a trk move zero zero move vdd vss channel

* Channel B samples +0.8 V and then lowers P and lifts N
Xb neg pos topp_b topn_b trk zero move move zero vdd vss channel

* Plate capacitance of each block at 0.6 V with its switches open
* Each probe plate steps from 0.6 V to 0.65 V at 22 ns, and the charge it draws gives the
* block's capacitance there.
Vcs cs 0 pwl(0 0.6 22n 0.6 23n 0.65)
Vci ci_src 0 0.6
Rci ci_src ci 50
Xcs ci cs zero zero vdd vss bootstrap
Vch ch 0 pwl(0 0.6 22n 0.6 23n 0.65)
Vchn chn 0 0.6
Vchm chm 0 0.4
Xch ch chn zero zero chm vdd vss short
Vcc cc 0 pwl(0 0.6 22n 0.6 23n 0.65)
Vccn ccn 0 0.6
Xcc cc ccn zero ccp ccq ct5 zero zero zero zero zero vdd vss comparator
Xct5 ct5 vdd vdd vss sg13g2_buf_1
Vcd cd 0 pwl(0 0.6 22n 0.6 23n 0.65)
Vcdm cdm 0 0.4
Vcdr cdr 0 0.8
Xcd cd zero zero zero zero zero zero zero zero zero zero zero zero zero zero cdr cdm vdd vss cdac

.option method=gear reltol=1e-4
.csparam half = {vdd/2}
.save v(topp_a) v(topn_a) v(topp_b) v(topn_b) v(trk) v(xa.vref) v(xb.vref) v(xa.inp) v(xa.inn) v(xb.inp) v(xb.inn)
+ i(vcs) i(vch) i(vcc) i(vcd)
.tran 10p 27n uic

.control
set num_threads=1
run

* Tracking window at the switches
meas tran track_on when v(trk)=half rise=1 td=12n
meas tran track_off when v(trk)=half fall=1 td=12n
let window = (track_off - track_on)*1e12
echo track_window_ps = $&window

* Sample held after the 1.8 ns window
meas tran hold_a find v(topp_a) at=18n
meas tran hold_a_n find v(topn_a) at=18n
meas tran hold_b find v(topp_b) at=18n
meas tran hold_b_n find v(topn_b) at=18n
meas tran input_a find v(xa.inp) at=18n
meas tran input_a_n find v(xa.inn) at=18n
meas tran input_b find v(xb.inp) at=18n
meas tran input_b_n find v(xb.inn) at=18n
let sample_a = hold_a - hold_a_n
let sample_b = hold_b - hold_b_n
let error_a = (sample_a - (input_a - input_a_n))*1000
let error_b = (sample_b - (input_b - input_b_n))*1000
let track_error = max(abs(error_a), abs(error_b))
echo track_error_neg_mv = $&error_a
echo track_error_pos_mv = $&error_b
echo track_error_mv = $&track_error

* Effective tracking time constant
* The plates start 1.6 V from the new input, so 1.8 ns = tau x ln(1.6 V / error).
let tau = 1800/ln(1600/track_error)
echo track_tau_ps = $&tau

* Range from the plate move
* The P plates move by +0.4 V and the N plates by -0.4 V, vref in all, so the top-plate
* difference moves by vref x 127 Cu / (127 Cu + Cp). The range is
* 1.6 V x 128 Cu / (127 Cu + Cp), so its fraction of 1.6 V is (128/127) x move / vref
* and Cp = 127 Cu x (vref / move - 1). Both polarities are taken and averaged.
meas tran end_a find v(topp_a) at=27n
meas tran end_a_n find v(topn_a) at=27n
meas tran end_b find v(topp_b) at=27n
meas tran end_b_n find v(topn_b) at=27n
meas tran ref_a find v(xa.vref) at=27n
meas tran ref_b find v(xb.vref) at=27n
let move_a = abs((end_a - end_a_n) - sample_a)
let move_b = abs((end_b - end_b_n) - sample_b)
let range_a = (128/127)*move_a/ref_a
let range_b = (128/127)*move_b/ref_b
let range = (range_a + range_b)/2
let cp_a = 127*(ref_a/move_a - 1)
let cp_b = 127*(ref_b/move_b - 1)
let cp = (cp_a + cp_b)/2
echo range_fraction_neg = $&range_a
echo range_fraction_pos = $&range_b
echo range_fraction = $&range
echo cp_units = $&cp

* Block capacitances on a plate
meas tran q_switch integ i(vcs) from=21.5n to=24.5n
meas tran q_short integ i(vch) from=21.5n to=24.5n
meas tran q_comparator integ i(vcc) from=21.5n to=24.5n
meas tran q_dac integ i(vcd) from=21.5n to=24.5n
let cp_switch = abs(q_switch)/0.05*1e15
let cp_short = abs(q_short)/0.05*1e15
let cp_comparator = abs(q_comparator)/0.05*1e15
let c_dac = abs(q_dac)/0.05*1e15
echo cp_switch_ff = $&cp_switch
echo cp_short_ff = $&cp_short
echo cp_comparator_ff = $&cp_comparator
echo cdac_top_ff = $&c_dac
.endc
.end
