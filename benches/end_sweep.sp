* End of conversion with a decision swept across the timeout

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../netlists/comparator.spice
.include ../netlists/bitcell.spice
.include ../netlists/arm.spice
.include ../netlists/loop.spice
.include ../netlists/timer.spice
.include ../netlists/timing.spice
.include ../netlists/register.spice
.include ../netlists/sequencer.spice

.param vdd=1.2
.param period=8e-9
.param first=4e-9
.param warm=10
.param steps=21
.param step=10e-12
.param center=5.6e-9
.param hold_from=3e-9
* shunt every node by 1 Tohm, because the operating point does not converge at ss_cold without it
.option method=gear rshunt=1e12

* supplies and controls
Vdd vdd 0 {vdd}
Vspeed speed 0 {vdd}
Vpd pd_src 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
Vclk clk_src 0 PULSE(0 {vdd} {first} 50p 50p {period/2-50p} {period})
Xclk_buf clk clk_src vdd 0 sg13g2_buf_4
Xpd_buf pd pd_src vdd 0 sg13g2_buf_1
Xcal_buf cal 0 vdd 0 sg13g2_buf_1
Xdone_buf cal_done vdd vdd 0 sg13g2_buf_1

Xseq clk speed pd cal cal_done outp outn trk sh clkc
+ bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ code7 code6 code5 code4 code3 code2 code1 code0 strobe ready vdd 0 sequencer

* comparator at trim code 32
Xcmp inp inn clkc outp outn t5 t4 t3 t2 t1 t0 vdd 0 comparator
Xt5 t5 vdd vdd 0 sg13g2_buf_1
Xt4 t4 0 vdd 0 sg13g2_buf_1
Xt3 t3 0 vdd 0 sg13g2_buf_1
Xt2 t2 0 vdd 0 sg13g2_buf_1
Xt1 t1 0 vdd 0 sg13g2_buf_1
Xt0 t0 0 vdd 0 sg13g2_buf_1

* cdac gate loads on the bit lines, wiring is in the sequencer
Cbp7 bp7 0 51f
Cbn7 bn7 0 51f
Cbp6 bp6 0 27f
Cbn6 bn6 0 27f
Cbp5 bp5 0 14f
Cbn5 bn5 0 14f
Cbp4 bp4 0 7f
Cbn4 bn4 0 7f
Cbp3 bp3 0 4f
Cbn3 bn3 0 4f
Cbp2 bp2 0 3f
Cbn2 bn2 0 3f
Cbp1 bp1 0 3f
Cbn1 bn1 0 3f

* output loads, trk and sh carry their switch gates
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
Ctrk trk 0 8f
Csh sh 0 5f

* residue fixture, a bench stimulus only
* An ideal MCS DAC forms the residue from the bit lines, limited to 20 mV with its sign kept, and
* reaches the comparator through the DAC's source impedance. The input changes sign 1 ns before
* every sampling edge, so every code output moves in every conversion.
Vxin xin 0 PWL(0 0.39453 {first-0.99e-9} 0.39453 {first+period-1e-9} 0.39453 {first+period-0.99e-9} -0.39453
+ {first+2*period-1e-9} -0.39453 {first+2*period-0.99e-9} 0.39453) r={first-0.99e-9}
Bres res 0 V=0.8*(V(xin) - ( (V(bp7)-V(bn7))*0.5 + (V(bp6)-V(bn6))*0.25 + (V(bp5)-V(bn5))*0.125
+ + (V(bp4)-V(bn4))*0.0625 + (V(bp3)-V(bn3))*0.03125 + (V(bp2)-V(bn2))*0.015625
+ + (V(bp1)-V(bn1))*0.0078125 ) / {vdd})
Bsrc_p src_p 0 V=0.6 + 0.01*tanh(V(res)/1m)
Bsrc_n src_n 0 V=0.6 - 0.01*tanh(V(res)/1m)
Rsrc_p src_p inp 100
Rsrc_n src_n inn 100
Cplate_p inp 0 1p
Cplate_n inn 0 1p

* late decision, a bench stimulus only
* The comparator outputs are clamped low from hold_from after each sampling edge and released at
* center plus a step that grows by one step a conversion, so the decision that the comparator has
* already made reaches the loop at a swept time around the timeout. The warm-up conversions, ten
* so that the timer has woken, and the pilot run keep the clamp on. The control ramps over 20 ps,
* so the solver places the release exactly, and the clamp is a conductance of 50 ohm scaled by
* it. The conversion count steps lead before each clock edge, away from the clock's breakpoints.
.param ramp=20e-12
.param lead=1.5e-9
Bclamp clamp 0 V=max(0, min(1, (time - {first} + {lead} - floor((time - {first} + {lead})/{period})*{period} - {lead} - {hold_from})/{ramp}))
+ * max(0, min(1, ({center} + (floor((time - {first} + {lead})/{period}) - {warm} - ({steps} - 1)/2)*{step}
+ - (time - {first} + {lead} - floor((time - {first} + {lead})/{period})*{period} - {lead}))/{ramp}))
Bclamp_p outp 0 I=V(outp)*V(clamp)/50
Bclamp_n outn 0 I=V(outn)*V(clamp)/50

.csparam half={vdd/2}
.csparam pilot_edge={first + warm*period}
.csparam pilot_stop={first + (warm + 1)*period}
.csparam sweep_stop={first + (warm + steps)*period + 1e-9}

.control
set num_threads=1

* fall back on a short transient from rest for the operating point
* Newton, gmin and source stepping fail at ss_cold on the latches that power-down leaves
* free, and the default fallback steps 100 ns at a time. Where the operating point
* converges, this setting is never used.
optran 1 1 1 10p 10n 0
set wr_singlescale
set wr_vecnames
save clk ready clamp xseq.xtiming.grant code7 code6 code5 code4 code3 code2 code1 code0

* find the timeout with the decision held off
echo "end_sweep: pilot conversion with the comparator held"
alterparam center=1
reset
tran 20p $&pilot_stop
meas tran pilot_grant when v(xseq.xtiming.grant)=$&half rise=1 td=$&pilot_edge
let center = pilot_grant - pilot_edge
echo "end_sweep: timeout at $&center s, sweeping the decision across it"

* sweep the decision across it
alterparam center=$&center
reset
tran 20p $&sweep_stop
let grant = v(xseq.xtiming.grant)
wrdata sweep.txt clk ready clamp grant code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end
