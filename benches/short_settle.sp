* Top-plate short settling
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../netlists/short.spice
.include ../netlists/cdac.spice

* Supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref_src ref_src 0 0.8
Rref ref_src vref 5
Vmid_src mid_src 0 0.4
Rmid mid_src vmid 50

* Logic inputs
* The short closes at 4 ns, once its boost capacitor has charged.
Vsh sh_src 0 pwl(0 0 4n 0 4.05n {vdd})
Xbs sh sh_src vdd vss sg13g2_buf_1
Xbp pd vss vdd vss sg13g2_buf_1
Xbz zero vss vdd vss sg13g2_buf_1

* Plates with their DAC loads, every bottom plate at vmid
Xdacp topp zero zero zero zero zero zero zero zero zero zero zero zero zero zero vref vmid vdd vss cdac
Xdacn topn zero zero zero zero zero zero zero zero zero zero zero zero zero zero vref vmid vdd vss cdac
Xcmpp topp vss cap_cmim w=2.35u l=2.35u
Xcmpn topn vss cap_cmim w=2.35u l=2.35u
Xdut topp topn sh pd vmid vdd vss short

* Start from a full-scale sample
.ic v(topp)=1.0 v(topn)=0.2

.option method=gear reltol=1e-4
.save v(topp) v(topn) v(sh)
.tran 10p 14n

.control
set num_threads=1
run

* Settle to 0.2 mV, from the sh edge
meas tran t_edge when v(sh)=0.6 rise=1
let diff = abs(v(topp) - v(topn))
meas tran t_settle when diff=0.2m cross=last
meas tran diff_end find diff at=14n
let settle = (t_settle - t_edge)*1e12
echo short_settle_ps = $&settle
.endc
.end
