# Image under mismatch

## Failure

The eight fixed-seed mismatch samples of the ssb bench at typical (the `image_mismatch` row of `signoff run signoff/txdac.toml`, schematic) gave images of -44.1, -35.7, -32.6, -33.2, -33.1, -41.5, -29.1 and -42.8 dBc. The worst, -29.1 dBc, missed the -30 dBc row. The nominal run gave -49.2 dBc.

In the CI job at commit 06f94ad, with the new data_delay, top-plate bias and balun and trapezoidal integration at a 10 ps cap, the same eight samples read -40.6, -38.8, -31.4, -34.6, -32.4, -40.2, -30.04 and -48.8 dBc, so the row is met by 0.04 dB. The integration setting can read the image up to about 1.8 dB optimistic (`doc/simulation_time.md`), so the margin is not real yet.

## Cause

Every gate of the clock core is at the minimum length of 0.13 um, chosen for speed at the slow corner. The architecture's mismatch budget asks for about 0.27 ps of delay spread per gate, and a small minimum-length gate spreads several times more, mostly through its length, which width does not shrink. The spread also moves the data phase at the cells by up to 18 ps between samples.

## Fix

Not made yet, and still needed for margin. The divider, selector and LO buffer gates whose spread dominates get L above minimum, with widths raised to keep the slow-corner toggle rate and edges. The quad bench under mismatch, as a make target, will show each gate's share before the ssb samples are run again.
