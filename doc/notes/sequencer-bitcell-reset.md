# Slow bit-cell reset spoiled the sample

## Failure

In a hand run of the whole converter at tt (trim fixed at 32, cal_done held high, constant input of +0.597 V), the sampled top-plate difference was 662.8 mV against 596.9 mV at the input, 66 mV or about ten LSB too high. The bit cells took about 700 ps after rst to clear bp and bn, because their precharge PMOS were 0.3 um long-channel devices. The DAC bottom plates then returned to vmid about 1.3 ns into tracking, and the top plates and the 50 ohm source were still ringing at the sampling edge.

## Fix

The precharge PMOS are now 1 um wide at minimum length. The same run gave a sampled difference within 0.1 to 0.3 mV of the input. Leakage through the wider precharge device into a stored-low node stays below about 7 mV over 16 ns at ff_hot, by the leakage figures in the sequencer notes.
