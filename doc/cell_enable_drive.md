# Cell enables settling slowly

## Failure

After a data change the select path kept a runt pulse and drifted for about 1.5 ns at the slow corner. The enables of the select head took 500 to 600 ps to swing, with a tail that lasted another nanosecond. This was seen in the short single-cell deck described in `doc/cell_head_drive.md`.

## Cause

Each enable drives the widened enable devices of two heads (about 20 fF), and the first enable gates were sized as unit logic (0.4u NMOS).

## Fix

The enable NAND2 gates have 1.2u NMOS and 1.6u PMOS, the load-only NOR2 has 0.6u NMOS and 2.4u PMOS, and the data inverters are 0.8u and 1.8u. The settling time of the enables after this change was not measured on its own. The Q pulses still shrank in the next run, which came from the carrier head (`doc/cell_carrier_head_match.md`).
