* Sampling front-end stress
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../netlists/bootstrap.spice
.include ../netlists/short.spice
.include ../netlists/cdac.spice

* Supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref_src ref_src 0 0.8
Rref ref_src vref 5
Vmid_src mid_src 0 0.4
Rmid mid_src vmid 50

* Full-scale input at 63/128 of 125 MHz
* The 90 degree phase puts the first samples near alternate full-scale peaks.
Vinp sinp 0 sin(0.6 0.4 61.5234375meg 0 0 90)
Vinn sinn 0 sin(0.6 -0.4 61.5234375meg 0 0 90)
Rinp sinp inp 50
Rinn sinn inn 50

* Track 2.1 ns in every 8 ns period
Vtrk trk_src 0 pulse(0 {vdd} 5.9n 50p 50p 2.05n 8n)
Xbt trk trk_src vdd vss sg13g2_buf_1

* Short after the sampling edge in periods 3 to 6
Vsh sh_src 0 pwl(0 0 24.2n 0 24.25n {vdd} 26.2n {vdd} 26.25n 0
+ 32.2n 0 32.25n {vdd} 34.2n {vdd} 34.25n 0
+ 40.2n 0 40.25n {vdd} 42.2n {vdd} 42.25n 0
+ 48.2n 0 48.25n {vdd} 50.2n {vdd} 50.25n 0)
Xbs sh sh_src vdd vss sg13g2_buf_1
Xbp pd vss vdd vss sg13g2_buf_1
Xbz zero vss vdd vss sg13g2_buf_1

* Both sides with their DAC loads
Xswp inp topp trk pd vdd vss bootstrap
Xswn inn topn trk pd vdd vss bootstrap
Xdacp topp zero zero zero zero zero zero zero zero zero zero zero zero zero zero vref vmid vdd vss cdac
Xdacn topn zero zero zero zero zero zero zero zero zero zero zero zero zero zero vref vmid vdd vss cdac
Xcmpp topp vss cap_cmim w=2.35u l=2.35u $ comparator input
Xcmpn topn vss cap_cmim w=2.35u l=2.35u
Xsh topp topn sh pd vmid vdd vss short

.option method=gear reltol=1e-4
.save v(inn) v(inp) v(pd) v(sh) v(topn) v(topp) v(trk) v(vdd) v(vmid) v(xsh.cbot) v(xsh.ctop) 
+ v(xsh.gate) v(xsh.gn) v(xsh.shb) v(xsh.xg) v(xswn.cbot) v(xswn.ctop) v(xswn.gate) v(xswn.gn) 
+ v(xswn.pn) v(xswn.trkb) v(xswn.vsw) v(xswn.xg) v(xswp.cbot) v(xswp.ctop) v(xswp.gate) v(xswp.gn) 
+ v(xswp.pn) v(xswp.trkb) v(xswp.vsw) v(xswp.xg)
.tran 10p 64n

.control
set num_threads=1
run

* Find the largest voltage across any device pair
* The gate-bulk pair of the sampling switch and its input device is kept apart:
* their gate is boosted only while their channel is inverted, so the oxide sees
* the gate-source or gate-drain voltage instead.
let peak = 0
let peak = max(peak, vecmax(abs(v(trk) - 0)))
let peak = max(peak, vecmax(abs(v(trk) - v(xswp.trkb))))
let peak = max(peak, vecmax(abs(0 - v(xswp.trkb))))
let peak = max(peak, vecmax(abs(v(trk) - v(vdd))))
let peak = max(peak, vecmax(abs(v(vdd) - v(xswp.trkb))))
let peak = max(peak, vecmax(abs(v(inp) - v(xswp.gate))))
let peak = max(peak, vecmax(abs(v(topp) - v(xswp.gate))))
let peak = max(peak, vecmax(abs(v(inp) - v(topp))))
let peak = max(peak, vecmax(abs(v(pd) - v(vdd))))
let peak = max(peak, vecmax(abs(v(pd) - v(xswp.vsw))))
let peak = max(peak, vecmax(abs(v(vdd) - v(xswp.vsw))))
let peak = max(peak, vecmax(abs(v(xswp.ctop) - v(xswp.gate))))
let peak = max(peak, vecmax(abs(v(xswp.gate) - v(xswp.vsw))))
let peak = max(peak, vecmax(abs(v(xswp.ctop) - v(xswp.vsw))))
let peak = max(peak, vecmax(abs(v(xswp.cbot) - v(xswp.trkb))))
let peak = max(peak, vecmax(abs(0 - v(xswp.cbot))))
let peak = max(peak, vecmax(abs(v(xswp.cbot) - v(xswp.gate))))
let peak = max(peak, vecmax(abs(v(inp) - v(xswp.cbot))))
let peak = max(peak, vecmax(abs(v(xswp.gate) - v(xswp.xg))))
let peak = max(peak, vecmax(abs(v(xswp.ctop) - v(xswp.xg))))
let peak = max(peak, vecmax(abs(v(trk) - v(xswp.cbot))))
let peak = max(peak, vecmax(abs(v(trk) - v(xswp.xg))))
let peak = max(peak, vecmax(abs(v(xswp.cbot) - v(xswp.trkb))))
let peak = max(peak, vecmax(abs(v(vdd) - v(xswp.gn))))
let peak = max(peak, vecmax(abs(v(vdd) - v(xswp.gate))))
let peak = max(peak, vecmax(abs(v(xswp.gate) - v(xswp.gn))))
let peak = max(peak, vecmax(abs(v(vdd) - 0)))
let peak = max(peak, vecmax(abs(v(xswp.gn) - v(xswp.trkb))))
let peak = max(peak, vecmax(abs(0 - v(xswp.gn))))
let peak = max(peak, vecmax(abs(v(vdd) - v(xswp.pn))))
let peak = max(peak, vecmax(abs(v(vdd) - v(xswp.ctop))))
let peak = max(peak, vecmax(abs(v(xswp.ctop) - v(xswp.pn))))
let peak = max(peak, vecmax(abs(v(pd) - 0)))
let peak = max(peak, vecmax(abs(v(pd) - v(xswp.pn))))
let peak = max(peak, vecmax(abs(0 - v(xswp.pn))))
let peak = max(peak, vecmax(abs(v(xswp.cbot) - v(xswp.ctop))))
let peak = max(peak, vecmax(abs(v(pd) - v(xswp.xg))))
let peak = max(peak, vecmax(abs(0 - v(xswp.xg))))
let peak = max(peak, vecmax(abs(0 - v(xswp.vsw))))
let peak = max(peak, vecmax(abs(v(trk) - v(xswn.trkb))))
let peak = max(peak, vecmax(abs(0 - v(xswn.trkb))))
let peak = max(peak, vecmax(abs(v(vdd) - v(xswn.trkb))))
let peak = max(peak, vecmax(abs(v(inn) - v(xswn.gate))))
let peak = max(peak, vecmax(abs(v(topn) - v(xswn.gate))))
let peak = max(peak, vecmax(abs(v(inn) - v(topn))))
let peak = max(peak, vecmax(abs(v(pd) - v(xswn.vsw))))
let peak = max(peak, vecmax(abs(v(vdd) - v(xswn.vsw))))
let peak = max(peak, vecmax(abs(v(xswn.ctop) - v(xswn.gate))))
let peak = max(peak, vecmax(abs(v(xswn.gate) - v(xswn.vsw))))
let peak = max(peak, vecmax(abs(v(xswn.ctop) - v(xswn.vsw))))
let peak = max(peak, vecmax(abs(v(xswn.cbot) - v(xswn.trkb))))
let peak = max(peak, vecmax(abs(0 - v(xswn.cbot))))
let peak = max(peak, vecmax(abs(v(xswn.cbot) - v(xswn.gate))))
let peak = max(peak, vecmax(abs(v(inn) - v(xswn.cbot))))
let peak = max(peak, vecmax(abs(v(xswn.gate) - v(xswn.xg))))
let peak = max(peak, vecmax(abs(v(xswn.ctop) - v(xswn.xg))))
let peak = max(peak, vecmax(abs(v(trk) - v(xswn.cbot))))
let peak = max(peak, vecmax(abs(v(trk) - v(xswn.xg))))
let peak = max(peak, vecmax(abs(v(xswn.cbot) - v(xswn.trkb))))
let peak = max(peak, vecmax(abs(v(vdd) - v(xswn.gn))))
let peak = max(peak, vecmax(abs(v(vdd) - v(xswn.gate))))
let peak = max(peak, vecmax(abs(v(xswn.gate) - v(xswn.gn))))
let peak = max(peak, vecmax(abs(v(xswn.gn) - v(xswn.trkb))))
let peak = max(peak, vecmax(abs(0 - v(xswn.gn))))
let peak = max(peak, vecmax(abs(v(vdd) - v(xswn.pn))))
let peak = max(peak, vecmax(abs(v(vdd) - v(xswn.ctop))))
let peak = max(peak, vecmax(abs(v(xswn.ctop) - v(xswn.pn))))
let peak = max(peak, vecmax(abs(v(pd) - v(xswn.pn))))
let peak = max(peak, vecmax(abs(0 - v(xswn.pn))))
let peak = max(peak, vecmax(abs(v(xswn.cbot) - v(xswn.ctop))))
let peak = max(peak, vecmax(abs(v(pd) - v(xswn.xg))))
let peak = max(peak, vecmax(abs(0 - v(xswn.xg))))
let peak = max(peak, vecmax(abs(0 - v(xswn.vsw))))
let peak = max(peak, vecmax(abs(v(sh) - 0)))
let peak = max(peak, vecmax(abs(v(sh) - v(xsh.shb))))
let peak = max(peak, vecmax(abs(0 - v(xsh.shb))))
let peak = max(peak, vecmax(abs(v(sh) - v(vdd))))
let peak = max(peak, vecmax(abs(v(vdd) - v(xsh.shb))))
let peak = max(peak, vecmax(abs(v(xsh.ctop) - v(xsh.gate))))
let peak = max(peak, vecmax(abs(v(vdd) - v(xsh.gate))))
let peak = max(peak, vecmax(abs(v(vdd) - v(xsh.ctop))))
let peak = max(peak, vecmax(abs(v(xsh.cbot) - v(xsh.shb))))
let peak = max(peak, vecmax(abs(0 - v(xsh.cbot))))
let peak = max(peak, vecmax(abs(v(sh) - v(vmid))))
let peak = max(peak, vecmax(abs(v(sh) - v(xsh.cbot))))
let peak = max(peak, vecmax(abs(v(vmid) - v(xsh.cbot))))
let peak = max(peak, vecmax(abs(v(xsh.gate) - v(xsh.xg))))
let peak = max(peak, vecmax(abs(v(xsh.ctop) - v(xsh.xg))))
let peak = max(peak, vecmax(abs(v(sh) - v(xsh.xg))))
let peak = max(peak, vecmax(abs(v(xsh.cbot) - v(xsh.xg))))
let peak = max(peak, vecmax(abs(v(vdd) - v(xsh.gn))))
let peak = max(peak, vecmax(abs(v(xsh.gate) - v(xsh.gn))))
let peak = max(peak, vecmax(abs(v(xsh.gn) - v(xsh.shb))))
let peak = max(peak, vecmax(abs(0 - v(xsh.gn))))
let peak = max(peak, vecmax(abs(v(topn) - v(xsh.gate))))
let peak = max(peak, vecmax(abs(v(topp) - v(xsh.gate))))
let peak = max(peak, vecmax(abs(v(topn) - v(topp))))
let peak = max(peak, vecmax(abs(0 - v(xsh.gate))))
let peak = max(peak, vecmax(abs(v(pd) - v(topp))))
let peak = max(peak, vecmax(abs(v(topp) - 0)))
let peak = max(peak, vecmax(abs(v(pd) - v(topn))))
let peak = max(peak, vecmax(abs(v(topn) - 0)))
let peak = max(peak, vecmax(abs(v(xsh.cbot) - v(xsh.ctop))))
let peak_gb = 0
let peak_gb = max(peak_gb, vecmax(abs(v(xswp.gate) - 0)))
let peak_gb = max(peak_gb, vecmax(abs(v(xswp.gate) - 0)))
let peak_gb = max(peak_gb, vecmax(abs(v(xswn.gate) - 0)))
let peak_gb = max(peak_gb, vecmax(abs(v(xswn.gate) - 0)))
echo peak_v = $&peak
echo peak_gate_bulk_v = $&peak_gb
.endc
.end
