* Conversion timer at 125 and 62.5 MS/s

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../netlists/timer.spice

.param vdd=1.2
.param speed=1
.param period={speed > 0.5 ? 8e-9 : 16e-9}
.param t1=2e-9
.param tpd={t1 + 5*period + 0.2e-9}
.option method=gear reltol=1e-4

* supplies, the timer on its own source
Vdd vdd 0 {vdd}
Vtimer vdd_timer 0 {vdd}

* clock, power-down and speed through kit buffers
* pd falls just after a clock edge, so the capacitor that discharges first has the longest
* time before the first edge that the toggle sees.
Vclk clk_src 0 PULSE(0 {vdd} {t1} 50p 50p {period/2-50p} {period})
Vpd pd_src 0 PWL(0 {vdd} {tpd} {vdd} {tpd+50p} 0)
Vspeed speed_src 0 {speed*vdd}
Xclk_buf clk clk_src vdd 0 sg13g2_buf_1
Xpd_buf pd pd_src vdd 0 sg13g2_buf_1
Xspeed_buf speed speed_src vdd 0 sg13g2_buf_1

Xdut clk speed pd expire vdd_timer 0 timer
Cexpire expire 0 10f

.csparam half={vdd/2}

.control
set num_threads=1
save clk pd expire i(vtimer)

* settled periods start at the 20th edge after pd falls
let first_settled = 20
let results = vector(8)
let run = 0
while run lt 2
  if run eq 0
    echo "timer: power-down, wake-up and 32 periods at 125 MS/s"
    let period = 8e-9
    let periods = 32
    tran 10p 307n 0 25p
  else
    echo "timer: wake-up and 24 periods at 62.5 MS/s"
    alterparam speed=0
    reset
    let period = 16e-9
    let periods = 24
    tran 10p 483n 0 25p
  end

  * edges after power-down
  meas tran pd_fall when v(pd)=$&half fall=1
  meas tran edge_first when v(clk)=$&half rise=1 td=$&pd_fall

  * request delay in every period from pd falling on
  * Period 0 is the one in which pd falls, so a request before the first edge counts too.
  let earliest = 1
  let latest = 0
  let fall_latest = -1
  let missing = 0
  let index = 0
  while index le periods
    let edge = edge_first + (index - 1)*period
    let start = edge
    if index eq 0
      let start = pd_fall
    end
    meas tran rise_at when v(expire)=$&half rise=1 td=$&start
    let delay = rise_at - edge
    if delay lt period
      if delay lt earliest
        let earliest = delay
      end
      if index ge first_settled
        if delay gt latest
          let latest = delay
        end
        meas tran fall_at when v(expire)=$&half fall=1 td=$&rise_at
        let fall = fall_at - edge - period
        if fall gt fall_latest
          let fall_latest = fall
        end
      end
    else
      if index ge first_settled
        let missing = missing + 1
      end
    end
    let index = index + 1
  end

  * supply current, power-down before the release and running over the settled periods
  if run eq 0
    let settled_from = edge_first + (first_settled - 0.75)*period
    let settled_to = edge_first + (periods - 0.75)*period
    meas tran run_avg avg i(vtimer) from=$&settled_from to=$&settled_to
    let pd_from = 12e-9
    let pd_to = 36e-9
    meas tran pd_avg avg i(vtimer) from=$&pd_from to=$&pd_to
    let results[0] = latest
    let results[1] = earliest
    let results[2] = fall_latest
    let results[3] = missing
    let results[4] = -run_avg
    let results[5] = -pd_avg
  else
    let results[6] = latest
    let results[7] = missing
  end
  let run = run + 1
end

let expire_ns = results[0]*1e9
let expire_min_ns = results[1]*1e9
let fall_ps = results[2]*1e12
let missing_fast = results[3]
let run_current_ua = results[4]*1e6
let pd_current_na = results[5]*1e9
let expire_slow_ns = results[6]*1e9
let missing_slow = results[7]
print expire_ns expire_min_ns expire_slow_ns fall_ps missing_fast missing_slow
print run_current_ua pd_current_na
.endc
.end
