# Ready margin short at ff_hot with the drawn comparator

## Failure

With the extracted comparator in the converter, convert at ff_hot and 125 MS/s printed ready_margin_ps = 97.98, against at least 100 ps (hand run through `signoff sim`, 2026-12-20). On the schematic comparator the same run gave 121 ps in the CI run of commit 569ed6e.

## Cause

The extracted comparator puts 57 fF on each integration node, and its cycle at ff_hot grew from 551 to 633 ps. Every conversion at ff_hot is now forced (forced_fraction = 1, where it was 0), so the last decision often lands just before the timeout ends the conversion. The code output that it moves settles while the register closes, and strobe and ready came only two inverters after the register's delayed end.

## Fix

strobe now waits one kit delay gate (sg13g2_dlygate4sd1_1) after the register's delayed end, in place of the inverter that drove it. Tracking and the register window do not change.

| Run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| sequencer_timing ready_margin_ps, before | 169 | 262 | 276 | 131 |
| sequencer_timing ready_margin_ps, after | 192 | 297 | 311 | 144 |
| convert 125 MS/s ready_margin_ps, before | 158 | | | 98 |
| convert 125 MS/s ready_margin_ps, after | 173 | | | 112 |

All figures are hand runs through `signoff sim` of signoff/dogwood.toml on 2026-12-20 with the extracted comparator. The delay gate adds only 13 to 35 ps, so the margin at ff_hot stays close to its limit. A later capture, as in the attempts of cdac-step-settling.md, would need the register load itself held off.
