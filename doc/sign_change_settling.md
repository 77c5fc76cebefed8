# LO edge drift after a sign change

## Failure

After a change of sign_i or sign_q the edges of the newly routed LO lines drift before they settle. In the first cut, at the slow corner, the first rising edge at the farthest cell was 15 to 17 ps off, the second about 2 ps, and the drift fell below 0.5 ps only after three to four LO periods.

## Cause

At the slow corner the selector's internal nodes were too slow for a 204 ps half period. The NAND2 outputs rose in 101 ps (10 to 90%) and the NAND4 outputs in 144 ps, and the NAND4 outputs swung only from 0.04 to 1.07 V. Each edge therefore started where the previous one had stopped, so a disturbed edge echoed into the following periods and shrank by about seven times per period. The decode was not the cause, because c1 to c4 settle within about 400 ps at slow. The deselected NAND2 outputs were not the cause either, although they ride up to 100 mV above vdd when their select pull-up is weak.

## Fix

The pull-ups of both selector gates were widened against their stacks (NAND2 phase PMOS 5.75 um, NAND4 PMOS 8 um with two fingers), the select PMOS that holds a deselected NAND2 output was raised to 5 um, and the first LO buffer stage was cut to 2.5/5.5 um. The NAND4 output now takes 104 ps each way at slow and reaches both rails.

| Light array load (NAND3 gates and line only), slow | First new edge | Second | Third |
|---|---|---|---|
| First cut | 14 to 17 ps | 1.7 to 2.4 ps | 0.2 to 0.9 ps |
| After the fix | 8 to 10 ps | 0.3 to 0.5 ps | below 0.1 ps |

The first new edge still depends on when the select lines switch against the LO phase, and the testbench changes the signs at an arbitrary phase.

## Open point with the real array

With the real dac_array as the load, a quad testbench with 1.6 ns states saw the edges at slow still move by up to 9.5 ps from two LO periods after a change, about 2 ps per period (0.06 ps at typical, 0.13 ps at fast). The light load does not show this, so the cause lies in the array environment and is still open. The quad testbench therefore keeps 3 ns per sign state and measures from 2.2 ns into each state.
