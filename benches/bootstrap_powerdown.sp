* Front-end nodes in power-down
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../netlists/bootstrap.spice
.include ../netlists/short.spice

* Supplies and references
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}
Vss vss 0 0
Vmid_src mid_src 0 0.4
Rmid mid_src vmid 50

* Track once, then power down at 20 ns
Vpd pd_src 0 pwl(0 0 20n 0 20.05n {vdd})
Vtrk trk_src 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0)
Xbp pd pd_src aux vss sg13g2_buf_1
Xbt trk trk_src aux vss sg13g2_buf_1
Xbs sh vss aux vss sg13g2_buf_1

* Full-scale input on one switch, both plates at 2 pF
Vin sin 0 1.0
Rin sin in 50
Xsw in topp trk pd vdd vss bootstrap
Xsh topp topn sh pd vmid vdd vss short
Xlp topp vss cap_cmim w=36.5u l=36.5u
Xln topn vss cap_cmim w=36.5u l=36.5u

.option method=gear reltol=1e-4
.save v(xsw.vsw) v(xsw.xg) v(xsw.ctop) v(xsw.gate) v(xsh.cbot) v(xsh.ctop) v(xsh.gate) v(topp) v(topn) i(vdd) i(vmid_src)
.tran 50p 400n

.control
set num_threads=1
run

* Report each internal node after 380 ns of power-down
meas tran pd_vsw_v find v(xsw.vsw) at=400n
meas tran pd_xg_v find v(xsw.xg) at=400n
meas tran pd_boost_v find v(xsw.ctop) at=400n
meas tran pd_gate_v find v(xsw.gate) at=400n
meas tran pd_short_cbot_v find v(xsh.cbot) at=400n
meas tran pd_short_gate_v find v(xsh.gate) at=400n
meas tran pd_top_p_v find v(topp) at=400n
meas tran pd_top_n_v find v(topn) at=400n
echo pd_vsw_v = $&pd_vsw_v
echo pd_xg_v = $&pd_xg_v
echo pd_boost_v = $&pd_boost_v
echo pd_gate_v = $&pd_gate_v
echo pd_short_cbot_v = $&pd_short_cbot_v
echo pd_short_gate_v = $&pd_short_gate_v
echo pd_top_p_v = $&pd_top_p_v
echo pd_top_n_v = $&pd_top_n_v

* Leakage of the front end, kit buffers apart
meas tran vdd_current avg i(vdd) from=300n to=400n
meas tran vmid_current avg i(vmid_src) from=300n to=400n
let vdd_ua = -vdd_current*1e6
let vmid_ua = -vmid_current*1e6
echo pd_vdd_ua = $&vdd_ua
echo pd_vmid_ua = $&vmid_ua
.endc
.end
