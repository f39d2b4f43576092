* Comparator decision time and loads
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.include sg13g2_stdcell.spice
.include ../netlists/comparator.spice

xdut inp inn clkc outp outn t5 t4 t3 t2 t1 t0 vdd 0 comparator

* supplies
vdd vdd 0 {vdd}
vddaux vddaux 0 {vdd}

* clock, a long first evaluation, a 0.3 ns reset, then a 1.2 ns evaluation
* vhold lifts the clock to vdd for the node capacitance and adds nothing in the transients.
vclock clock 0 pwl(0 0 0.15n 0 0.2n {vdd} 2.35n {vdd} 2.4n 0 2.65n 0 2.7n {vdd} 3.85n {vdd} 3.9n 0)
vhold held clock dc 0
xclock clkc held vddaux 0 sg13g2_buf_4

* differential input about 0.6 V through the DAC's source impedance
* The input moves from the first level to the second after the first decision, so the timed
* second decision always follows one of the opposite sign.
vfirst first 0 dc 0
vsecond second 0 dc 0
vstep step 0 pulse(0 1 1.9n 20p 20p 10n 20n)
bcontrol control 0 v = v(first) + (v(second) - v(first)) * v(step)
bp sourcep 0 v = 0.6 + v(control) / 2
bn sourcen 0 v = 0.6 - v(control) / 2
rp sourcep probep 100
rn sourcen proben 100
cp probep 0 1p
cn proben 0 1p
vprobep probep inp dc 0 ac 0
vproben proben inn dc 0 ac 0

* centre trim code 32 through kit buffers
xt5 t5 vddaux vddaux 0 sg13g2_buf_1
xt4 t4 0 vddaux 0 sg13g2_buf_1
xt3 t3 0 vddaux 0 sg13g2_buf_1
xt2 t2 0 vddaux 0 sg13g2_buf_1
xt1 t1 0 vddaux 0 sg13g2_buf_1
xt0 t0 0 vddaux 0 sg13g2_buf_1

* next-stage loads
cloadp outp 0 20f
cloadn outn 0 20f

* pins on the internal nodes, open except in the node capacitance run
vpindp pindp 0 dc {vdd - 0.25} ac 0
vpindn pindn 0 dc {vdd - 0.25} ac 0
vpinlp pinlp 0 dc {vdd}
vpinln pinln 0 dc {vdd}
rpindp pindp xdut.dp 1e12
rpindn pindn xdut.dn 1e12
rpinlp pinlp xdut.lp 1e12
rpinln pinln xdut.ln 1e12

.option method=gear reltol=1e-4
.csparam half = {vdd/2}
.csparam supply = {vdd}

.control
set num_threads=1
save outp outn clkc i(vdd) i(vprobep) i(vproben) i(vpindp) i(vpindn)
let omega = 2 * pi * 1e8

* Create the results before the first analysis, so they outlive each destroy
let trips = vector(2)
let overdrives = vector(3)
let delays = vector(6)
let energies = vector(2)
let glitches = vector(2)
let input_p = 0
let input_n = 0
let node_p = 0
let node_n = 0

* Bisect the trip point of the second decision in both directions, with the first input 1 mV
* on the other side, to 0.3 uV, so that the 0.1 mV decision is timed from a known overdrive.
let direction = 0
while direction < 2
  let sign = 1 - 2 * direction
  let low = -0.01
  let high = 0.01
  let round = 0
  while round < 16
    let middle = (low + high) / 2
    alter vfirst dc = middle - sign * 1e-3
    alter vsecond dc = middle
    tran 5p 3.85n
    meas tran final_p find v(outp) at=3.8n
    meas tran final_n find v(outn) at=3.8n
    if final_p gt final_n
      let high = middle
    else
      let low = middle
    end
    destroy all
    let round = round + 1
  end
  let trips[direction] = (low + high) / 2
  let direction = direction + 1
end
let trip_up = trips[0] * 1e3
let trip_down = trips[1] * 1e3
echo trip points of the second decision $&trip_up mV rising, $&trip_down mV falling

* Time the second decision from clkc at the pin to the winning output at vdd/2, with the same
* overdrive on the other side in the first decision. The slower direction is reported.
let overdrives[0] = 1e-3
let overdrives[1] = 20e-3
let overdrives[2] = 0.1e-3
let direction = 0
while direction < 2
  let sign = 1 - 2 * direction
  let level = 0
  while level < 3
    let overdrive = overdrives[level]
    alter vfirst dc = trips[direction] - sign * overdrive
    alter vsecond dc = trips[direction] + sign * overdrive
    tran 5p 4.4n
    meas tran clock_rise when v(clkc)=$&half rise=2
    if direction eq 0
      meas tran winner_rise when v(outp)=$&half rise=1 td=2.65n
      meas tran loser_peak max v(outn) from=2.75n to=3.85n
    else
      meas tran winner_rise when v(outn)=$&half rise=1 td=2.65n
      meas tran loser_peak max v(outp) from=2.75n to=3.85n
    end
    let delays[3 * direction + level] = winner_rise - clock_rise
    if level eq 0
      meas tran charge integ i(vdd) from=2.65n to=4.15n
      let energies[direction] = -charge * supply
      let glitches[direction] = loser_peak
    end
    destroy all
    let level = level + 1
  end
  let direction = direction + 1
end
let decision_up = delays[0] * 1e12
let decision_down = delays[3] * 1e12
echo decision for 1 mV $&decision_up ps rising, $&decision_down ps falling
let decision_1mv_ps = 1e12 * ((delays[0] gt delays[3]) * delays[0] + (delays[0] le delays[3]) * delays[3])
let decision_20mv_ps = 1e12 * ((delays[1] gt delays[4]) * delays[1] + (delays[1] le delays[4]) * delays[4])

* Regeneration time constant from the delay added by a tenfold smaller input
let tau_up = (delays[2] - delays[0]) / ln(10)
let tau_down = (delays[5] - delays[3]) / ln(10)
let regen_tau_ps = 1e12 * ((tau_up gt tau_down) * tau_up + (tau_up le tau_down) * tau_down)

* Report glitch and power at nine decisions per 8 ns conversion
* The energy is drawn from the comparator's own supply, without the clock driver and trim buffers.
let glitch_mv = 1e3 * ((glitches[0] gt glitches[1]) * glitches[0] + (glitches[0] le glitches[1]) * glitches[1])
let power_uw = (energies[0] + energies[1]) / 2 * 9 * 125e6 * 1e6

* Probe the input capacitance with clkc low
alter @vprobep[acmag] = 1
ac lin 1 1e8 1e8
let input_p = -imag(i(vprobep)) / omega
destroy all
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 1
ac lin 1 1e8 1e8
let input_n = -imag(i(vproben)) / omega
destroy all
alter @vproben[acmag] = 0
let input_cap_ff = 1e15 * ((input_p gt input_n) * input_p + (input_p le input_n) * input_n)

* Probe each integration node at code 32 with clkc high, pinned at mid-integration with the latch nodes at vdd
* The pins are 1 mohm in this run only, so the probe current sees every capacitance on the node.
alter vhold dc = $&supply
alter rpindp = 1m
alter rpindn = 1m
alter rpinlp = 1m
alter rpinln = 1m
alter @vpindp[acmag] = 1
ac lin 1 1e8 1e8
let node_p = -imag(i(vpindp)) / omega
destroy all
alter @vpindp[acmag] = 0
alter @vpindn[acmag] = 1
ac lin 1 1e8 1e8
let node_n = -imag(i(vpindn)) / omega
destroy all
let node_p_ff = node_p * 1e15
let node_n_ff = node_n * 1e15
echo integration nodes $&node_p_ff fF dp, $&node_n_ff fF dn
let node_cap_ff = 1e15 * ((node_p gt node_n) * node_p + (node_p le node_n) * node_n)

print decision_1mv_ps
print decision_20mv_ps
print regen_tau_ps
print node_cap_ff
print input_cap_ff
print power_uw
print glitch_mv
.endc

.end
