* Binary capacitive DAC, one side
.subckt cdac top d6 d5 d4 d3 d2 d1 d0 u6 u5 u4 u3 u2 u1 u0 vref vmid vdd vss

* Unit array
* The unit is 3.2 um square (about 16 fF). A 4 um unit brought the range into 0.998 to
* 1.003 but slowed tracking past what the DC staircase at 125 MS/s allows, so the range
* stays short of 1.6 V by the top-plate parasitic (about 1.8 units).
* The 127 units sit on an 8 x 16 grid in the order below, one row per line, digit k
* marking a unit of weight 2^k. Every weight except the single LSB unit is placed in
* point-symmetric pairs about the grid centre. The site marked '.' is left empty.
* 6556346665546666
* 6665635566466665
* 5446666236562556
* 6665564015466534
* 43566451.4655666
* 6552656326666445
* 5666646655365666
* 6666455666436556
Xc6_00 top b6 cap_cmim w=3.2u l=3.2u
Xc5_00 top b5 cap_cmim w=3.2u l=3.2u
Xc5_01 top b5 cap_cmim w=3.2u l=3.2u
Xc6_01 top b6 cap_cmim w=3.2u l=3.2u
Xc3_00 top b3 cap_cmim w=3.2u l=3.2u
Xc4_00 top b4 cap_cmim w=3.2u l=3.2u
Xc6_02 top b6 cap_cmim w=3.2u l=3.2u
Xc6_03 top b6 cap_cmim w=3.2u l=3.2u
Xc6_04 top b6 cap_cmim w=3.2u l=3.2u
Xc5_02 top b5 cap_cmim w=3.2u l=3.2u
Xc5_03 top b5 cap_cmim w=3.2u l=3.2u
Xc4_01 top b4 cap_cmim w=3.2u l=3.2u
Xc6_05 top b6 cap_cmim w=3.2u l=3.2u
Xc6_06 top b6 cap_cmim w=3.2u l=3.2u
Xc6_07 top b6 cap_cmim w=3.2u l=3.2u
Xc6_08 top b6 cap_cmim w=3.2u l=3.2u
Xc6_09 top b6 cap_cmim w=3.2u l=3.2u
Xc6_10 top b6 cap_cmim w=3.2u l=3.2u
Xc6_11 top b6 cap_cmim w=3.2u l=3.2u
Xc5_04 top b5 cap_cmim w=3.2u l=3.2u
Xc6_12 top b6 cap_cmim w=3.2u l=3.2u
Xc3_01 top b3 cap_cmim w=3.2u l=3.2u
Xc5_05 top b5 cap_cmim w=3.2u l=3.2u
Xc5_06 top b5 cap_cmim w=3.2u l=3.2u
Xc6_13 top b6 cap_cmim w=3.2u l=3.2u
Xc6_14 top b6 cap_cmim w=3.2u l=3.2u
Xc4_02 top b4 cap_cmim w=3.2u l=3.2u
Xc6_15 top b6 cap_cmim w=3.2u l=3.2u
Xc6_16 top b6 cap_cmim w=3.2u l=3.2u
Xc6_17 top b6 cap_cmim w=3.2u l=3.2u
Xc6_18 top b6 cap_cmim w=3.2u l=3.2u
Xc5_07 top b5 cap_cmim w=3.2u l=3.2u
Xc5_08 top b5 cap_cmim w=3.2u l=3.2u
Xc4_03 top b4 cap_cmim w=3.2u l=3.2u
Xc4_04 top b4 cap_cmim w=3.2u l=3.2u
Xc6_19 top b6 cap_cmim w=3.2u l=3.2u
Xc6_20 top b6 cap_cmim w=3.2u l=3.2u
Xc6_21 top b6 cap_cmim w=3.2u l=3.2u
Xc6_22 top b6 cap_cmim w=3.2u l=3.2u
Xc2_00 top b2 cap_cmim w=3.2u l=3.2u
Xc3_02 top b3 cap_cmim w=3.2u l=3.2u
Xc6_23 top b6 cap_cmim w=3.2u l=3.2u
Xc5_09 top b5 cap_cmim w=3.2u l=3.2u
Xc6_24 top b6 cap_cmim w=3.2u l=3.2u
Xc2_01 top b2 cap_cmim w=3.2u l=3.2u
Xc5_10 top b5 cap_cmim w=3.2u l=3.2u
Xc5_11 top b5 cap_cmim w=3.2u l=3.2u
Xc6_25 top b6 cap_cmim w=3.2u l=3.2u
Xc6_26 top b6 cap_cmim w=3.2u l=3.2u
Xc6_27 top b6 cap_cmim w=3.2u l=3.2u
Xc6_28 top b6 cap_cmim w=3.2u l=3.2u
Xc5_12 top b5 cap_cmim w=3.2u l=3.2u
Xc5_13 top b5 cap_cmim w=3.2u l=3.2u
Xc6_29 top b6 cap_cmim w=3.2u l=3.2u
Xc4_05 top b4 cap_cmim w=3.2u l=3.2u
Xc0_00 top b0 cap_cmim w=3.2u l=3.2u
Xc1_00 top b1 cap_cmim w=3.2u l=3.2u
Xc5_14 top b5 cap_cmim w=3.2u l=3.2u
Xc4_06 top b4 cap_cmim w=3.2u l=3.2u
Xc6_30 top b6 cap_cmim w=3.2u l=3.2u
Xc6_31 top b6 cap_cmim w=3.2u l=3.2u
Xc5_15 top b5 cap_cmim w=3.2u l=3.2u
Xc3_03 top b3 cap_cmim w=3.2u l=3.2u
Xc4_07 top b4 cap_cmim w=3.2u l=3.2u
Xc4_08 top b4 cap_cmim w=3.2u l=3.2u
Xc3_04 top b3 cap_cmim w=3.2u l=3.2u
Xc5_16 top b5 cap_cmim w=3.2u l=3.2u
Xc6_32 top b6 cap_cmim w=3.2u l=3.2u
Xc6_33 top b6 cap_cmim w=3.2u l=3.2u
Xc4_09 top b4 cap_cmim w=3.2u l=3.2u
Xc5_17 top b5 cap_cmim w=3.2u l=3.2u
Xc1_01 top b1 cap_cmim w=3.2u l=3.2u
Xc4_10 top b4 cap_cmim w=3.2u l=3.2u
Xc6_34 top b6 cap_cmim w=3.2u l=3.2u
Xc5_18 top b5 cap_cmim w=3.2u l=3.2u
Xc5_19 top b5 cap_cmim w=3.2u l=3.2u
Xc6_35 top b6 cap_cmim w=3.2u l=3.2u
Xc6_36 top b6 cap_cmim w=3.2u l=3.2u
Xc6_37 top b6 cap_cmim w=3.2u l=3.2u
Xc6_38 top b6 cap_cmim w=3.2u l=3.2u
Xc5_20 top b5 cap_cmim w=3.2u l=3.2u
Xc5_21 top b5 cap_cmim w=3.2u l=3.2u
Xc2_02 top b2 cap_cmim w=3.2u l=3.2u
Xc6_39 top b6 cap_cmim w=3.2u l=3.2u
Xc5_22 top b5 cap_cmim w=3.2u l=3.2u
Xc6_40 top b6 cap_cmim w=3.2u l=3.2u
Xc3_05 top b3 cap_cmim w=3.2u l=3.2u
Xc2_03 top b2 cap_cmim w=3.2u l=3.2u
Xc6_41 top b6 cap_cmim w=3.2u l=3.2u
Xc6_42 top b6 cap_cmim w=3.2u l=3.2u
Xc6_43 top b6 cap_cmim w=3.2u l=3.2u
Xc6_44 top b6 cap_cmim w=3.2u l=3.2u
Xc4_11 top b4 cap_cmim w=3.2u l=3.2u
Xc4_12 top b4 cap_cmim w=3.2u l=3.2u
Xc5_23 top b5 cap_cmim w=3.2u l=3.2u
Xc5_24 top b5 cap_cmim w=3.2u l=3.2u
Xc6_45 top b6 cap_cmim w=3.2u l=3.2u
Xc6_46 top b6 cap_cmim w=3.2u l=3.2u
Xc6_47 top b6 cap_cmim w=3.2u l=3.2u
Xc6_48 top b6 cap_cmim w=3.2u l=3.2u
Xc4_13 top b4 cap_cmim w=3.2u l=3.2u
Xc6_49 top b6 cap_cmim w=3.2u l=3.2u
Xc6_50 top b6 cap_cmim w=3.2u l=3.2u
Xc5_25 top b5 cap_cmim w=3.2u l=3.2u
Xc5_26 top b5 cap_cmim w=3.2u l=3.2u
Xc3_06 top b3 cap_cmim w=3.2u l=3.2u
Xc6_51 top b6 cap_cmim w=3.2u l=3.2u
Xc5_27 top b5 cap_cmim w=3.2u l=3.2u
Xc6_52 top b6 cap_cmim w=3.2u l=3.2u
Xc6_53 top b6 cap_cmim w=3.2u l=3.2u
Xc6_54 top b6 cap_cmim w=3.2u l=3.2u
Xc6_55 top b6 cap_cmim w=3.2u l=3.2u
Xc6_56 top b6 cap_cmim w=3.2u l=3.2u
Xc6_57 top b6 cap_cmim w=3.2u l=3.2u
Xc6_58 top b6 cap_cmim w=3.2u l=3.2u
Xc4_14 top b4 cap_cmim w=3.2u l=3.2u
Xc5_28 top b5 cap_cmim w=3.2u l=3.2u
Xc5_29 top b5 cap_cmim w=3.2u l=3.2u
Xc6_59 top b6 cap_cmim w=3.2u l=3.2u
Xc6_60 top b6 cap_cmim w=3.2u l=3.2u
Xc6_61 top b6 cap_cmim w=3.2u l=3.2u
Xc4_15 top b4 cap_cmim w=3.2u l=3.2u
Xc3_07 top b3 cap_cmim w=3.2u l=3.2u
Xc6_62 top b6 cap_cmim w=3.2u l=3.2u
Xc5_30 top b5 cap_cmim w=3.2u l=3.2u
Xc5_31 top b5 cap_cmim w=3.2u l=3.2u
Xc6_63 top b6 cap_cmim w=3.2u l=3.2u

* Top-plate wiring estimate
Xw1 top vss cparasitic c=1.5f $ top-plate routing of the 3.2 um array

* Weight 64 drivers
* Every stage favours the edge that starts a step, while the reset edges stay strong
* enough to return the plate to vmid early in tracking. The vmid switch opens one gate
* after either bit line rises and the vss switch closes two gates after d, so a step
* never conducts from vmid to vss.
Xg6a g6 d6 vss vss sg13_lv_nmos w=4u l=0.13u $ vmid switch gate, about 0.2 pF
Xg6b g6 u6 vss vss sg13_lv_nmos w=4u l=0.13u
Xg6c g6m d6 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 $ closes the vmid switch about 100 ps into tracking
Xg6d g6 u6 g6m vdd sg13_lv_pmos w=12u l=0.13u ng=2
Xd6n dn6 d6 vss vss sg13_lv_nmos w=2u l=0.13u
Xd6p dn6 d6 vdd vdd sg13_lv_pmos w=6u l=0.13u
Xe6n dp6 dn6 vss vss sg13_lv_nmos w=4u l=0.13u
Xe6p dp6 dn6 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 $ drives the 32 um vss switch
Xu6n ua6 u6 vss vss sg13_lv_nmos w=4u l=0.13u
Xu6p ua6 u6 vdd vdd sg13_lv_pmos w=3u l=0.13u
Xv6n ub6 ua6 vss vss sg13_lv_nmos w=4u l=0.13u
Xv6p ub6 ua6 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
Xw6n un6 ub6 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 $ about 0.4 pF of vref switch gate
Xw6p un6 ub6 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8

* Weight 64 switches
* One vmid switch gated by the NOR of d and u replaces a series pair of twice the width,
* so a step charges half the gate and the plate carries half the junction.
Xs6g b6 dp6 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 $ about 25 ohm at ss_hot
Xs6r b6 un6 vref vref sg13_lv_pmos w=192u l=0.13u ng=32 $ about 27 ohm at ss_hot with 0.8 V of drive
Xs6m b6 g6 vmid vss sg13_lv_nmos w=60u l=0.2u ng=15 $ returns the MSB plate to vmid early in tracking

* Injection cancellation on vmid
* The vmid switch dumps its channel and overlap charge on vmid when it opens. Each cap
* takes the opposite edge of the same step, dp6 for a d step and ub6 for a u step, so
* vmid is not left to recover through its 50 ohm source.
Xk6d vmid dp6 cap_cmim w=2.1u l=2.1u
Xk6u vmid ub6 cap_cmim w=2.1u l=2.1u

* Weight 32
* The vmid switches of the lower weights have 2.25 um a unit (a series pair of 4.5 um below
* weight 16), because the plates they hold are kicked by every larger step and recover
* through them.
Xg5a g5 d5 vss vss sg13_lv_nmos w=4u l=0.13u $ vmid switch gate, about 0.25 pF
Xg5b g5 u5 vss vss sg13_lv_nmos w=4u l=0.13u
Xg5c g5m d5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xg5d g5 u5 g5m vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xd5n dn5 d5 vss vss sg13_lv_nmos w=2u l=0.13u
Xd5p dn5 d5 vdd vdd sg13_lv_pmos w=4u l=0.13u
Xe5n dp5 dn5 vss vss sg13_lv_nmos w=2u l=0.13u
Xe5p dp5 dn5 vdd vdd sg13_lv_pmos w=6u l=0.13u
Xu5n un5 u5 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ about 0.2 pF of vref switch gate
Xu5p un5 u5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xs5g b5 dp5 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
Xs5r b5 un5 vref vref sg13_lv_pmos w=96u l=0.13u ng=16 $ 3 um a unit, as on the MSB
Xs5m b5 g5 vmid vss sg13_lv_nmos w=72u l=0.2u ng=18 $ L=0.2 has the lowest on-resistance at a 0.4 V source

* Weight 16
Xg4a g4 d4 vss vss sg13_lv_nmos w=2u l=0.13u
Xg4b g4 u4 vss vss sg13_lv_nmos w=2u l=0.13u
Xg4c g4m d4 vdd vdd sg13_lv_pmos w=4u l=0.13u
Xg4d g4 u4 g4m vdd sg13_lv_pmos w=4u l=0.13u
Xd4n dn4 d4 vss vss sg13_lv_nmos w=1u l=0.13u
Xd4p dn4 d4 vdd vdd sg13_lv_pmos w=2u l=0.13u
Xe4n dp4 dn4 vss vss sg13_lv_nmos w=1u l=0.13u
Xe4p dp4 dn4 vdd vdd sg13_lv_pmos w=3u l=0.13u
Xu4n un4 u4 vss vss sg13_lv_nmos w=4u l=0.13u
Xu4p un4 u4 vdd vdd sg13_lv_pmos w=4u l=0.13u
Xs4g b4 dp4 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
Xs4r b4 un4 vref vref sg13_lv_pmos w=48u l=0.13u ng=8
Xs4m b4 g4 vmid vss sg13_lv_nmos w=36u l=0.2u ng=9

* Weight 8
Xd3n dn3 d3 vss vss sg13_lv_nmos w=1u l=0.13u
Xd3p dn3 d3 vdd vdd sg13_lv_pmos w=2.1u l=0.13u
Xu3n un3 u3 vss vss sg13_lv_nmos w=1.3u l=0.13u
Xu3p un3 u3 vdd vdd sg13_lv_pmos w=2.6u l=0.13u
Xs3g b3 d3 vss vss sg13_lv_nmos w=3u l=0.13u
Xs3r b3 un3 vref vref sg13_lv_pmos w=16u l=0.13u ng=4
Xs3m b3 dn3 m3 vss sg13_lv_nmos w=36u l=0.2u ng=9
Xs3q m3 un3 vmid vss sg13_lv_nmos w=36u l=0.2u ng=9

* Weight 4
Xd2n dn2 d2 vss vss sg13_lv_nmos w=0.7u l=0.13u
Xd2p dn2 d2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xu2n un2 u2 vss vss sg13_lv_nmos w=0.8u l=0.13u
Xu2p un2 u2 vdd vdd sg13_lv_pmos w=0.7u l=0.13u
Xs2g b2 d2 vss vss sg13_lv_nmos w=1.5u l=0.13u
Xs2r b2 un2 vref vref sg13_lv_pmos w=8u l=0.13u ng=2
Xs2m b2 dn2 m2 vss sg13_lv_nmos w=18u l=0.2u ng=4
Xs2q m2 un2 vmid vss sg13_lv_nmos w=18u l=0.2u ng=4

* Weight 2
Xd1n dn1 d1 vss vss sg13_lv_nmos w=0.4u l=0.13u
Xd1p dn1 d1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
Xu1n un1 u1 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xu1p un1 u1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xs1g b1 d1 vss vss sg13_lv_nmos w=0.8u l=0.13u
Xs1r b1 un1 vref vref sg13_lv_pmos w=4u l=0.13u
Xs1m b1 dn1 m1 vss sg13_lv_nmos w=9u l=0.2u ng=3
Xs1q m1 un1 vmid vss sg13_lv_nmos w=9u l=0.2u ng=3

* Weight 1
Xd0n dn0 d0 vss vss sg13_lv_nmos w=0.4u l=0.13u
Xd0p dn0 d0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
Xu0n un0 u0 vss vss sg13_lv_nmos w=0.4u l=0.13u
Xu0p un0 u0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
Xs0g b0 d0 vss vss sg13_lv_nmos w=0.4u l=0.13u
Xs0r b0 un0 vref vref sg13_lv_pmos w=2u l=0.13u
Xs0m b0 dn0 m0 vss sg13_lv_nmos w=4.5u l=0.2u
Xs0q m0 un0 vmid vss sg13_lv_nmos w=4.5u l=0.2u

* Reference decoupling, half of the channel's own
* Kept at 2 pF on each. Behind the 5 ohm and 50 ohm sources a larger cap only turns
* the dip into a slower tail (50 ohm x 8 pF is 0.4 ns).
Xdr1 vref vss cap_cmim w=36.5u l=36.5u
Xdm1 vmid vss cap_cmim w=36.5u l=36.5u

.ends cdac
