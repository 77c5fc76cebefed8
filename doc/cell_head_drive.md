# Cell heads too weak at the slow corner

## Failure

In the first sizing of the new cell, the carrier chain stopped toggling at the slow corner (ss, 1.08 V, 85 C). The head output rose as a slow ramp that peaked at 0.92 V, the first chain stage swung only between 0.5 V and 1.1 V, and the chain output stayed low, so no pulse reached the power inverter. This was seen in a short single-cell deck (one weight-8 and one weight-1 cell, bench LO lines through 50 ohm, outputs on 0.5 pF and 200 ohm to vdd/2) run with `signoff sim` at slow. The deck was a design aid and is not kept in the project.

## Cause

A symmetric AOI22 has two devices in series in both networks. With 1.6u PMOS, 0.6u NMOS and equal enable devices, the head pulled up through the equal of a 0.8u PMOS and drove a first stage at a fan-out near four. The first stage then drove nine second-stage units at a fan-out near four as well, and at slow a 50 % signal with 204 ps half periods does not settle through such stages.

## Fix

The static enable devices are twice as wide as the LO devices, which speeds the head without loading the LO lines. The head has a PMOS to NMOS ratio of about 2.3 in its effective drive, and the chains have five stages at a fan-out of about 1.8 (three stages at a fan-out near three still left the pulses short at slow).
