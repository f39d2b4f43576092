# Timeout spread over the corners

## Failure

The first timeout was an RC started by conv. Its delay ran from 3.2 ns at ff_hot to 7.7 ns at ss_hot with the sequencer bench, because the whole 5.6 ns came from a kit resistor, a MIM capacitor and an inverter threshold. At ff_hot it fired together with the eighth decision, and at ss_hot it left 0.3 ns of tracking.

## Fix

The RC now starts at the falling edge of clk while a conversion runs, so about 4 ns of the timeout comes from the clock itself and only the remaining 1.6 ns (3.2 ns at speed 0, where the second capacitor is switched in) spreads with the corner.

## Second fix

The RC after the falling edge still spread with the resistor, the capacitor and a slow ramp into an inverter, and its output had to be cleared at the next conversion. The timeout is now a chain of two kit delay gates (sg13g2_dlygate4sd3_1 and sg13g2_dlygate4sd2_1) from the falling edge of clk, masked by clk and by the conversion state. It spreads only with gate delay. The sequencer bench gave the figures in sequencer-design.md.

## Later timeout tried

At tt the chain fires at 4.77 ns, before the seventh decision at about 5.1 ns, so every conversion there is forced with bit 1 pending. One more delay gate in the chain (private copies of the sequencer, sequencer_timing at tt and ss_hot) moved the timeout to 4.89 ns (sg13g2_dlygate4sd1_1) or 4.94 ns (sg13g2_dlygate4sd2_1) at tt, but to 5.35 and 5.42 ns at ss_hot, where tracking fell to 1.75 and 1.68 ns against 1.8 ns. Neither reaches the seventh decision at tt, so the chain was kept, and speed low now adds two gates that only the 62.5 MS/s timeout sees.
