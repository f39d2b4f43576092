# DAC settling bench read the start-up glitch

## Failure

After the MSB vmid path was widened, benches/cdac_settle.sp at tt printed msb_settle_ps = 10343. The deck starts with uic, so the kit buffer that drives d6 passes through 0.6 V within the first picoseconds, and the first rising crossing of d6 was taken as the MSB edge.

## Fix

The edge measure now starts at 8.5 ns, after tracking. With the DAC as committed, the same bench at tt gives 1206 ps for each side to settle within 0.8 mV and 345 ps for the difference of the two plates to settle within 1.6 mV. Each side settles slowly because the widened vmid pair disturbs vmid when it opens, which both plates see alike, so the comparator sees mostly the 345 ps figure.

The comparator load in this bench and in short_settle and stress is now 8.7 fF a side, the measured input of the comparator with its clock low. With the 4 um unit and the scaled vmid pairs the bench gives 1285 ps per side and 390 ps for the difference at tt.
