* SAR logic group

.subckt sequencer clk speed pd cal cal_done outp outn trk sh clkc
+ bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ code7 code6 code5 code4 code3 code2 code1 code0 strobe ready vdd vss

Xtiming clk speed pd cal xp0 xn0 conv fin trk sh go rst rst_b strobe strobe_b vdd vss timing
Xloop outp outn go clkc hold vdd vss loop

* MSB cell is armed from the start of conversion
Xbit7 outp outn vss rst_b bp7 bn7 xp7 xn7 vdd vss bitcell

* later cells, each armed by the cell above
Xarm6 hold xp7 xn7 rst foot6 vdd vss arm
Xbit6 outp outn foot6 rst_b bp6 bn6 xp6 xn6 vdd vss bitcell
Xarm5 hold xp6 xn6 rst foot5 vdd vss arm
Xbit5 outp outn foot5 rst_b bp5 bn5 xp5 xn5 vdd vss bitcell
Xarm4 hold xp5 xn5 rst foot4 vdd vss arm
Xbit4 outp outn foot4 rst_b bp4 bn4 xp4 xn4 vdd vss bitcell
Xarm3 hold xp4 xn4 rst foot3 vdd vss arm
Xbit3 outp outn foot3 rst_b bp3 bn3 xp3 xn3 vdd vss bitcell
Xarm2 hold xp3 xn3 rst foot2 vdd vss arm
Xbit2 outp outn foot2 rst_b bp2 bn2 xp2 xn2 vdd vss bitcell
Xarm1 hold xp2 xn2 rst foot1 vdd vss arm
Xbit1 outp outn foot1 rst_b bp1 bn1 xp1 xn1 vdd vss bitcell
Xarm0 hold xp1 xn1 rst foot0 vdd vss arm
Xbit0 outp outn foot0 rst_b bp0 bn0 xp0 xn0 vdd vss bitcell

Xreg bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 cal_done fin strobe_b
+ code7 code6 code5 code4 code3 code2 code1 code0 ready vdd vss register

.ends sequencer
