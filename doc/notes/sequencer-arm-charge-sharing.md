# Early arming from charge sharing at ff_hot

## Failure

With every conversion finishing before its timeout, the sequencer bench at ff_hot read 78 for an input at the centre of code 77. The residue fixture showed the DAC 24.6 mV off before the bit-1 comparison, which is the weight of bit 3 missing. A hand run found both outputs of cell 3 high (bn3 at 14.78 ns, bp3 at 14.86 ns) and cell 2 armed 85 ps after cell 3, before cell 3 had captured anything.

Each arm read the capture nodes xp and xn of the cell above through PMOS gates. An undecided capture node shares its charge with the stack below it whenever that side's comparator output is high for another bit, and the foot of an unarmed cell floats. With about 3 fF below a 6 fF node the capture node dropped by up to 0.45 V, and at ff_hot that turned on the next arm's PMOS. The early arm let two cells take one decision, and the dipped node of cell 3 then lost to the brief rise of the other comparator output at the start of regeneration.

## Fix

The arm now reads the driven outputs bp and bn of the cell above through NMOS devices, whose inverter filters the dip, and pulls an active-low node that a weak PMOS holds high. Its phase device sits on top, next to that node, so a decision above cannot share charge into it while the footer is on. The arm is cleared by rst_b and drives its foot through an inverter, so the separate rst net of the timing cell was removed.
