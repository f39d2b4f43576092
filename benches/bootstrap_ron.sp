* Bootstrap on-resistance
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../netlists/bootstrap.spice

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Track after a long hold, so the boost capacitor starts full
Vtrk trk_src 0 pwl(0 0 10n 0 10.05n {vdd})
Xbt trk trk_src vdd vss sg13g2_buf_1
Xbp pd vss vdd vss sg13g2_buf_1

* Three switches at 0.2, 0.6 and 1.0 V
* Each top plate sinks 100 uA once tracking has begun, so Ron is the drop across
* the switch divided by 100 uA.
V1 s1 0 0.2
R1 s1 in1 50
Xsw1 in1 top1 trk pd vdd vss bootstrap
Xl1 top1 vss cap_cmim w=36.5u l=36.5u
I1 top1 0 pwl(0 0 11n 0 11.1n 100u)
V2 s2 0 0.6
R2 s2 in2 50
Xsw2 in2 top2 trk pd vdd vss bootstrap
Xl2 top2 vss cap_cmim w=36.5u l=36.5u
I2 top2 0 pwl(0 0 11n 0 11.1n 100u)
V3 s3 0 1.0
R3 s3 in3 50
Xsw3 in3 top3 trk pd vdd vss bootstrap
Xl3 top3 vss cap_cmim w=36.5u l=36.5u
I3 top3 0 pwl(0 0 11n 0 11.1n 100u)

.option method=gear reltol=1e-4
.save v(in1) v(top1) v(in2) v(top2) v(in3) v(top3)
.tran 10p 14n uic

.control
set num_threads=1
run

* Measure on a settled gate, 3.9 ns into tracking
meas tran vin_02 find v(in1) at=13.95n
meas tran vtop_02 find v(top1) at=13.95n
meas tran vin_06 find v(in2) at=13.95n
meas tran vtop_06 find v(top2) at=13.95n
meas tran vin_10 find v(in3) at=13.95n
meas tran vtop_10 find v(top3) at=13.95n
let ron_02 = (vin_02 - vtop_02)/100u
let ron_06 = (vin_06 - vtop_06)/100u
let ron_10 = (vin_10 - vtop_10)/100u
let ron_max = max(ron_02, max(ron_06, ron_10))
echo ron_02_ohm = $&ron_02
echo ron_06_ohm = $&ron_06
echo ron_10_ohm = $&ron_10
echo ron_max_ohm = $&ron_max
.endc
.end
