* DAC MSB and weight-32 settling
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../netlists/bootstrap.spice
.include ../netlists/cdac.spice

* Supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref_src ref_src 0 0.8
Rref ref_src vref 5
Vmid_src mid_src 0 0.4
Rmid mid_src vmid 50

* Logic inputs
* Track from 6 ns to 8 ns, then the MSB moves at 9 ns: down on side P, up on side N.
* Weight 32 follows at 13 ns the other way, the step after an MSB decision of 1.
Vtrk trk_src 0 pwl(0 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0)
Vmsb msb_src 0 pwl(0 0 9n 0 9.05n {vdd})
Vnext next_src 0 pwl(0 0 13n 0 13.05n {vdd})
Xbt trk trk_src vdd vss sg13g2_buf_1
Xbp pd vss vdd vss sg13g2_buf_1
Xbd d6 msb_src vdd vss sg13g2_buf_1
Xbu u6 msb_src vdd vss sg13g2_buf_1
Xbz zero vss vdd vss sg13g2_buf_1
Xbd5 d5 next_src vdd vss sg13g2_buf_1
Xbu5 u5 next_src vdd vss sg13g2_buf_1

* Side P, weight 64 to vss
Vinp sinp 0 0.6
Rinp sinp inp 50
Xswp inp topp trk pd vdd vss bootstrap
Xdacp topp d6 zero zero zero zero zero zero zero u5 zero zero zero zero zero vref vmid vdd vss cdac
Xcmpp topp vss cap_cmim w=2.35u l=2.35u $ comparator input

* Side N, weight 64 to vref
Vinn sinn 0 0.6
Rinn sinn inn 50
Xswn inn topn trk pd vdd vss bootstrap
Xdacn topn zero d5 zero zero zero zero zero u6 zero zero zero zero zero zero vref vmid vdd vss cdac
Xcmpn topn vss cap_cmim w=2.35u l=2.35u

.option method=gear reltol=1e-4
.save v(topp) v(topn) v(d6) v(u6) v(d5)
.tran 5p 12n uic

.control
set num_threads=1
run

* Settle to 0.8 mV, from the driver input edge
meas tran t_edge when v(d6)=0.6 rise=1 td=8.5n
meas tran top_p_end find v(topp) at=12n
meas tran top_n_end find v(topn) at=12n
let err_p = abs(v(topp) - top_p_end)
let err_n = abs(v(topn) - top_n_end)
meas tran t_p when err_p=0.8m cross=last
meas tran t_n when err_n=0.8m cross=last
let settle_p = (t_p - t_edge)*1e12
let settle_n = (t_n - t_edge)*1e12
let settle = max(settle_p, settle_n)
echo msb_settle_p_ps = $&settle_p
echo msb_settle_n_ps = $&settle_n
echo msb_settle_ps = $&settle

* Settle of the difference to 1.6 mV, which is what the comparator sees
let diff = v(topp) - v(topn)
meas tran diff_end find diff at=12n
let err_d = abs(diff - diff_end)
meas tran t_d when err_d=1.6m cross=last
let settle_d = (t_d - t_edge)*1e12
echo msb_settle_diff_ps = $&settle_d

* Run on through the weight-32 step, which opens the vmid pairs of the lower weights
tran 5p 17n uic
meas tran t_edge32 when v(d5)=0.6 rise=1 td=12.5n
let diff32 = v(topp) - v(topn)
meas tran diff32_end find diff32 at=17n
let err32 = abs(diff32 - diff32_end)
meas tran t_d32 when err32=1.6m cross=last
let settle32 = (t_d32 - t_edge32)*1e12
echo w32_settle_diff_ps = $&settle32
.endc
.end
