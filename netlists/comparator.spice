* StrongARM comparator with offset trim
.subckt comparator inp inn clkc outp outn t5 t4 t3 t2 t1 t0 vdd vss

* clocked tail and input pair
xtail tail clkc vss vss sg13_lv_nmos w=10u l=0.2u ng=2 $ L=0.2 limits the current at ff_hot, which narrows the trim spread
xinp dp inp tail vss sg13_lv_nmos w=7.8u l=0.3u ng=4 $ L=0.3 for low Vth at 0.6 V, W*L for 3.6 mV pair sigma, W for 8.5 fF input
xinn dn inn tail vss sg13_lv_nmos w=7.8u l=0.3u ng=4 $ matched to xinp

* cross-coupled latch
xlnp lp ln dp vss sg13_lv_nmos w=1.5u l=0.2u ng=1 $ L=0.2 lowers Vth for regeneration at 1.08 V
xlnn ln lp dn vss sg13_lv_nmos w=1.5u l=0.2u ng=1 $ matched to xlnp
xlpp lp ln vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ short L gives the best gm/C near threshold
xlpn ln lp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matched to xlpp

* reset
xrlp lp clkc vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ with the equalizers, resets in 0.3 ns at ss
xrln ln clkc vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xrdp dp clkc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ restores the 36 fF integration node
xrdn dn clkc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xelp lp clkc ln vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ equalizer, clears the last decision's imbalance
xedp dp clkc dn vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ equalizer

* output inverters
* Each inverter is kept about twice as strong in its NMOS, against its PMOS, as the latch
* inverter, so it switches below the latch's metastable level (0.51 V at ss, 0.66 V at ff_hot)
* and a latch that hangs leaves both outputs low.
xonp outp lp vss vss sg13_lv_nmos w=2.3u l=0.2u ng=1 $ low-Vth pull-down sets the low switching point
xopp outp lp vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ drives the sequencer's 20 fF
xonn outn ln vss vss sg13_lv_nmos w=2.3u l=0.2u ng=1
xopn outn ln vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1

* trim drivers
* Every trim capacitor sees about the same driver resistance times capacitance (a few ps), so the
* bits keep their binary ratio at every corner. Bits 2 to 0 drive their inn-side capacitors
* straight from the input pin, whose kit buffer (sg13g2_buf_1) matches the 0.74u/1.12u inverter.
xi5n t5b t5 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ drives the largest trim capacitor, about 30 fF with its junctions, in a few ps
xi5p t5b t5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xj5n t5d t5b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xj5p t5d t5b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xi4n t4b t4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xi4p t4b t4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xj4n t4d t4b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xj4p t4d t4b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi3n t3b t3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi3p t3b t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xj3n t3d t3b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xj3p t3d t3b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi2n t2b t2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ matches the kit buffer on t2
xi2p t2b t2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xi1n t1b t1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ matches the kit buffer on t1
xi1p t1b t1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xi0n t0b t0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ matches the kit buffer on t0
xi0p t0b t0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

* trim capacitors
* Each bit k is a MOS capacitor of 2^k units (0.27u x 0.2u) on each integration node. A set bit
* pulls the inp-side source/drain low (inverted, large) and the inn-side high (off, small), so
* the trip point rises with the code. L=0.2 keeps the channel inverted to the end of integration at ss_cold.
* Bits 5 to 2 are drawn as 1.08 um fingers and bits 1 and 0 as one finger each. Every finger
* brings its own gate contact and device to the drawn dp and dn, so few wide fingers keep
* the node small and the extracted netlist short.
* The unit sets the reach to about 26 mV at ss_cold with the 11 fF of drawn wiring on each node,
* and keeps the step under 1.9 mV at ff_hot, where the reach is about 2.1 times larger.
xc5p t5b dp t5b vss sg13_lv_nmos w=8.64u l=0.2u ng=8
xc5n t5d dn t5d vss sg13_lv_nmos w=8.64u l=0.2u ng=8
xc4p t4b dp t4b vss sg13_lv_nmos w=4.32u l=0.2u ng=4
xc4n t4d dn t4d vss sg13_lv_nmos w=4.32u l=0.2u ng=4
xc3p t3b dp t3b vss sg13_lv_nmos w=2.16u l=0.2u ng=2
xc3n t3d dn t3d vss sg13_lv_nmos w=2.16u l=0.2u ng=2
xc2p t2b dp t2b vss sg13_lv_nmos w=1.08u l=0.2u ng=1
xc2n t2 dn t2 vss sg13_lv_nmos w=1.08u l=0.2u ng=1
xc1p t1b dp t1b vss sg13_lv_nmos w=0.54u l=0.2u ng=1
xc1n t1 dn t1 vss sg13_lv_nmos w=0.54u l=0.2u ng=1
xc0p t0b dp t0b vss sg13_lv_nmos w=0.27u l=0.2u ng=1
xc0n t0 dn t0 vss sg13_lv_nmos w=0.27u l=0.2u ng=1

* load capacitors
* Minimum-L MOS capacitors, always on, set the trim step. Their Vth is higher than the trim
* capacitors', so they lose more capacitance at ss_cold and narrow the step's spread over corners.
* Three 1.7 um fingers a side, for the same reason as the trim's wide fingers.
xbkp vss dp vss vss sg13_lv_nmos w=5.1u l=0.13u ng=3
xbkn vss dn vss vss sg13_lv_nmos w=5.1u l=0.13u ng=3

.ends comparator
