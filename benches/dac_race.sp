* DAC race after the large steps

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../netlists/bootstrap.spice
.include ../netlists/short.spice
.include ../netlists/cdac.spice
.include ../netlists/comparator.spice
.include ../netlists/bitcell.spice
.include ../netlists/arm.spice
.include ../netlists/loop.spice
.include ../netlists/timing.spice
.include ../netlists/register.spice
.include ../netlists/sequencer.spice

.param vdd=1.2
.param hold=0
.param edge1=4n
.param edge2=12n
.param edge3=20n
.param edge4=28n

* Differential inputs, each 4 mV from the level that the comparison after the step
* sees, on the side where a step still on its way gives the wrong decision. The levels
* assume a range of 0.9915 of 1.6 V. The hold run prints the residue actually left.
.param level_msb=0.3926
.param level_w32=0.2023
.param level_w16=0.2935
.option method=gear

* Supplies, reference through 5 ohm and midpoint through 50 ohm
Vdd vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}
Vref_src ref_src 0 0.8
Rref ref_src vref 5
Vmid_src mid_src 0 0.4
Rmid mid_src vmid 50

* Clock and controls through kit buffers
Vclk clk_src 0 pulse(0 {vdd} {edge1} 50p 50p {4n - 50p} 8n)
Vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
Xclk_buf clk clk_src vdd_bench 0 sg13g2_buf_1
Xpd_buf pd pd_src vdd_bench 0 sg13g2_buf_1
Xspeed_buf speed vdd_bench vdd_bench 0 sg13g2_buf_1
Xcal_buf cal 0 vdd_bench 0 sg13g2_buf_1
Xdone_buf cal_done vdd_bench vdd_bench 0 sg13g2_buf_1

* Inputs through 50 ohm
* The first level is held through a warm-up conversion, and each level changes 1 ns
* after a sampling edge.
Vinp sinp 0 pwl(0 {0.6 + level_msb/2} {edge2 + 1n} {0.6 + level_msb/2} {edge2 + 1.2n} {0.6 + level_w32/2}
+ {edge3 + 1n} {0.6 + level_w32/2} {edge3 + 1.2n} {0.6 + level_w16/2})
Vinn sinn 0 pwl(0 {0.6 - level_msb/2} {edge2 + 1n} {0.6 - level_msb/2} {edge2 + 1.2n} {0.6 - level_w32/2}
+ {edge3 + 1n} {0.6 - level_w32/2} {edge3 + 1.2n} {0.6 - level_w16/2})
Rinp sinp vinp 50
Rinn sinn vinn 50

* Sampling switches, short and DAC halves, wired as in the top level
Xsample_p vinp topp trk pd vdd 0 bootstrap
Xsample_n vinn topn trk pd vdd 0 bootstrap
Xshort topp topn sh pd vmid vdd 0 short
Xdac_p topp bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn7 bn6 bn5 bn4 bn3 bn2 bn1 vref vmid vdd 0 cdac
Xdac_n topn bn7 bn6 bn5 bn4 bn3 bn2 bn1 bp7 bp6 bp5 bp4 bp3 bp2 bp1 vref vmid vdd 0 cdac

* Comparator at trim code 32
Xcmp topp topn clkc_cmp outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 comparator
Xtrim5 trim5 vdd_bench vdd_bench 0 sg13g2_buf_1
Xtrim4 trim4 0 vdd_bench 0 sg13g2_buf_1
Xtrim3 trim3 0 vdd_bench 0 sg13g2_buf_1
Xtrim2 trim2 0 vdd_bench 0 sg13g2_buf_1
Xtrim1 trim1 0 vdd_bench 0 sg13g2_buf_1
Xtrim0 trim0 0 vdd_bench 0 sg13g2_buf_1

* Sequencer with timing, loop, bit cells and register
Xseq clk speed pd cal cal_done outp outn trk sh clkc
+ bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ code7 code6 code5 code4 code3 code2 code1 code0 strobe ready vdd 0 sequencer

* Output loads
Ccode7 code7 0 10f
Ccode6 code6 0 10f
Ccode5 code5 0 10f
Ccode4 code4 0 10f
Ccode3 code3 0 10f
Ccode2 code2 0 10f
Ccode1 code1 0 10f
Ccode0 code0 0 10f
Cready ready 0 10f

* Hold off the next comparison, hold runs only
* The comparator clock passes through an ideal switch. Hold run n holds it low from the
* capture of the decision that starts step n, so the plates settle with no comparison on
* them. Each hold run holds one conversion only, because a held conversion ends on the
* timeout with another code, and at the ss corners that moves the next conversion's
* sample by up to 20 mV.
Bst7 st7 0 V=V(bp7)+V(bn7)
Bst6 st6 0 V=V(bp6)+V(bn6)
Bst5 st5 0 V=V(bp5)+V(bn5)
Bst4 st4 0 V=V(bp4)+V(bn4)
Bheld held 0 V=((abs({hold}-1) < 0.5 && time > {edge2} && time < {edge3} && V(st7) > {vdd/2}) || (abs({hold}-2) < 0.5 && time > {edge3} && time < {edge4} && V(st6) > {vdd/2}) || (abs({hold}-3) < 0.5 && time > {edge4} && V(st5) > {vdd/2})) ? 1 : 0
Bfree free 0 V=1 - V(held)
Spass clkc clkc_cmp free 0 gate_switch
Sclamp clkc_cmp 0 held 0 gate_switch
.model gate_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* Probes
Bdiff diff 0 V=V(topp)-V(topn)
Bmean mean 0 V=(V(xcmp.dp)+V(xcmp.dn))/2
Bcode code 0 V=(128*V(code7)+64*V(code6)+32*V(code5)+16*V(code4)+8*V(code3)+4*V(code2)+2*V(code1)+V(code0))/{vdd}

.csparam half={vdd/2}
.csparam engaged={0.75*vdd}
.csparam tc2={edge2}
.csparam tc3={edge3}
.csparam tc4={edge4}

.control
set num_threads=1

* fall back on a short transient from rest for the operating point
* Newton, gmin and source stepping fail at ss_cold on the latches that power-down leaves
* free, and the default fallback steps 100 ns at a time. Where the operating point
* converges, this setting is never used.
optran 1 1 1 10p 10n 0
save diff mean clkc st7 st6 st5 st4 code

echo "dac_race: hold run 1, the comparison after the MSB step held off"
alterparam hold=1
reset
tran 10p 15.5n

* Capture, then the settled difference 1.2 ns later
meas tran hold_cap_msb when v(st7)=$&half rise=1 td=$&tc2
let read_msb = hold_cap_msb + 1.2e-9
meas tran settled_msb find v(diff) at=$&read_msb

* Check that no forced bit moved the DAC before the read
meas tran quiet_msb max v(st6) from=$&hold_cap_msb to=$&read_msb

* Find the last exit from the quarter-LSB band
* A step that never enters the band leaves it at the read time.
let outside_msb = (time gt hold_cap_msb) * (time lt read_msb) * abs(v(diff) - settled_msb)
meas tran leave_msb when outside_msb=1.5625m cross=last
let settle_msb_ps = (leave_msb - hold_cap_msb)*1e12

* Keep the figures, because the next run opens a new plot
set settledmsb = "$&settled_msb"
set capturemsb = "$&hold_cap_msb"
set settlemsb = "$&settle_msb_ps"
let quiet_msb_ok = quiet_msb lt half
set quietmsb = "$&quiet_msb_ok"

echo "dac_race: hold run 2, the comparison after the weight-32 step held off"
alterparam hold=2
reset
tran 10p 24.5n

* Capture, then the settled difference 1.2 ns later
meas tran hold_cap_w32 when v(st6)=$&half rise=1 td=$&tc3
let read_w32 = hold_cap_w32 + 1.2e-9
meas tran settled_w32 find v(diff) at=$&read_w32

* Check that no forced bit moved the DAC before the read
meas tran quiet_w32 max v(st5) from=$&hold_cap_w32 to=$&read_w32

* Find the last exit from the quarter-LSB band
* A step that never enters the band leaves it at the read time.
let outside_w32 = (time gt hold_cap_w32) * (time lt read_w32) * abs(v(diff) - settled_w32)
meas tran leave_w32 when outside_w32=1.5625m cross=last
let settle_w32_ps = (leave_w32 - hold_cap_w32)*1e12

* Keep the figures, because the next run opens a new plot
set settledw32 = "$&settled_w32"
set capturew32 = "$&hold_cap_w32"
set settlew32 = "$&settle_w32_ps"
let quiet_w32_ok = quiet_w32 lt half
set quietw32 = "$&quiet_w32_ok"

echo "dac_race: hold run 3, the comparison after the weight-16 step held off"
alterparam hold=3
reset
tran 10p 34n

* Capture, then the settled difference 1.2 ns later
meas tran hold_cap_w16 when v(st5)=$&half rise=1 td=$&tc4
let read_w16 = hold_cap_w16 + 1.2e-9
meas tran settled_w16 find v(diff) at=$&read_w16

* Check that no forced bit moved the DAC before the read
meas tran quiet_w16 max v(st4) from=$&hold_cap_w16 to=$&read_w16

* Find the last exit from the quarter-LSB band
* A step that never enters the band leaves it at the read time.
let outside_w16 = (time gt hold_cap_w16) * (time lt read_w16) * abs(v(diff) - settled_w16)
meas tran leave_w16 when outside_w16=1.5625m cross=last
let settle_w16_ps = (leave_w16 - hold_cap_w16)*1e12

* Keep the figures, because the next run opens a new plot
set settledw16 = "$&settled_w16"
set capturew16 = "$&hold_cap_w16"
set settlew16 = "$&settle_w16_ps"
let quiet_w16_ok = quiet_w16 lt half
set quietw16 = "$&quiet_w16_ok"

echo "dac_race: normal run, three conversions"
alterparam hold=0
reset
tran 10p 35.9n

* Capture, next fire and end of the next integration
* Integration is taken to end when the mean of dp and dn has fallen to 0.75 vdd, about
* where the latch pair starts to conduct. An input error that lasts past that point turns
* the decision even though the plates are settled by the time dp and dn reach vdd/2.
meas tran cap_msb when v(st7)=$&half rise=1 td=$&tc2
meas tran fire_msb when v(clkc)=$&half rise=1 td=$&cap_msb
meas tran end_msb when v(mean)=$&engaged fall=1 td=$&fire_msb
meas tran plate_msb find v(diff) at=$&end_msb
let before_msb = cap_msb - 20e-12
meas tran sampled find v(diff) at=$&before_msb
meas tran cap_w32 when v(st6)=$&half rise=1 td=$&tc3
meas tran fire_w32 when v(clkc)=$&half rise=1 td=$&cap_w32
meas tran end_w32 when v(mean)=$&engaged fall=1 td=$&fire_w32
meas tran plate_w32 find v(diff) at=$&end_w32
meas tran cap_w16 when v(st5)=$&half rise=1 td=$&tc4
meas tran fire_w16 when v(clkc)=$&half rise=1 td=$&cap_w16
meas tran end_w16 when v(mean)=$&engaged fall=1 td=$&fire_w16
meas tran plate_w16 find v(diff) at=$&end_w16

* Margins and the plate error left at the end of integration
let race_msb_ps = (end_msb - cap_msb)*1e12 - ($settlemsb)
let error_msb_mv = (plate_msb - ($settledmsb))*1e3
let residue_msb_mv = ($settledmsb)*1e3
let settle_msb_ps = ($settlemsb)
let integrate_msb_ps = (end_msb - cap_msb)*1e12
let race_w32_ps = (end_w32 - cap_w32)*1e12 - ($settlew32)
let error_w32_mv = (plate_w32 - ($settledw32))*1e3
let residue_w32_mv = ($settledw32)*1e3
let settle_w32_ps = ($settlew32)
let integrate_w32_ps = (end_w32 - cap_w32)*1e12
let race_w16_ps = (end_w16 - cap_w16)*1e12 - ($settlew16)
let error_w16_mv = (plate_w16 - ($settledw16))*1e3
let residue_w16_mv = ($settledw16)*1e3
let settle_w16_ps = ($settlew16)
let integrate_w16_ps = (end_w16 - cap_w16)*1e12
let race_min_ps = min(race_msb_ps, min(race_w32_ps, race_w16_ps))
let same_capture_ps = max(abs(cap_msb - ($capturemsb)), max(abs(cap_w32 - ($capturew32)), abs(cap_w16 - ($capturew16))))*1e12
let hold_quiet = ($quietmsb) * ($quietw32) * ($quietw16)

* Codes and the decision after each step
* Each code is read just before the next sampling edge, where every corner has loaded it.
* A decision is right when it has the sign of the residue that the hold run left.
meas tran read_msb find v(code) at=19.9n
let code_msb = floor(read_msb + 0.5)
let bit_msb = floor(code_msb/64) - 2*floor(code_msb/128)
let right_msb = bit_msb eq (($settledmsb) gt 0)
meas tran read_w32 find v(code) at=27.9n
let code_w32 = floor(read_w32 + 0.5)
let bit_w32 = floor(code_w32/32) - 2*floor(code_w32/64)
let right_w32 = bit_w32 eq (($settledw32) gt 0)
meas tran read_w16 find v(code) at=35.8n
let code_w16 = floor(read_w16 + 0.5)
let bit_w16 = floor(code_w16/16) - 2*floor(code_w16/32)
let right_w16 = bit_w16 eq (($settledw16) gt 0)
let decisions_right = right_msb + right_w32 + right_w16

let sampled_mv = sampled*1e3
print sampled_mv residue_msb_mv residue_w32_mv residue_w16_mv hold_quiet
print settle_msb_ps settle_w32_ps settle_w16_ps
print integrate_msb_ps integrate_w32_ps integrate_w16_ps same_capture_ps
print error_msb_mv error_w32_mv error_w16_mv
print code_msb code_w32 code_w16 decisions_right
print race_msb_ps race_w32_ps race_w16_ps race_min_ps
.endc
.end
