# LO edges and buffer power

## Failure

At the slow corner the LO edges at the farthest cell are about 50 ps (10 to 90%), against at most 35 ps. At the typical corner they are 32 ps. The LO buffers already draw about 7 mW at typical, against a 5 mW budget.

## Cause

A 10 to 90% edge of 35 ps into 0.11 pF at the slow corner needs a last stage of about 35/80 um, about 1.5 times the present 24/56 um. Every stage before it then grows by the same factor, and the switched capacitance of the chain itself (gates and drains, about 350 fF per line) is already three times the line load. A first try at 32/72 um lowered the slow edge only to 44 ps because the taper stages stayed slow, and it raised the buffer power to 9.3 mW at typical and pushed the duty error at slow to 2.5%.

## Status

The present sizes keep the duty error at typical near 0.5% and the power near 7 mW. Meeting 35 ps at slow with four stages costs about 10 mW in the LO buffers. The load figure of 0.11 pF per line is the stand-in load of the quad testbench, and it will be rechecked with the array netlist.
