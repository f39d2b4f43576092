* Sequencer timing with a comparator stand-in

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../netlists/bitcell.spice
.include ../netlists/arm.spice
.include ../netlists/loop.spice
.include ../netlists/timing.spice
.include ../netlists/register.spice
.include ../netlists/sequencer.spice

.param vdd=1.2
.param speed=1
.param period={speed > 0.5 ? 8n : 16n}
.param xin=0.3
.param meta=0
.option method=gear reltol=1e-4

* supplies and controls
Vdd vdd 0 {vdd}
Vspeed speed 0 {speed*vdd}
Vpd pd_src 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
Vcal cal 0 0
Vcal_done cal_done 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 4n 50p 50p {period/2-50p} {period})
Xclk_buf clk clk_src vdd 0 sg13g2_buf_1
Xpd_buf pd pd_src vdd 0 sg13g2_buf_1

Xseq clk speed pd cal cal_done outp outn trk sh clkc
+ bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ code7 code6 code5 code4 code3 code2 code1 code0 strobe ready vdd 0 sequencer

* cdac inputs, one d and one u input on each bit line
Cbp7 bp7 0 20f
Cbp6 bp6 0 20f
Cbp5 bp5 0 20f
Cbp4 bp4 0 20f
Cbp3 bp3 0 20f
Cbp2 bp2 0 20f
Cbp1 bp1 0 20f
Cbn7 bn7 0 20f
Cbn6 bn6 0 20f
Cbn5 bn5 0 20f
Cbn4 bn4 0 20f
Cbn3 bn3 0 20f
Cbn2 bn2 0 20f
Cbn1 bn1 0 20f

* output loads
Ccode7 code7 0 10f
Ccode6 code6 0 10f
Ccode5 code5 0 10f
Ccode4 code4 0 10f
Ccode3 code3 0 10f
Ccode2 code2 0 10f
Ccode1 code1 0 10f
Ccode0 code0 0 10f
Cstrobe strobe 0 10f
Cready ready 0 10f
Ctrk trk 0 10f
Csh sh 0 10f
Cclkc clkc 0 10f

* comparator stand-in, a bench fixture only
* The residue of an ideal MCS DAC is held while clkc is high, the decision appears about
* 150 ps after clkc rises and both outputs reset as soon as clkc falls.
Bres res 0 V={xin} - ( (V(bp7)-V(bn7))*0.5 + (V(bp6)-V(bn6))*0.25 + (V(bp5)-V(bn5))*0.125
+ + (V(bp4)-V(bn4))*0.0625 + (V(bp3)-V(bn3))*0.03125 + (V(bp2)-V(bn2))*0.015625
+ + (V(bp1)-V(bn1))*0.0078125 ) / {vdd}
Strack res res_held 0 clkc track_switch
Cheld res_held 0 100f
.model track_switch sw vt={-vdd/2} vh=0.01 ron=100 roff=1e12
Bclk_sense clk_s 0 V=V(clkc)
Rclk_f clk_s clk_f 1k
Cclk_f clk_f 0 210f
Bdec_p outp_i 0 V={vdd*(1-meta)} * u(V(clk_f)-{vdd/2}) * u(V(clkc)-{vdd/2}) * u(V(res_held))
Bdec_n outn_i 0 V={vdd*(1-meta)} * u(V(clk_f)-{vdd/2}) * u(V(clkc)-{vdd/2}) * u(-V(res_held))
Rout_p outp_i outp 1k
Cout_p outp 0 15f
Rout_n outn_i outn 1k
Cout_n outn 0 15f

* decisions stored
Bst7 st7 0 V=V(bp7)+V(bn7)
Bst6 st6 0 V=V(bp6)+V(bn6)
Bst5 st5 0 V=V(bp5)+V(bn5)
Bst4 st4 0 V=V(bp4)+V(bn4)
Bst3 st3 0 V=V(bp3)+V(bn3)
Bst2 st2 0 V=V(bp2)+V(bn2)
Bst1 st1 0 V=V(bp1)+V(bn1)
Bst0 st0 0 V=V(bp0)+V(bn0)
Bcode code 0 V=(128*V(code7)+64*V(code6)+32*V(code5)+16*V(code4)+8*V(code3)+4*V(code2)+2*V(code1)+V(code0))/{vdd}

.control
set num_threads=1
save clk clkc trk strobe st7 st6 st5 st4 st3 st2 st1 st0 code xseq.fin

echo "sequencer_timing: conversion of a fixed input, speed = {speed}"
tran 10p 24n
meas tran t_clk when v(clk)=0.6 rise=1 td=3n
meas tran t7 when v(st7)=0.6 rise=1 td=3.5n
meas tran t6 when v(st6)=0.6 rise=1 td=3.5n
meas tran t5 when v(st5)=0.6 rise=1 td=3.5n
meas tran t4 when v(st4)=0.6 rise=1 td=3.5n
meas tran t3 when v(st3)=0.6 rise=1 td=3.5n
meas tran t2 when v(st2)=0.6 rise=1 td=3.5n
meas tran t1 when v(st1)=0.6 rise=1 td=3.5n
meas tran t0 when v(st0)=0.6 rise=1 td=3.5n
meas tran t_strobe when v(strobe)=0.6 rise=1 td=3.5n
meas tran t_trk_up when v(trk)=0.6 rise=1 td=3.5n
meas tran t_trk_down when v(trk)=0.6 fall=2 td=3.5n
meas tran code_out find v(code) at=11.9n
meas tran c7 when v(clkc)=0.6 rise=2 td=3.5n
meas tran c1 when v(clkc)=0.6 rise=8 td=3.5n

* derive the figures
let msb_ns = (t7 - t_clk)*1e9
let eighth_ns = (t0 - t_clk)*1e9
let strobe_ns = (t_strobe - t_clk)*1e9
let track_ns = (t_trk_down - t_trk_up)*1e9
let steps = vector(7)
let steps[0] = t6 - t7
let steps[1] = t5 - t6
let steps[2] = t4 - t5
let steps[3] = t3 - t4
let steps[4] = t2 - t3
let steps[5] = t1 - t2
let steps[6] = t0 - t1
let later_bit_max_ps = vecmax(steps)*1e12
let settle_msb_ps = (c7 - t7)*1e12
let settle_last_ps = (c1 - t1)*1e12
print msb_ns eighth_ns strobe_ns track_ns later_bit_max_ps settle_msb_ps settle_last_ps code_out

echo "sequencer_timing: comparator held metastable"
alterparam meta=1
reset
tran 10p 24n
meas tran t_clk_meta when v(clk)=0.6 rise=1 td=3n
meas tran t_timeout when v(xseq.fin)=0.6 rise=1 td=3.5n
let timeout_ns = (t_timeout - t_clk_meta)*1e9
print timeout_ns
.endc
.end
