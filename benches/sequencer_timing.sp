* Sequencer timing with the comparator in its loop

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
.param speed=1
.param period={speed > 0.5 ? 8e-9 : 16e-9}
* let the timer wake before the timed conversions, about 80 ns
.param warm={speed > 0.5 ? 10 : 5}
.param t1={4e-9 + warm*period}
.param t2={t1+period}
.param t3={t1+2*period}
.param t4={t1+3*period}
.param t5={t1+4*period}
.option method=gear

* supplies and controls
Vdd vdd 0 {vdd}
Vspeed speed 0 {speed*vdd}
Vpd pd_src 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
Vclk clk_src 0 PULSE(0 {vdd} 4e-9 50p 50p {period/2-50p} {period})
Vcal cal_src 0 PWL(0 0 {t5-1.2e-9} 0 {t5-1.15e-9} {vdd} {t5+6.6e-9} {vdd} {t5+6.65e-9} 0)
Vcal_done done_src 0 PWL(0 {vdd} {t5-1.2e-9} {vdd} {t5-1.15e-9} 0 {t5+6.6e-9} 0 {t5+6.65e-9} {vdd})
Xclk_buf clk clk_src vdd 0 sg13g2_buf_4
Xpd_buf pd pd_src vdd 0 sg13g2_buf_1
Xcal_buf cal cal_src vdd 0 sg13g2_buf_1
Xdone_buf cal_done done_src vdd 0 sg13g2_buf_1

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
* An ideal MCS DAC forms the residue from the bit lines. Its size is limited to the lim level
* with the sign kept, and it reaches the comparator through the DAC's source impedance. The
* limit is 20 mV for the first six decisions, and 6 mV and 3 mV for the seventh and eighth,
* the most they can see. The calibration conversion sees 1 mV.
Vxin xin 0 PWL(0 0.39453 {t2-1e-9} 0.39453 {t2-0.99e-9} -0.39453 {t3-1e-9} -0.39453 {t3-0.99e-9} 0.33203
+ {t4-1e-9} 0.33203 {t4-0.99e-9} -0.2 {t5-1e-9} -0.2 {t5-0.99e-9} 0.1)
Vlim lim_base 0 PWL(0 0.02 {t5-1e-9} 0.02 {t5-0.99e-9} 0.001)
Blim lim 0 V=V(st1) > {0.9*vdd} ? min(V(lim_base), 0.003) : (V(st2) > {0.9*vdd} ? min(V(lim_base), 0.006) : V(lim_base))
Bres res 0 V=0.8*(V(xin) - ( (V(bp7)-V(bn7))*0.5 + (V(bp6)-V(bn6))*0.25 + (V(bp5)-V(bn5))*0.125
+ + (V(bp4)-V(bn4))*0.0625 + (V(bp3)-V(bn3))*0.03125 + (V(bp2)-V(bn2))*0.015625
+ + (V(bp1)-V(bn1))*0.0078125 ) / {vdd})
Bsrc_p src_p 0 V=0.6 + 0.5*V(lim)*tanh(V(res)/1m)
Bsrc_n src_n 0 V=0.6 - 0.5*V(lim)*tanh(V(res)/1m)
Rsrc_p src_p inp 100
Rsrc_n src_n inn 100
Cplate_p inp 0 1p
Cplate_n inn 0 1p

* undecided comparator, a bench stimulus only
* A real comparator cannot be held metastable on purpose, so its outputs are clamped low: in the
* third conversion once bit 4 is stored, in the fourth from the start.
Vhold3 hold3 0 PWL(0 0 {t3-0.5e-9} 0 {t3-0.49e-9} 1 {t4-0.5e-9} 1 {t4-0.49e-9} 0)
Vhold7 hold7 0 PWL(0 0 {t4-0.5e-9} 0 {t4-0.49e-9} 1 {t5-0.5e-9} 1 {t5-0.49e-9} 0)
Bclamp clamp 0 V=((V(hold3) > 0.5 && V(st4) > {0.9*vdd}) || V(hold7) > 0.5) ? 1 : 0
Sclamp_p outp 0 clamp 0 clamp_switch
Sclamp_n outn 0 clamp 0 clamp_switch
.model clamp_switch sw vt=0.5 vh=0.1 ron=50 roff=1e12

* probes
Bst7 st7 0 V=V(bp7)+V(bn7)
Bst6 st6 0 V=V(bp6)+V(bn6)
Bst5 st5 0 V=V(bp5)+V(bn5)
Bst4 st4 0 V=V(bp4)+V(bn4)
Bst3 st3 0 V=V(bp3)+V(bn3)
Bst2 st2 0 V=V(bp2)+V(bn2)
Bst1 st1 0 V=V(bp1)+V(bn1)
Bst0 st0 0 V=V(bp0)+V(bn0)
Bvalid valid 0 V=max(V(outp),V(outn))
Bcode code 0 V=(128*V(code7)+64*V(code6)+32*V(code5)+16*V(code4)+8*V(code3)+4*V(code2)+2*V(code1)+V(code0))/{vdd}

.csparam half={vdd/2}
.csparam high={0.9*vdd}
.csparam low={0.1*vdd}
.csparam tedge={t1-1e-9}
.csparam fast_stop={t5+8e-9}
.csparam tc1={t1}
.csparam tc2={t2}
.csparam tc3={t3}
.csparam tc4={t4}
.csparam tc5={t5}
.csparam before_cal={t5-1.7e-9}
.csparam after_cal={t5+6.5e-9}
.csparam cal_from={t5+0.6e-9}
.csparam cal_to={t5+7.8e-9}

.control
set num_threads=1

* fall back on a short transient from rest for the operating point
* Newton, gmin and source stepping fail at ss_cold on the latches that power-down leaves
* free, and the default fallback steps 100 ns at a time. Where the operating point
* converges, this setting is never used.
optran 1 1 1 10p 10n 0
save clk clkc trk sh strobe ready valid xseq.timeout xseq.xtiming.grant xseq.xtiming.expire xseq.ld st7 st6 st5 st4 st3 st2 st1 st0 code
+ code7 code6 code5 code4 code3 code2 code1 code0

echo "sequencer_timing: five conversions at 125 MS/s after the timer has woken"
tran 20p $&fast_stop

* clock edges
meas tran e1 when v(clk)=$&half rise=1 td=$&tedge
meas tran e2 when v(clk)=$&half rise=2 td=$&tedge
meas tran e3 when v(clk)=$&half rise=3 td=$&tedge
meas tran e4 when v(clk)=$&half rise=4 td=$&tedge
meas tran e5 when v(clk)=$&half rise=5 td=$&tedge

* decisions stored, first two conversions
foreach bit 7 6 5 4
  meas tran a$bit when v(st$bit)=$&half rise=1 td=$&tc1
  meas tran b$bit when v(st$bit)=$&half rise=1 td=$&tc2
end

* comparator clock and decisions for the MSB and the next three bits
* Only these steps are timed, so the cycle figures stay defined when a slow comparator
* lets the timeout force the lower bits.
foreach step 1 2 3 4
  meas tran ka$step when v(clkc)=$&half rise=$step td=$&tc1
  meas tran va$step when v(valid)=$&half rise=$step td=$&tc1
  meas tran kb$step when v(clkc)=$&half rise=$step td=$&tc2
  meas tran vb$step when v(valid)=$&half rise=$step td=$&tc2
end

* cycle, comparator and loop parts
let cycles = vector(6)
let cycles[0] = a6 - a7
let cycles[1] = a5 - a6
let cycles[2] = a4 - a5
let cycles[3] = b6 - b7
let cycles[4] = b5 - b6
let cycles[5] = b4 - b5
let compares = vector(6)
let compares[0] = va2 - ka2
let compares[1] = va3 - ka3
let compares[2] = va4 - ka4
let compares[3] = vb2 - kb2
let compares[4] = vb3 - kb3
let compares[5] = vb4 - kb4
let loops = cycles - compares
let msb_ns = max(a7 - e1, b7 - e2)*1e9
let cycle_ps = vecmax(cycles)*1e12
let compare_ps = vecmax(compares)*1e12
let loop_ps = vecmax(loops)*1e12

* timeout, forced in the third and fourth conversions only
meas tran fire3 when v(xseq.xtiming.grant)=$&half rise=1 td=$&tc3
meas tran fire4 when v(xseq.xtiming.grant)=$&half rise=1 td=$&tc4
meas tran quiet max v(xseq.timeout) from=$&tc1 to=$&tc3
let timeout_ns = max(fire3 - e3, fire4 - e4)*1e9
let timeout_early_ns = min(fire3 - e3, fire4 - e4)*1e9
meas tran ask3 when v(xseq.xtiming.expire)=$&half rise=1 td=$&tc3
meas tran ask4 when v(xseq.xtiming.expire)=$&half rise=1 td=$&tc4
let request_ns = max(ask3 - e3, ask4 - e4)*1e9
let timeout_quiet_v = quiet

* sampling switch, tracking and end of conversion
meas tran trk_up1 when v(trk)=$&half rise=1 td=$&tc1
meas tran strobe_up1 when v(strobe)=$&half rise=1 td=$&tc1
meas tran ready_up1 when v(ready)=$&half rise=1 td=$&tc1
meas tran trk_up2 when v(trk)=$&half rise=1 td=$&tc2
meas tran strobe_up2 when v(strobe)=$&half rise=1 td=$&tc2
meas tran ready_up2 when v(ready)=$&half rise=1 td=$&tc2
meas tran trk_up3 when v(trk)=$&half rise=1 td=$&tc3
meas tran strobe_up3 when v(strobe)=$&half rise=1 td=$&tc3
meas tran ready_up3 when v(ready)=$&half rise=1 td=$&tc3
meas tran trk_up4 when v(trk)=$&half rise=1 td=$&tc4
meas tran strobe_up4 when v(strobe)=$&half rise=1 td=$&tc4
meas tran ready_up4 when v(ready)=$&half rise=1 td=$&tc4
meas tran trk_down2 when v(trk)=$&half fall=1 td=$&tc2
meas tran trk_down3 when v(trk)=$&half fall=1 td=$&tc3
meas tran trk_down4 when v(trk)=$&half fall=1 td=$&tc4
let track_ns = min(min(trk_down2 - trk_up1, trk_down3 - trk_up2), trk_down4 - trk_up3)*1e9
let open_ps = max(max(trk_down2 - e2, trk_down3 - e3), trk_down4 - e4)*1e12
let end1 = max(trk_up1, max(strobe_up1, ready_up1)) - e1
let end2 = max(trk_up2, max(strobe_up2, ready_up2)) - e2
let end3 = max(trk_up3, max(strobe_up3, ready_up3)) - e3
let end4 = max(trk_up4, max(strobe_up4, ready_up4)) - e4
let end_ns = max(max(end1, end2), max(end3, end4))*1e9

* register closed and tracking started after the grant, timed-out conversions
meas tran close3 when v(xseq.ld)=$&half fall=1 td=$&tc3
meas tran close4 when v(xseq.ld)=$&half fall=1 td=$&tc4
let close_ps = max(close3 - fire3, close4 - fire4)*1e12
let track_start_ps = max(trk_up3 - fire3, trk_up4 - fire4)*1e12

* code outputs settled before ready, second conversion
* A bit has settled once it stays within 0.1 vdd of the level it holds 1 ns after ready.
let settled = tc2
let final_at = ready_up2 + 1e-9
foreach bit 7 6 5 4 3 2 1 0
  meas tran final$bit find v(code$bit) at=$&final_at
  let away = (abs(v(code$bit) - final$bit) gt $&low) * (time gt tc2) * (time lt ready_up2)
  let settled = max(settled, vecmax(away * time))
end
let ready_margin_ps = (ready_up2 - settled)*1e12
let strobe_margin_ps = (strobe_up2 - settled)*1e12

* codes, read just before the next sampling edge
meas tran code1 find v(code) at=$&tc2
meas tran code2 find v(code) at=$&tc3
meas tran code3 find v(code) at=$&tc4
meas tran code4 find v(code) at=$&tc5
let forced_code_ok = abs(code3 - 168) lt 0.5 and abs(code4 - 128) lt 0.5

* calibration conversion with cal_done low at its sampling edge
* cal rises 1.2 ns before the fifth edge and falls 6.6 ns after it, once the calibration
* conversion has ended, as in the converter. The sampling switches open, or stay open if the
* fourth conversion is still running, the short closes, the conversion stops at its MSB, and
* tracking resumes as cal falls.
meas tran cal7 when v(st7)=$&half rise=1 td=$&tc5
meas tran cal_strobe when v(strobe)=$&half rise=1 td=$&tc5
meas tran cal_ready max v(ready) from=$&cal_from to=$&cal_to
meas tran sh_up when v(sh)=$&half rise=1 td=$&before_cal
let trk_high = (v(trk) gt $&half) * (time lt sh_up)
let trk_down_cal = vecmax(trk_high * time)
meas tran sh_down when v(sh)=$&half fall=1 td=$&tc5
meas tran trk_up_cal when v(trk)=$&half rise=1 td=$&after_cal
let msb_cal_ns = (cal7 - e5)*1e9
let cal_end_ns = (cal_strobe - e5)*1e9
let ready_cal_v = cal_ready
let break_ps = min(sh_up - trk_down_cal, trk_up_cal - sh_down)*1e12

print msb_ns cycle_ps compare_ps loop_ps timeout_ns timeout_early_ns request_ns track_ns open_ps end_ns close_ps track_start_ps
print ready_margin_ps strobe_margin_ps forced_code_ok code1 code2 code3 code4
print msb_cal_ns cal_end_ns ready_cal_v break_ps

* eighth decision, printed only when both conversions finish before their timeout
* The first sample with bit 0 stored is taken from the waveform, so a forced conversion
* leaves no failed measure behind.
let stored_a = (v(st0) gt $&half) * (time gt tc1) * (time lt tc2)
let stored_b = (v(st0) gt $&half) * (time gt tc2) * (time lt tc3)
let first_a = vecmin(time + (1 - stored_a))
let first_b = vecmin(time + (1 - stored_b))
let reached = (first_a lt tc2) * (first_b lt tc3)
if reached
  let eighth_ns = max(first_a - e1, first_b - e2)*1e9
  print eighth_ns timeout_quiet_v
else
  echo "sequencer_timing: the eighth decision was not reached, the timeout fired first"
end

echo "sequencer_timing: the same conversions at 62.5 MS/s"
alterparam speed=0
reset
let slow_stop = 4e-9 + 9*16e-9
tran 50p $&slow_stop
let slow_t1 = 4e-9 + 5*16e-9
let slow_t2 = slow_t1 + 16e-9
let slow_t3 = slow_t1 + 32e-9
let slow_t4 = slow_t1 + 48e-9
let slow_t5 = slow_t1 + 64e-9
let slow_edge = slow_t1 - 1e-9
let slow_last = slow_t5 - 0.1e-9
meas tran slow_e4 when v(clk)=$&half rise=4 td=$&slow_edge
meas tran slow_fire4 when v(xseq.xtiming.grant)=$&half rise=1 td=$&slow_t4
meas tran slow_code1 find v(code) at=$&slow_t2
meas tran slow_code2 find v(code) at=$&slow_t3
meas tran slow_code4 find v(code) at=$&slow_last
meas tran slow_trk_up4 when v(trk)=$&half rise=1 td=$&slow_t4
let timeout_slow_ns = (slow_fire4 - slow_e4)*1e9

* last two decisions at the residues they see, first two conversions
meas tran slow_e2 when v(clk)=$&half rise=2 td=$&slow_edge
foreach bit 2 1 0
  meas tran first$bit when v(st$bit)=$&half rise=1 td=$&slow_t1
  meas tran second$bit when v(st$bit)=$&half rise=1 td=$&slow_e2
end
let seventh_ps = max(first1 - first2, second1 - second2)*1e12
let eighth_ps = max(first0 - first1, second0 - second1)*1e12
* the fifth sampling edge ends this run
let track_slow_ns = (slow_t5 - slow_trk_up4)*1e9
let codes_slow_ok = abs(slow_code1 - 178) lt 0.5 and abs(slow_code2 - 77) lt 0.5 and abs(slow_code4 - 128) lt 0.5
print timeout_slow_ns track_slow_ns seventh_ps eighth_ps codes_slow_ok slow_code1 slow_code2 slow_code4
.endc
.end
