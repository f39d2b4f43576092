* dogwood converter top level

* The channel holds every block but the offset search, so that the sine benches can start it
* already trimmed.

.include bootstrap.spice
.include short.spice
.include cdac.spice
.include comparator.spice
.include bitcell.spice
.include arm.spice
.include loop.spice
.include timer.spice
.include timing.spice
.include register.spice
.include sequencer.spice
.include search.spice

.subckt channel vdd vss vinp vinn vref vmid clk speed pd
+ code7 code6 code5 code4 code3 code2 code1 code0 ready strobe
+ trim5 trim4 trim3 trim2 trim1 trim0 cal_short cal_done

* Sample onto the top plates
xsample_p vinp topp trk pd vdd vss bootstrap
xsample_n vinn topn trk pd vdd vss bootstrap
xshort topp topn sh pd vmid vdd vss short

* Merged-capacitor DAC, bit cell n drives weight 2^(n-1)
xdac_p topp bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn7 bn6 bn5 bn4 bn3 bn2 bn1 vref vmid vdd vss cdac
xdac_n topn bn7 bn6 bn5 bn4 bn3 bn2 bn1 bp7 bp6 bp5 bp4 bp3 bp2 bp1 vref vmid vdd vss cdac

* Compare with the trimmed offset
xcompare topp topn clkc outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss comparator

* Sequence the bits, time the conversion, hold the code
xsequence clk speed pd cal_short cal_done outp outn trk sh clkc
+ bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ code7 code6 code5 code4 code3 code2 code1 code0 strobe ready vdd vss sequencer

.ends channel

* Converter: the channel and its offset search
.subckt dogwood vdd vss vinp vinn vref vmid clk speed pd
+ code7 code6 code5 code4 code3 code2 code1 code0 ready cal_done
xchannel vdd vss vinp vinn vref vmid clk speed pd
+ code7 code6 code5 code4 code3 code2 code1 code0 ready strobe
+ trim5 trim4 trim3 trim2 trim1 trim0 cal_short cal_done channel

* Search the trim code at wake-up
xsearch pd strobe code7 trim5 trim4 trim3 trim2 trim1 trim0 cal_short cal_done vdd vss search_logic
.ends dogwood
