Standby bench: power-down current

.include ../netlists/dogwood.spice
.include sg13g2_stdcell.spice

.param vdd=1.32
.param period=8n
* The measurement windows in .control assume this period

* Supplies, reference through 5 ohm and midpoint through 50 ohm
vvdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vvref vref_source 0 0.8
rvref vref_source vref 5
vvmid vmid_source 0 0.4
rvmid vmid_source vmid 50

* Clock keeps running while power-down is held
vclk clk_source 0 pulse(0 {vdd} {period/2} 50p 50p {period/2 - 50p} {period})
xclk clk clk_source vdd_bench 0 sg13g2_buf_1
xpd pd vdd_bench vdd_bench 0 sg13g2_buf_1
xspeed speed_pin vdd_bench vdd_bench 0 sg13g2_buf_1

* Full-scale input held at one extreme
vinp sinp 0 1.0
vinn sinn 0 0.2
rinp sinp vinp 50
rinn sinn vinn 50

xdut vdd 0 vinp vinn vref vmid clk speed_pin pd code7 code6 code5 code4 code3 code2 code1 code0 ready cal_done dogwood
cready ready 0 10f
ccal cal_done 0 10f
c7 code7 0 10f
c6 code6 0 10f
c5 code5 0 10f
c4 code4 0 10f
c3 code3 0 10f
c2 code2 0 10f
c1 code1 0 10f
c0 code0 0 10f

* Current drawn from supply, reference and midpoint, each counted by its size
bdrawn drawn 0 v=abs(i(vvdd)) + abs(i(vvref)) + abs(i(vvmid))

.option method=gear
.save v(drawn) i(vvdd) i(vvref) i(vvmid) v(xdut.xchannel.topp) v(xdut.xchannel.topn)
.tran 50p {40*period}

.control
set num_threads=1
run

* Average the current over the last 15 periods, after the circuit has settled
meas tran drawn_a avg v(drawn) from=200n to=320n
meas tran vdd_a avg i(vvdd) from=200n to=320n
meas tran vref_a avg i(vvref) from=200n to=320n
meas tran vmid_a avg i(vvmid) from=200n to=320n
let transistor_ua = drawn_a*1e6
print transistor_ua

* Both top plates must sit at a driven level, not drift
meas tran plate_p_v max v(xdut.xchannel.topp) from=200n to=320n
meas tran plate_n_v max v(xdut.xchannel.topn) from=200n to=320n
.endc

.end
