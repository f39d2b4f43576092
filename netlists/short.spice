* Top-plate short and power-down clamps
.subckt short topp topn sh pd vmid vdd vss

* Short inverter
Xin shb sh vss vss sg13_lv_nmos w=0.5u l=0.13u
Xip shb sh vdd vdd sg13_lv_pmos w=1u l=0.13u

* Boost capacitor
* The bottom plate is lifted to vmid, never to a top plate, so the gate ends near
* vmid + vdd (1.6 V at ff_hot) whatever the sampled difference.
Xcb ctop cbot cap_cmim w=13u l=13u $ about 250 fF against 20 fF of gate load
Xch vdd gate ctop ctop sg13_lv_pmos w=1u l=0.13u
Xbl cbot shb vss vss sg13_lv_nmos w=1u l=0.13u
Xbm cbot sh vmid vss sg13_lv_nmos w=2u l=0.13u

* Boost path
Xtp ctop xg gate ctop sg13_lv_pmos w=2u l=0.13u
Xxp ctop gate xg ctop sg13_lv_pmos w=0.15u l=0.5u $ weak, must lose to xn with only 0.68 V of drive at ss_cold
Xxn xg sh cbot vss sg13_lv_nmos w=2u l=0.13u

* Gate pull-down
Xgc gate vdd gn vss sg13_lv_nmos w=2u l=0.13u
Xgl gn shb vss vss sg13_lv_nmos w=2u l=0.13u

* Plate switch
Xsw topp gate topn vss sg13_lv_nmos w=7.5u l=0.13u ng=4 $ widest that keeps 5 fF per plate at ff_hot

* Power-down clamps
Xkp topp pd vss vss sg13_lv_nmos w=0.15u l=0.5u $ empties 3.4 pF from 1 V within 400 ns at ss_hot
Xkn topn pd vss vss sg13_lv_nmos w=0.15u l=0.5u

.ends short
