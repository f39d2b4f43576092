* Comparator decision time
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
vclock clock 0 pwl(0 0 0.15n 0 0.2n {vdd} 2.35n {vdd} 2.4n 0 2.65n 0 2.7n {vdd} 3.85n {vdd} 3.9n 0)
xclock clkc clock vddaux 0 sg13g2_buf_4

* differential input about 0.6 V through the DAC's source impedance
* The step source moves the input by 2 mV after the first decision, so the timed second
* decision follows one of the opposite sign.
vbase base 0 dc 0
vsign sign 0 dc 0
vstep step 0 pulse(0 2m 1.9n 20p 20p 10n 20n)
bcontrol control 0 v = v(base) + v(sign) * v(step)
bp sourcep 0 v = 0.6 + v(control) / 2
bn sourcen 0 v = 0.6 - v(control) / 2
rp sourcep inp 100
rn sourcen inn 100
cp inp 0 1p
cn inn 0 1p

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

.option method=gear reltol=1e-4
.csparam half = {vdd/2}
.csparam supply = {vdd}

.control
set num_threads=1
save outp outn clkc i(vdd)

* find the trip point at code 32
let low = -0.02
let high = 0.02
let round = 0
while round < 10
  let middle = (low + high) / 2
  alter vbase dc = middle
  tran 10p 2.3n
  let last = length(v(outp)) - 1
  if v(outp)[last] gt v(outn)[last]
    let high = middle
  else
    let low = middle
  end
  destroy all
  let round = round + 1
end
let trip = (low + high) / 2
echo trip point at code 32 $&trip V

* time outp after an outn decision, input 1 mV above the trip point
alter vsign dc = 1
alter vbase dc = trip - 0.001
tran 5p 4.4n
meas tran clock_rise when v(clkc)=$&half rise=2
meas tran outp_rise when v(outp)=$&half rise=1 td=2.65n
meas tran outn_peak max v(outn) from=2.75n to=3.85n
meas tran charge integ i(vdd) from=2.65n to=4.15n
let delay = outp_rise - clock_rise
let energy = -charge * supply
set delay_up = "$&delay"
set energy_up = "$&energy"
set glitch_up = "$&outn_peak"
destroy all

* time outn after an outp decision, input 1 mV below the trip point
alter vsign dc = -1
alter vbase dc = trip + 0.001
tran 5p 4.4n
meas tran clock_rise when v(clkc)=$&half rise=2
meas tran outn_rise when v(outn)=$&half rise=1 td=2.65n
meas tran outp_peak max v(outp) from=2.75n to=3.85n
meas tran charge integ i(vdd) from=2.65n to=4.15n
let delay_down = outn_rise - clock_rise
let energy_down = -charge * supply

* report the slower decision, and power at nine decisions per 8 ns conversion
let delay_up = $delay_up
let decision_ps = 1e12 * ((delay_up gt delay_down) * delay_up + (delay_up le delay_down) * delay_down)
let glitch_up = $glitch_up
let glitch_mv = 1e3 * ((glitch_up gt outp_peak) * glitch_up + (glitch_up le outp_peak) * outp_peak)
let power_uw = ($energy_up + energy_down) / 2 * 9 * 125e6 * 1e6
echo decision up $&delay_up down $&delay_down s
print decision_ps
print glitch_mv
print power_uw
.endc

.end
