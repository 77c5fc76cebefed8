Design review findings
======================

The plan was broken by reviewers who had only the requirements and the plan, and the
architecture was fixed before the first circuit. A second reading of the plan added the
cases S1 and S2. The table keeps each finding with its failing case, how severe it is,
the fix, and the test or run that covers it now. Where the covering run comes with a
later part, the table says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At the slow corner each divider latch drove four selector inputs, the next latch
       and a keeper (about 75 fF), so D to Q took longer than the 102 ps half period and
       the divider stopped.
     - Blocks every row at slow
     - Four identical output buffers, so each latch drives only the next latch and one
       buffer.
     - ``make divider`` gives 6.0 GHz at slow (``doc/divider_speed.md``). The function row
       at slow fails for another reason, the cells' pulses (``doc/slow_corner.md``).
   * - R2
     - A sign change passes decode, NAND2, NAND4 and the LO buffer while a magnitude
       passed one buffer, so the sign arrived one to one and a half LO periods late and
       C-IMD3 lost its margin.
     - Costs C-IMD3 margin
     - ``data_delay`` on every magnitude line, a replica of the sign path.
     - ``ssb.sign_lag_ps`` at every corner (row ``sign_lag``) and the ``cimd3`` row.
   * - R3
     - Data timing adds in amplitude to the clock error. Data changing on a quarter
       boundary alone gives -44 dBc, and the data phase drifted about 130 ps between
       corners.
     - Blocks the image row
     - Baseband clock phase set once for mid-pulse data at typical, with ``data_delay``
       tracking the LO path.
     - ``ssb.data_phase_ps`` (row ``data_phase``) and the ``image`` row at every corner.
   * - R4
     - The mismatch budget of 1.5 ps one sigma failed a fixed set of eight seeds with
       15 to 35 % probability.
     - Can block ``image_mismatch``
     - One sigma of 1.1 ps, with L above minimum in the clock core where length spread
       dominates.
     - The ``image_mismatch`` row runs eight fixed-seed samples of ``ssb``. Its worst sample
       is -29.1 dBc with every clock-core gate at minimum length, so the row is open
       (``doc/image_mismatch.md``). The quad bench under mismatch as a make target comes
       with the mismatch work.
   * - R5
     - A pulse-width error counts once in a merged pulse and twice in a separate pair,
       and stage asymmetry could reach 10 to 14 ps.
     - Can block C-IMD3
     - Pulse width at the power inverters within 4 ps of a quarter period.
     - ``cell.pulse_err_ps`` (row ``pulse_width``) and the ``cimd3`` row.
   * - R6
     - Cell logic scaled with weight loads each LO line with 0.42 pF and pushes supply
       power to about 58 mW.
     - Blocks ``supply_power``
     - NAND3 and NAND2 at unit size in every cell, only the drivers and power stage
       scale.
     - ``fullcode.supply_mw`` (row ``supply_power``) and the quad bench with the array's
       LO load.
   * - R7
     - A model with only clock errors and weights misses the transistors' image by 5 to
       11 dB.
     - Blocks ``model_image``
     - The model takes edges per sign state, pulse widths, delays, weights, data phase
       and sign lag from block runs.
     - Comes with the model (``model_image`` and the ``model_blocks`` bench are pending).
   * - R8
     - Errors after the selector turn into C-IMD3, and a 0.5 % I against Q duty
       difference already gives -38.5 dBc.
     - Costs margin
     - I lines against Q lines within 0.2 % duty, and every line's edges printed.
     - ``quad.iq_duty_diff_pct`` (row ``lo_iq_duty``), ``quad.duty_err_pct`` and the
       ``cimd3`` row.
   * - R9
     - Spectral records were short and not coherent, so the carrier had no bin.
     - Rows not measured as defined
     - Every record is 128 LO periods after 10 ns of settling, and ``model/spectrum.py``
       refuses a short or non-whole record.
     - ``tests/test_spectrum.py`` and the ``peak_power``, ``supply_power`` and
       ``lo_leakage`` rows.
   * - R10
     - From an all-zero start the divider is symmetric and its start rests on rounding.
     - Can fail function at a corner
     - An initial condition on one master-latch node in every deck.
     - ``div_start_ns`` in every whole-circuit bench at every corner (rows
       ``div_start_*``).
   * - R11
     - At codes such as (63, 1) and (62, 62) a small cell sits at a rail while the top
       plate swings, and the fast corner's rail is itself 1.32 V.
     - Blocks the 1.32 V requirement
     - Stress bench over the worst codes at every corner, with capacitor size and top
       plate bias chosen against it.
     - ``stress.device_vmax_v`` (row ``device_vmax``).
   * - R12
     - The switch resistance was left out of the output power.
     - Costs margin
     - About 80 ohm differential at the array.
     - ``peak_power`` row at slow.
   * - R13
     - CI needed about 270 CPU minutes against a 30-minute aim.
     - Threatens the CI time
     - 10 ns settling, only needed nodes saved, ``minutes`` on each long bench.
     - CPU minutes per bench in the README.
   * - S1
     - With a resistively fed centre tap the top plates follow the array's common-mode
       pulses. At (62, 0), which the stress codes missed, the weight-1 capacitor sees
       about 1.47 V at the fast corner, and the tap had no bias port.
     - Blocks the 1.32 V requirement
     - (62, 0) and (0, 62) added to the stress codes. The array makes the tap bias at
       port ``vcm`` (a kit resistor divider with a MIM decoupling capacitor on the tap),
       and a MIM shunt at ``outp`` and ``outn`` slows the top-plate edges. The row is still
       unmet (see ``doc/device_voltage.md``).
     - ``stress.device_vmax_v`` (row ``device_vmax``, in ``signoff/pending``).
   * - S2
     - A power inverter that carries the load current backwards pulls its drain past a
       rail, so on a 1.32 V rail the other device sees more than 1.32 V whatever its
       size. Drivers and clock gates were left out of the measurement.
     - Blocks the 1.32 V requirement
     - None yet. An internal rail for the power stage needs a regulator, which brings
       stability and start-up rows, and the measurement still covers the power stage
       and coupling capacitors alone.
     - ``stress.device_vmax_v`` (row ``device_vmax``, in ``signoff/pending``).
