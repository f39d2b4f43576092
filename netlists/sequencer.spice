* SAR logic group

.subckt sequencer clk speed pd cal cal_done outp outn trk sh clkc
+ bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ code7 code6 code5 code4 code3 code2 code1 code0 strobe ready vdd vss

* time the conversion and fire the comparator
Xtiming clk speed pd cal xp7 xn7 xp0 xn0 idle complete trk sample sample_b sh go stop rst_b ld ld_b strobe strobe_b timeout vdd vss timing
Xloop outp outn go stop clkc phase phase_b eval idle vdd vss loop

* place the MSB cell, armed for the whole conversion
Xbit7 outp outn eval rst_b bp7 bn7 xp7 xn7 vdd vss bitcell drive=1.5

* place later cells, each armed once the cell above has stored
Xarm6 phase_b bp7 bn7 rst_b foot6 eval vdd vss arm
Xbit6 outp outn foot6 rst_b bp6 bn6 xp6 xn6 vdd vss bitcell drive=1.5
Xarm5 phase_b bp6 bn6 rst_b foot5 eval vdd vss arm
Xbit5 outp outn foot5 rst_b bp5 bn5 xp5 xn5 vdd vss bitcell
Xarm4 phase_b bp5 bn5 rst_b foot4 eval vdd vss arm
Xbit4 outp outn foot4 rst_b bp4 bn4 xp4 xn4 vdd vss bitcell
Xarm3 phase_b bp4 bn4 rst_b foot3 eval vdd vss arm
Xbit3 outp outn foot3 rst_b bp3 bn3 xp3 xn3 vdd vss bitcell
Xarm2 phase_b bp3 bn3 rst_b foot2 eval vdd vss arm
Xbit2 outp outn foot2 rst_b bp2 bn2 xp2 xn2 vdd vss bitcell
Xarm1 phase_b bp2 bn2 rst_b foot1 eval vdd vss arm
Xbit1 outp outn foot1 rst_b bp1 bn1 xp1 xn1 vdd vss bitcell
Xarm0 phase_b bp1 bn1 rst_b foot0 eval vdd vss arm
Xbit0 outp outn foot0 rst_b bp0 bn0 xp0 xn0 vdd vss bitcell

* hold the code
Xreg bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn7 bn6 bn5 bn4 bn3 bn2 bn1
+ xn6 xn5 xn4 xn3 xn2 xn1 xn0 cal_done sample sample_b ld ld_b strobe_b
+ code7 code6 code5 code4 code3 code2 code1 code0 ready complete vdd vss register

* add wire loads
Xw_outp outp vss cparasitic c=3f
Xw_outn outn vss cparasitic c=3f
Xw_clkc clkc vss cparasitic c=3f
Xw_phase phase vss cparasitic c=2f
Xw_phase_b phase_b vss cparasitic c=2f
Xw_eval eval vss cparasitic c=3f
Xw_rst_b rst_b vss cparasitic c=3f
Xw_trk trk vss cparasitic c=3f
Xw_bp7 bp7 vss cparasitic c=3f
Xw_bn7 bn7 vss cparasitic c=3f
Xw_bp6 bp6 vss cparasitic c=3f
Xw_bn6 bn6 vss cparasitic c=3f
Xw_bp5 bp5 vss cparasitic c=2f
Xw_bn5 bn5 vss cparasitic c=2f
Xw_bp4 bp4 vss cparasitic c=2f
Xw_bn4 bn4 vss cparasitic c=2f
Xw_bp3 bp3 vss cparasitic c=2f
Xw_bn3 bn3 vss cparasitic c=2f
Xw_bp2 bp2 vss cparasitic c=2f
Xw_bn2 bn2 vss cparasitic c=2f
Xw_bp1 bp1 vss cparasitic c=2f
Xw_bn1 bn1 vss cparasitic c=2f

.ends sequencer
