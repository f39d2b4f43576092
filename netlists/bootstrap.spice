* Bootstrapped sampling switch
.subckt bootstrap vin top trk pd vdd vss

* Track inverter
Xin trkb trk vss vss sg13_lv_nmos w=0.6u l=0.2u $ slow fall holds the bottom plate at vss while the gate charges
Xip trkb trk vdd vdd sg13_lv_pmos w=2u l=0.13u

* Sampling switch
* The top plate takes the drain, which has the smaller junction with an even finger count.
Xsw top gate vin vss sg13_lv_nmos w=24u l=0.13u ng=8 $ tracks a 1.6 V step to 13 mV in 1.8 ns at ss_cold

* Boost capacitor
Xcb ctop cbot cap_cmim w=18u l=18u $ about 490 fF, about nine times the gate load

* Recharge in hold
Xen vsw pd vdd vdd sg13_lv_pmos w=2u l=0.13u $ opens the recharge path in power-down
Xch vsw gate ctop ctop sg13_lv_pmos w=2u l=0.13u
Xbl cbot trkb vss vss sg13_lv_nmos w=2u l=0.13u

* Boost in track
* The input device is kept moderate because the top plate may still hold the
* previous sample, and a fast lift would put about 2 V from gate to top plate.
Xbi vin gate cbot vss sg13_lv_nmos w=2u l=0.13u
Xtp ctop xg gate ctop sg13_lv_pmos w=3u l=0.13u
Xxp ctop gate xg ctop sg13_lv_pmos w=0.3u l=0.13u $ weak, loses to xn when track starts
Xxn xg trk cbot vss sg13_lv_nmos w=1u l=0.13u

* Gate pull-down
* Cascode limits each device to about 1.1 V while the gate sits near 2.2 V.
Xgc gate vdd gn vss sg13_lv_nmos w=6u l=0.13u ng=2 $ wide so the gate discharges quickly when trk falls
Xgl gn trkb vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* Power-down clamps
* The boost node needs the cascode, because it reaches vin + vdd in track. The recharge
* node and xg never exceed about 1.55 V, the same as the drain of xn in hold.
Xpc ctop vdd pn vss sg13_lv_nmos w=0.3u l=0.5u
Xpl pn pd vss vss sg13_lv_nmos w=0.3u l=0.5u
Xpv vsw pd vss vss sg13_lv_nmos w=0.15u l=0.5u
Xpx xg pd vss vss sg13_lv_nmos w=0.15u l=0.5u

.ends bootstrap
