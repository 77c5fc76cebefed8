# Record window of the whole-circuit benches

## Failure

The first ssb run at typical recorded from 10 ns and printed an image of -28.9 dBc and a C-IMD3 of -24.8 dBc. Every bin from the carrier minus eight to plus nine sat near -27 dBm, which is a transient in the record rather than an image.

## Cause

The codes reach the array only after the code table's two reset rows and the two register stages of the logic, near 11.5 ns with the baseband clock's first edge at 1.16 ns. The record from 10 ns held 2 ns of silence and the balun's start-up, so it was not one period of a steady tone.

## Fix

The ssb and fullcode records now start at 20 ns, which leaves about 8 ns (six balun time constants) after the first code, and the runs end at 72.3 ns. The leak bench keeps its zero-code record from 10 ns, since reset already gives zero code, and starts its full-scale record 10 ns after the switch.
