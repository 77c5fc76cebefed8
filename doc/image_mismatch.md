# Image under mismatch

## Failure

The eight fixed-seed mismatch samples of the ssb bench at typical (the `image_mismatch` row of `signoff run signoff/txdac.toml`, schematic) gave images of -44.1, -35.7, -32.6, -33.2, -33.1, -41.5, -29.1 and -42.8 dBc. The worst, -29.1 dBc, misses the -30 dBc row. The nominal run gives -49.2 dBc.

## Cause

Every gate of the clock core is at the minimum length of 0.13 um, chosen for speed at the slow corner. The architecture's mismatch budget asks for about 0.27 ps of delay spread per gate, and a small minimum-length gate spreads several times more, mostly through its length, which width does not shrink. The spread also moves the data phase at the cells by up to 18 ps between samples.

## Fix

Not made yet. The divider, selector and LO buffer gates whose spread dominates get L above minimum, with widths raised to keep the slow-corner toggle rate and edges. The quad bench under mismatch, as a make target, will show each gate's share before the ssb samples are run again.
