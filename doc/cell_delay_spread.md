# Cell delay against weight

## Failure

On the cell bench at typical the weight-1 cell's bottom plate follows its LO edge 308 ps later, against 283 ps for the weight-8 cells, 25.7 ps of spread against a row of 10 ps (`signoff sim signoff/txdac.toml cell --corner typ --samples 0`, schematic). At fast the spread is 15.1 ps.

## Cause

The chain stages scale with weight through the finger count, and a single-finger device has about twice the drain junction per width of an eight-finger one. In a two-cell deck (weight 8 and weight 1, balun load) every chain stage of the weight-1 cell ran 4 to 6 ps slower at the same fan-out, and its first stage 4 ps slower because the gate-only pads load it more than the same width of inverter inputs.

## Fix tried

Sizing the stages after the first as weight plus 0.7, then weight plus two, cut the weight-1 lag in the two-cell deck from 38 ps to 31 and 22.5 ps. The gap that remains is per stage and does not shrink with a larger size. Still open: give the small cells two fingers a device, or replace the pads with inverter inputs whose outputs are left open.
