# LO edge drift after a sign change

## Failure

After every change of sign_i or sign_q the edges of the newly routed LO lines drift before they settle. At the slow corner the first rising edge at the selector output is off by about 15 ps, the second by about 2 ps, and the drift is below 0.5 ps only after three to four LO periods. After power-up the lines need about 2 ns to settle. With 2 ns per sign state the quad testbench read these drifting edges and reported a quadrature error of 10 ps at slow.

## Cause

The active NAND2 output settles within about one LO period, while the NAND4 delay moves by 10 ps over three periods. The decode drive was raised (c1 to c4 settle within about 400 ps at slow) and the NAND2 stack order was swapped, and neither removed the drift, so the cause is still open. The bias of the deselected NAND2 outputs, which ride 50 mV above vdd from the coupling of their toggling phase inputs, is the next suspect.

## Workaround in the testbench

The quad testbench holds each sign state for 3 ns and measures from 2.2 ns into each state, so its figures describe the settled lines. The drift itself counts against the sign lag and C-IMD3 budgets, and it must be cut before the ssb testbench can meet them.
