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

Here the image differs by 1.4 dB, which fails the 0.5 dB check, and the production setting reads the better value.

## Convergence of the image

The image is 0.4 % of the tone, so it needs a far smaller numerical error than the waveform. The check was therefore run again with both integration methods at tight settings, on the 72.3 ns ssb bench at typical with the baseband clock as a PWL (first circuit, schematic, KLU). Each run was a `signoff sim` of a copy of the deck with its own step cap and options, on one thread, with six to ten runs sharing the 8 cores. The trapezoidal run at 10 ps took 16.3 CPU minutes here and 16.4 on a quieter machine earlier, so the sharing changed the CPU times little.

| Method | Step cap | reltol | image_dbc | tone_dbm | cimd3_dbc | data_phase_ps | CPU minutes |
|---|---|---|---|---|---|---|---|
| gear | 1 ps | 1e-4 | -47.80 | 1.518 | -31.72 | 7.81 | 85.9 |
| trap | 1 ps | 1e-4 | -47.77 | 1.518 | -31.71 | 7.83 | 85.6 |
| gear | 2 ps | 1e-4 | -47.95 | 1.517 | -31.76 | 7.60 | 50.2 |
| trap | 2 ps | 1e-4 | -47.77 | 1.517 | -31.72 | 7.70 | 48.7 |
| trap | 5 ps | 1e-3 | -48.28 | 1.513 | -31.79 | 7.49 | 23.9 |
| trap | 7 ps | 1e-3 | -48.51 | 1.509 | -31.88 | 6.87 | 20.7 |
| trap | 10 ps | 3e-4 | -48.14 | 1.511 | -32.05 | 7.94 | 26.8 |
| trap | 10 ps | 1e-3 | -49.57 | 1.500 | -31.93 | 6.56 | 16.3 |

The two methods agree within 0.03 dB at 1 ps, and trapezoidal integration gives the same image at 2 ps, so the converged image of this record is -47.78 dBc. Within 0.5 dB of it lie trapezoidal at 10 ps with reltol 3e-4 (0.36 dB, 26.8 CPU minutes) and, just at the edge, trapezoidal at 5 ps (0.50 dB, 23.9 CPU minutes). No setting within 0.5 dB comes near the budget of 14 CPU minutes for a 72 ns run, and the CI job would then need about 100 minutes.

CI therefore runs the cheapest setting, trapezoidal integration with a 10 ps cap at the default tolerance (`method=trap klu` and `tran 5p STOP 0 10p`). It reads the image 1.8 dB better than the converged value, and tone, C-IMD3, data phase and sign lag within 0.2 dB, 0.3 dB, 1.3 ps and 0.3 ps. The image figures of the whole-circuit benches can therefore be up to about 1.8 dB optimistic, and `timestep_check` stays open in `signoff/pending` with that offset.

In the CI job at commit 06f94ad, with the new data_delay and top-plate bias, the 72 to 75 ns whole-circuit runs took 13.3 to 17.1 CPU minutes (14.2 to 14.6 at typical), the 126 ns leak runs 21.4 to 27.6, and the whole job 55.7 minutes of wall time on 8 cores (README, section Run time).
