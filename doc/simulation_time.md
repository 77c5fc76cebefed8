# Simulation time of the whole circuit

## Failure

The whole circuit holds about 1,700 MOS devices (clock core 276, data delays 560, cells 880) and 22 kit buffers. The first ssb run at typical, with a 1 ps step cap, `reltol=1e-4` and ngspice's default sparse solver, had not finished after 30 CPU minutes, against a budget of 12 CPU minutes for the ssb bench at the slow corner.

## Cause

Every device is evaluated at every time point, and the 4.9 GHz clock with 25 ps edges forces small steps throughout the record. A 1 ps step cap and the tight relative tolerance doubled the number of points, and the sparse solver spent as long on the matrix as the models took.

## Fix

The configuration runs every bench with `method=gear klu` and the whole-circuit decks cap the step at 5 ps. A 12 ns stretch of the ssb bench at typical took these CPU times:

| Step cap | Tolerance | Solver | CPU for 12 ns |
|---|---|---|---|
| 5 ps | reltol 1e-4 | sparse | 6 min 34 s |
| 5 ps | default | KLU | 3 min 33 s |
| 10 ps | default | KLU | 2 min 54 s |

The 62.3 ns ssb run with a 5 ps cap, default tolerance and KLU took 18.6 CPU minutes at typical, and the 72.3 ns run with its later record 22.5 minutes. That is still about twice the budget, so every whole-circuit bench sets `minutes` in the configuration.

## Accuracy check

The 5 ps cap with the default tolerance was checked against a run with a 1 ps cap and `reltol=1e-4` (both with KLU, ssb at typical, the 62.3 ns version whose record from 10 ns still held the logic's start). The tight run took 66 CPU minutes.

| Figure | 5 ps, default tolerance | 1 ps, reltol 1e-4 |
|---|---|---|
| tone_dbm | 2.054 | 2.034 |
| image_dbc | -28.88 | -28.84 |
| cimd3_dbc | -24.81 | -24.82 |
| data_phase_ps | 42.2 | 41.0 |
| sign_lag_ps | 38.9 | 38.3 |

The image of the two runs agrees within 0.05 dB, inside the 0.5 dB that the check allows. Both records were dominated by the start-up transient, though, so the check was repeated on the 72.3 ns version with its record from 20 ns, against the ssb run at typical of the CI job (commit 5480f75). The tight run took 76 CPU minutes.

| Figure | 5 ps, default tolerance | 1 ps, reltol 1e-4 |
|---|---|---|
| tone_dbm | 1.512 | 1.518 |
| image_dbc | -49.25 | -47.81 |
| cimd3_dbc | -31.98 | -31.72 |
| data_phase_ps | 8.9 | 8.2 |
| sign_lag_ps | -9.3 | -9.6 |

Here the image differs by 1.4 dB, which fails the 0.5 dB check, and the production setting reads the better value. The image row and its stretch row are met under both settings, but the image figures of the whole-circuit benches can be about 1.5 dB optimistic near -48 dBc. A setting between the two (a 2 ps cap, or reltol 3e-4) has not been tried yet. Until one passes the check at an affordable CPU time, the check stands open in `signoff/pending`.
