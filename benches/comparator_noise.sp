* Comparator input-referred noise estimate
* The figure is an estimate from .noise, because devices are silent in transient.
* A transient first measures the integration time T, from the integration nodes leaving vdd
* until the latch nodes follow. The integration nodes and latch nodes are then pinned at their
* mid-integration levels through noiseless resistors, which leaves the input pair and tail as
* a transconductor into the pins. Its input-referred spectrum is integrated from 1 MHz to
* 1/(2T), the noise bandwidth of a T-long integration. Latch noise is divided by the
* integration gain and is not counted.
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

* clock, low at the operating point
vclock clock 0 dc 0 pulse(0 {vdd} 0.15n 50p 50p 1.15n 3n)
xclock clkc clock vddaux 0 sg13g2_buf_4

* 1 mV differential input about 0.6 V, the noise input
* The inputs are driven directly, so the spectrum holds the comparator's noise alone.
vdiff diff 0 dc 1m ac 1
vcm cm 0 dc 0.6
ep inp cm diff 0 0.5
en inn cm diff 0 -0.5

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

* pins, open during the transient
vpindp pindp 0 dc {vdd - 0.25}
vpindn pindn 0 dc {vdd - 0.25}
vpinlp pinlp 0 dc {vdd}
vpinln pinln 0 dc {vdd}
rpindp pindp xdut.dp 1e12 noisy=0
rpindn pindn xdut.dn 1e12 noisy=0
rpinlp pinlp xdut.lp 1e12 noisy=0
rpinln pinln xdut.ln 1e12 noisy=0

* differential pin current as a voltage
hpinp currentp 0 vpindp 1k
hpinn currentn 0 vpindn 1k
eout out 0 currentp currentn 1

.option method=gear reltol=1e-4
.csparam upper = {0.95 * vdd}
.csparam supply = {vdd}

.control
set num_threads=1
save xdut.dp xdut.lp clkc

* measure the integration time
tran 5p 1.2n
meas tran start when v(xdut.dp)=$&upper fall=1
meas tran end when v(xdut.lp)=$&upper fall=1
let integration = end - start
let bandwidth = 1 / (2 * integration)
echo integration time $&integration s, noise bandwidth $&bandwidth Hz
set bandwidth = "$&bandwidth"
destroy all

* pin the nodes at mid-integration with the tail on
delete all
alter rpindp = 1m
alter rpindn = 1m
alter rpinlp = 1m
alter rpinln = 1m
alter vclock dc = $&supply
noise v(out) vdiff dec 50 1e6 $bandwidth
let noise_uv = inoise_total * 1e6
print noise_uv
.endc

.end
