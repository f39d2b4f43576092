Convert bench: wake-up, calibration and a DC staircase

.include ../netlists/dogwood.spice
.include sg13g2_stdcell.spice

.param vdd=1.2
.param speed=1
.param period={16n - 8n*speed}
.param release={2.75*period}
.param first={46.5*period}
* run four periods past the staircase, because calibration takes about six periods more at the ss corners
.param stop={77*period}

* Supplies, reference through 5 ohm and midpoint through 50 ohm
vvdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vvref vref_source 0 0.8
rvref vref_source vref 5
vvmid vmid_source 0 0.4
rvmid vmid_source vmid 50

* Clock and power-down, 50 ps edges through kit buffers
vclk clk_source 0 pulse(0 {vdd} {period/2} 50p 50p {period/2 - 50p} {period})
xclk clk clk_source vdd_bench 0 sg13g2_buf_1
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)
xpd pd pd_source vdd_bench 0 sg13g2_buf_1
vspeed speed_source 0 {vdd*speed}
xspeed speed_pin speed_source vdd_bench 0 sg13g2_buf_1

* Staircase levels at code centres, the first held through wake-up, then one a period
* The tenth and eleventh levels, the centres of codes 40 and 216, put a residue of about 8 LSB
* before the bit-5 decision on the side that an unsettled weight-32 step turns.
* The last eight alternate the centre of code 32 with the centre of code 224 and levels
* 0.05 and 0.1 LSB beside it, which at ss_cold and 125 MS/s put a late decision close to
* the timeout's grant.
vinp sinp 0 pwl(0 0.8984375
+ {first + 1n} 0.8984375 {first + 1.2n} 0.3015625
+ {first + period + 1n} 0.3015625 {first + period + 1.2n} 0.8234375
+ {first + 2*period + 1n} 0.8234375 {first + 2*period + 1.2n} 0.4484375
+ {first + 3*period + 1n} 0.4484375 {first + 3*period + 1.2n} 0.6765625
+ {first + 4*period + 1n} 0.6765625 {first + 4*period + 1.2n} 0.6015625
+ {first + 5*period + 1n} 0.6015625 {first + 5*period + 1.2n} 0.5265625
+ {first + 6*period + 1n} 0.5265625 {first + 6*period + 1.2n} 0.7484375
+ {first + 7*period + 1n} 0.7484375 {first + 7*period + 1.2n} 0.3734375
+ {first + 8*period + 1n} 0.3734375 {first + 8*period + 1.2n} 0.3265625
+ {first + 9*period + 1n} 0.3265625 {first + 9*period + 1.2n} 0.8765625
+ {first + 10*period + 1n} 0.8765625 {first + 10*period + 1.2n} 0.3015625
+ {first + 11*period + 1n} 0.3015625 {first + 11*period + 1.2n} 0.9015625
+ {first + 12*period + 1n} 0.9015625 {first + 12*period + 1.2n} 0.3015625
+ {first + 13*period + 1n} 0.3015625 {first + 13*period + 1.2n} 0.90140625
+ {first + 14*period + 1n} 0.90140625 {first + 14*period + 1.2n} 0.3015625
+ {first + 15*period + 1n} 0.3015625 {first + 15*period + 1.2n} 0.90171875
+ {first + 16*period + 1n} 0.90171875 {first + 16*period + 1.2n} 0.3015625
+ {first + 17*period + 1n} 0.3015625 {first + 17*period + 1.2n} 0.90125)
vinn sinn 0 pwl(0 0.3015625
+ {first + 1n} 0.3015625 {first + 1.2n} 0.8984375
+ {first + period + 1n} 0.8984375 {first + period + 1.2n} 0.3765625
+ {first + 2*period + 1n} 0.3765625 {first + 2*period + 1.2n} 0.7515625
+ {first + 3*period + 1n} 0.7515625 {first + 3*period + 1.2n} 0.5234375
+ {first + 4*period + 1n} 0.5234375 {first + 4*period + 1.2n} 0.5984375
+ {first + 5*period + 1n} 0.5984375 {first + 5*period + 1.2n} 0.6734375
+ {first + 6*period + 1n} 0.6734375 {first + 6*period + 1.2n} 0.4515625
+ {first + 7*period + 1n} 0.4515625 {first + 7*period + 1.2n} 0.8265625
+ {first + 8*period + 1n} 0.8265625 {first + 8*period + 1.2n} 0.8734375
+ {first + 9*period + 1n} 0.8734375 {first + 9*period + 1.2n} 0.3234375
+ {first + 10*period + 1n} 0.3234375 {first + 10*period + 1.2n} 0.8984375
+ {first + 11*period + 1n} 0.8984375 {first + 11*period + 1.2n} 0.2984375
+ {first + 12*period + 1n} 0.2984375 {first + 12*period + 1.2n} 0.8984375
+ {first + 13*period + 1n} 0.8984375 {first + 13*period + 1.2n} 0.29859375
+ {first + 14*period + 1n} 0.29859375 {first + 14*period + 1.2n} 0.8984375
+ {first + 15*period + 1n} 0.8984375 {first + 15*period + 1.2n} 0.29828125
+ {first + 16*period + 1n} 0.29828125 {first + 16*period + 1.2n} 0.8984375
+ {first + 17*period + 1n} 0.8984375 {first + 17*period + 1.2n} 0.29875)
rinp sinp vinp 50
rinn sinn vinn 50

* Converter, every output loaded with 10 fF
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

* shunt every node by 10 Gohm, because the operating point does not converge at ss_cold without it
.option method=gear rshunt=1e10
* save the grant, the register load window and the bit lines too, because a bit line that
* rises after the grant shows a decision that came after it, and one that moves inside the
* window reaches the register
.save v(pd) v(clk) v(ready) v(cal_done) v(sinp) v(sinn) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xchannel.xsequence.xp0) v(xdut.xchannel.xsequence.xn0) v(xdut.xchannel.xsequence.timeout)
+ v(xdut.xchannel.xsequence.xtiming.grant) v(xdut.xchannel.xsequence.ld) v(xdut.xchannel.bp0) v(xdut.xchannel.bn0) v(xdut.xchannel.bp1) v(xdut.xchannel.bn1) v(xdut.xchannel.bp2) v(xdut.xchannel.bn2) v(xdut.xchannel.bp3) v(xdut.xchannel.bn3) v(xdut.xchannel.bp4) v(xdut.xchannel.bn4) v(xdut.xchannel.bp5) v(xdut.xchannel.bn5) v(xdut.xchannel.bp6) v(xdut.xchannel.bn6) v(xdut.xchannel.bp7) v(xdut.xchannel.bn7)

.tran 50p {stop}

.control
set num_threads=1

* fall back on a short transient from rest for the operating point
* Newton, gmin and source stepping fail at ss_cold on the latches that power-down leaves
* free, and the default fallback steps 100 ns at a time. Where the operating point
* converges, this setting is never used.
optran 1 1 1 10p 10n 0
set wr_singlescale
set wr_vecnames
run
let xp0 = v(xdut.xchannel.xsequence.xp0)
let xn0 = v(xdut.xchannel.xsequence.xn0)
let timeout = v(xdut.xchannel.xsequence.timeout)
let grant = v(xdut.xchannel.xsequence.xtiming.grant)
let ld = v(xdut.xchannel.xsequence.ld)
let bp0 = v(xdut.xchannel.bp0)
let bn0 = v(xdut.xchannel.bn0)
let bp1 = v(xdut.xchannel.bp1)
let bn1 = v(xdut.xchannel.bn1)
let bp2 = v(xdut.xchannel.bp2)
let bn2 = v(xdut.xchannel.bn2)
let bp3 = v(xdut.xchannel.bp3)
let bn3 = v(xdut.xchannel.bn3)
let bp4 = v(xdut.xchannel.bp4)
let bn4 = v(xdut.xchannel.bn4)
let bp5 = v(xdut.xchannel.bp5)
let bn5 = v(xdut.xchannel.bn5)
let bp6 = v(xdut.xchannel.bp6)
let bn6 = v(xdut.xchannel.bn6)
let bp7 = v(xdut.xchannel.bp7)
let bn7 = v(xdut.xchannel.bn7)
wrdata convert.txt pd clk ready cal_done sinp sinn code7 code6 code5 code4 code3 code2 code1 code0 xp0 xn0 timeout grant ld bp0 bn0 bp1 bn1 bp2 bn2 bp3 bn3 bp4 bn4 bp5 bn5 bp6 bn6 bp7 bn7
.endc

.end
