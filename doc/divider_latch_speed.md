# Divider latch speed at the slow corner

## Failure

The first divider used clocked-inverter latches with the data device at the rail, the clock device at the output, clock and data devices of equal width and a keeper at half the stack drive. At the slow corner (ss, 1.08 V, 85 C) it divided only up to about 3 GHz, far short of the 4.9 GHz clock.

## Cause

The internal clocks ckp and ckn, driven by 2 um input inverters, had edges close to a half period long. Each latch output also had to overcome its keeper while charging the next latch's full NMOS plus PMOS input, so a latch output moved only about 7 mV/ps and could stall near mid-rail.

## Fix

The input inverters are now 8/16 um. The clock devices sit at the rails at three times the data-device width, so the stack loses little drive and adds no drain capacitance at the output. The data devices, which are all the next latch sees, stay at 2/4 um, and the keeper went down to 0.4/0.8 um (it is 0.5/1.2 um now, so that the divider starts, see Divider start from power-up). A keeper any weaker (0.2/0.4 um at L = 0.2 um) stopped the divider at 5.5 GHz, because the keeper also speeds up the regeneration after the outputs cross. The result is given in Divider speed.
