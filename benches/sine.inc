* Sine bench body

.include ../netlists/dogwood.spice
.include sg13g2_stdcell.spice

.param vdd=1.2
.param period=8n
.param release={2.75*period}
* Start the channel already trimmed: wake-up and the search are the convert bench's, at
* every corner, and would cost a quarter of each sine run. cal_done rises three periods
* after release, ready first rises in the second conversion after it, and the 128
* conversions of the record end by period 137.
.param done={release + 3*period}
.param stop={140*period}
.param frequency={bin/(128*period)}

* Comparator and sampling noise, an estimate: the comparator's .noise figure at its worst
* corner (0.34 mV rms, ff_hot) with kT/C (0.07 mV), 0.35 mV rms differential, drawn with a
* fixed seed into sine_noise.inc because trrandom's steps stall the solver at clock edges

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
xspeed speed_pin vdd_bench vdd_bench 0 sg13g2_buf_1

* Trim code held at 32, the code the search finds at tt (31 at ff_hot); one step moves the
* offset by well under an LSB, and a constant offset enters neither SNDR nor range
xtrim5 trim5 vdd_bench vdd_bench 0 sg13g2_buf_1
xtrim4 trim4 0 vdd_bench 0 sg13g2_buf_1
xtrim3 trim3 0 vdd_bench 0 sg13g2_buf_1
xtrim2 trim2 0 vdd_bench 0 sg13g2_buf_1
xtrim1 trim1 0 vdd_bench 0 sg13g2_buf_1
xtrim0 trim0 0 vdd_bench 0 sg13g2_buf_1
xshort cal_short 0 vdd_bench 0 sg13g2_buf_1
vdone done_source 0 pwl(0 0 {done} 0 {done + 50p} {vdd})
xdone cal_done done_source vdd_bench 0 sg13g2_buf_1

* Full-scale sine with seeded noise, running from the start
vsinp sinp_clean 0 sin(0.6 0.4 {frequency})
vsinn sinn_clean 0 sin(0.6 -0.4 {frequency})
.include sine_noise.inc
rinp sinp vinp 50
rinn sinn vinn 50

* Channel without its search, every output and strobe loaded with 10 fF
xdut vdd 0 vinp vinn vref vmid clk speed_pin pd code7 code6 code5 code4 code3 code2 code1 code0 ready strobe
+ trim5 trim4 trim3 trim2 trim1 trim0 cal_short cal_done channel
cready ready 0 10f
cstrobe strobe 0 10f
c7 code7 0 10f
c6 code6 0 10f
c5 code5 0 10f
c4 code4 0 10f
c3 code3 0 10f
c2 code2 0 10f
c1 code1 0 10f
c0 code0 0 10f

* Power from supply and references, averaged in .control over the 128 periods of the record
bpower power 0 v=-(v(vdd)*i(vvdd) + v(vref_source)*i(vvref) + v(vmid_source)*i(vvmid))

.option method=gear
.save v(clk) v(ready) v(cal_done) v(sinp) v(sinn) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xsequence.xp0) v(xdut.xsequence.xn0) v(xdut.xsequence.timeout) v(power)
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
let xp0 = v(xdut.xsequence.xp0)
let xn0 = v(xdut.xsequence.xn0)
let timeout = v(xdut.xsequence.timeout)
wrdata sine.txt clk ready cal_done sinp sinn code7 code6 code5 code4 code3 code2 code1 code0 xp0 xn0 timeout
meas tran power_w avg v(power) from=64n to=1088n
let power_mw = power_w*1000
print power_mw
.endc
