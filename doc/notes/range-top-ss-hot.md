# Range H top below 287 MHz at ss_hot

## What was seen
With the cap bank's fixed part at 3 + 3 floating units, range H reached 381 MHz at tt and 276 MHz
at ss_hot at code 0.

## Cause
The Gm cells add more capacitance at each node than the plan's 1 pF (drains of the wide loads and
cascodes, and the triode quad's gates on the driving node), and ss_hot has 0.74 times the typical
centre frequency.

## Fix
The fixed part is 2 + 2 units. Range H now reaches 299 MHz at ss_hot, and range L still starts at
41 MHz at ff_cold. The 4% margin at ss_hot rests on schematic wire loads, which is why the run with
the extracted integrator is on the pending list.

Figures are from `signoff sim` runs of the range bench on 2026-12-19 and from the clean-clone CI run of cfef5e8.
