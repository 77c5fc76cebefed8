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
     - The ``image_mismatch`` row runs eight fixed-seed samples of ``ssb``. With every
       clock-core gate still at minimum length its worst sample read -29.1 dBc at commit
       5480f75 and -30.04 dBc at commit 06f94ad, which meets the row by less than the
       integration setting's possible optimism (``doc/image_mismatch.md``). ``make mismatch``
       runs the quad bench under the same eight seeds, one gate group at a time. No group
       dominates, and five attempts with longer or stronger devices moved its image by at
       most 0.5 dB, so the margin is still not there.
   * - R5
     - A pulse-width error counts once in a merged pulse and twice in a separate pair,
       and stage asymmetry could reach 10 to 14 ps.
     - Can block C-IMD3
     - Pulse width at the power inverters within 4 ps of a quarter period.
     - The ``cimd3`` row, and ``cell.cimd3_est_dbc`` (row ``cell_cimd3_est``), which holds a
       width error through its effect on the cells' phasors. The width row left with R36.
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
     - A power-up leaves both latch halves equal, which the loop keeps at slow. Decks hid
       it with an initial condition.
     - Blocks every row at slow
     - Keepers 0.5/1.2 um, one 1 % wider. No deck sets an initial condition.
     - Rows ``startup_*`` and ``div_start_*`` (``doc/divider_start.md``).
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

Second reading
--------------

The first circuit's block benches were run again with plots of the cell chains, the
ssb bench at typical was rerun in full, and the revised plan was read against the
specification with an ideal-switch model of the new cell. These findings came out of
that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - At the slow corner the 102 ps pulses die at the first and second driver stages of
       every cell, weight 8 included.
     - Blocks function, power, image and C-IMD3 at slow
     - The 25 % product is formed in the pre-driver, and every stage before it carries
       50 % signals.
     - Not fixed yet. The cell that forms the pulse at its pre-driver was tried and
       missed its rows (``doc/cell_local_pulses.md``). The ``cell`` bench at slow and the
       ``function``, ``peak_power``, ``image`` and ``cimd3`` rows at slow stay open.
   * - R15
     - The merged-pulse window opened at slow before the data reached the cells.
     - Mis-measures widths at slow
     - Windows open at least two LO periods after the data are seen at the cell.
     - The ``cell`` bench opens every window two LO periods after the data reach the
       cells, and stops with no figure when a window holds no pulse (at slow, where the
       single pulses die).
   * - R16
     - Weights were read while the envelope still rose (7.55 for 8).
     - Feeds wrong weights to the model
     - Weights averaged over settled periods.
     - The ``cell`` bench reads each weight from the fundamental of one settled period,
       the fourth after the data arrive (``cell.weight_w8`` and the others, no row).
   * - R17
     - vcm sat at 0.453 vdd, settled in 4.7 ns, stepped 0.15 V on a code change and rippled
       0.14 V peak through 3.8 pF.
     - Raises device voltage
     - A stiffer top-plate bias with more MIM decoupling.
     - ``leak.vcm_step_mv`` and ``leak.vcm_ripple_mv`` (rows ``vcm_step`` and
       ``vcm_ripple``) at every corner.
   * - R18
     - The stress bench missed the shunt and vcm capacitors, the drivers and clock gates,
       and full-amplitude sign changes.
     - Leaves the 1.32 V requirement unmeasured
     - Device voltage from three benches over every device, with sign changes in the
       stress codes.
     - ``stress.device_vmax_v`` (rows ``device_vmax`` and ``device_vmax_stress_typ_slow``) and
       ``quad.vmax_core_v`` (``device_vmax_quad`` and its twin), and ``cell.vmax_cell_v``
       (``device_vmax_cell`` and its twin) over every array gate, power inverter and capacitor.
       All six stand open in ``signoff/pending``.
   * - R19
     - The balun resonated 0.84 pF while the array presented 1.32 pF, so the array saw
       69 ohm at -30 degrees.
     - Costs about 1 dB of output power
     - The balun resonates the array's own capacitance, shunt included.
     - ``load.load_phase_deg`` (row ``load_phase``) and ``peak_power`` at slow.
   * - R20
     - The delay from LO edge to bottom plate grew from 289 to 319 ps from weight 8 to 1.
     - Costs C-IMD3
     - Equal first-stage load in every cell.
     - ``cell.delay_spread_ps`` (row ``cell_delay_spread``), open at 57.7 ps at typical with
       the first cell. The tried cell read 25.7 ps (``doc/cell_local_pulses.md``).
   * - R21
     - The Q pulse was 2 ps longer than the I pulse while ``cell_iq_skew`` compared leading
       edges in one sign state.
     - Hides an image or C-IMD3 term
     - Both edges in all four sign states.
     - ``cell.iq_skew_ps`` (row ``cell_iq_skew``), now the phase of Q against I from the
       phasors in all four sign states, which holds both edges. It reads 0.03 ps at typical
       and 54.2 ps at slow, where the first cell's single pulses die.
   * - R22
     - Single 25 % pulses lost 11 ps against merged ones, and C-IMD3 read -32.0 dBc.
     - Uses the C-IMD3 margin
     - As R14, with the width term D held within 3 ps.
     - The ``cimd3`` row and ``cell.cimd3_est_dbc`` (row ``cell_cimd3_est``), which replaced
       the D row (R36).
   * - R23
     - A pulse baseband clock made each data change late by up to one time step.
     - Biases the data phase and image
     - The baseband clock is a PWL with a point at mid-swing.
     - ``benches/txdac_bench.spice``; ``data_phase`` row and the integration check.
   * - R24
     - Gear at a 5 ps cap read the image 1.4 dB better than a tight reference.
     - Image figures optimistic
     - An integration setting chosen against a converged image.
     - ``doc/simulation_time.md`` and ``timestep_check`` in ``signoff/pending``.
   * - R25
     - An input duty error d gives d x 204 ps of quadrature error, and every bench uses an
       exact 50 % clock.
     - Can cost the image row in use
     - The datasheet states the input duty that the image rows need.
     - Not covered yet. The input-duty sweep comes with the datasheet.
   * - R26
     - A carrier head with two enabled branches on one line starts merged pulses 3.5 to
       8 ps early.
     - Blocks C-IMD3 at slow
     - One toggling branch in every data state.
     - The ``cimd3`` and ``cell_cimd3_est`` rows. The cell in the array has no heads, so the
       case applies to the carrier-and-select cell of ``doc/cell_fundamental.md``, whose
       carrier head has one toggling branch.
   * - R27
     - A pre-driver at fan-out 3 loses 5 to 8 ps of single-pulse width at slow.
     - Blocks C-IMD3 and the width rows at slow
     - Pre-driver fan-out about 1.5, with the supply also read at (63, 0).
     - ``leak.supply_fs_mw`` (row ``supply_power_fs``). The pre-driver part comes with the
       rebuilt cell.
   * - R28
     - A fixed first stage driving a weight-scaled second stage spreads the cell delays
       by 17 to 45 ps.
     - Blocks the delay-spread row
     - Gate-only padding gives the first stage one load in every cell.
     - As R20.
   * - R29
     - Singles 4 ps narrow with merged pulses 4 ps wide meet the width row but give C-IMD3
       of -32.4 dBc.
     - Rows pass while C-IMD3 fails
     - Rows on D (3 ps) and on the merged centre (1 ps).
     - The ``cimd3`` row and ``cell_cimd3_est``, which holds D and the merged centre through
       the cells' phasors (R36).
   * - R30
     - The new cell brings the whole circuit to about 1,500 MOS, and CI to 67 to 93 minutes.
     - Threatens the CI time
     - MOS and CPU budgets, and the integration check first.
     - CPU minutes per bench and corner, and the CI wall time, in the README.
   * - R31
     - The a and b roles swap with the sign state, so an a/b skew makes C-IMD3.
     - Misplaces a term
     - C-IMD3 budget line, and widths taken per sign state.
     - As R21. The cell bench takes every width per sign state; the model that uses them
       comes later.
   * - R32
     - At (62, 62) the top-plate slew kicks a held drain by 0.122 V through a 12 ps unit
       time constant.
     - Blocks device voltage at typical
     - Not made. A 9 ps switch in the first cell moved the worst pair at typical by 4 mV on
       a short array deck, because it steepens the top-plate edges too
       (``doc/device_voltage.md``).
     - ``stress.device_vmax_v`` at typical and slow (row ``device_vmax_stress_typ_slow``,
       open at 1.369 V).
   * - R33
     - The C-IMD3 budget had one duty term where two apply.
     - Leaves 0.5 dB at the limits
     - Both terms in the budget.
     - Rows ``lo_duty``, ``lo_iq_duty`` and ``cimd3``.
   * - R34
     - A row pending at fast stops gating typical and slow too, and one row can't read three
       benches.
     - Leaves device voltage ungated
     - Three device-voltage rows at every corner, each with a twin at typical and slow.
     - The twin rows of the stress, quad and cell benches in CI.
   * - R35
     - Only the whole ssb bench measured the data phase and sign lag.
     - Blocks the model's agreement
     - A short deck of its own gives both.
     - ``benches/phase.spice``. The model that reads it comes later.

Third reading
-------------

A short-deck study of three cell topologies, the 16 static codes of the ssb record held on
the whole array, and the project's notes on layout, mismatch and simulation time were read
against the third version of the plan. These findings came out of that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - Pulse widths from 50 % crossings did not predict C-IMD3. The first cell read
       D = 54.7 ps on the full-array cell bench while its static codes gave about -32 dBc,
       and the 907b9a8 cell was set aside on its width rows although its phasors were the
       better ones.
     - The cell rows neither predicted nor gated C-IMD3
     - Cells are judged by their phasors I, Q and B in each sign state, through the array
       model (``model/array_model.py``). The rows ``pulse_width``, ``cell_d`` and
       ``cell_merged_centre`` left with the full-array cell bench. ``cell_cimd3_est`` at
       -43 dBc holds the same terms more tightly than the three width rows together
       (about -40 dBc at their limits), and ``cell_iq_skew`` and ``cell_delay_spread``
       are now read from the phasors.
     - The ``cell`` bench and its rows ``cell_cimd3_est``, ``cell_iq_skew`` and
       ``cell_delay_spread``, with the array model's tests (``tests/test_array_model.py``).
       The first cell reads -30.7, -3.0 and -32.5 dBc at typical, slow and fast, so
       ``cell_cimd3_est`` is open.
   * - R37
     - The 907b9a8 cell lost fundamental in its single pulses at slow (a single-to-merged
       ratio of 0.555 at the bottom plate against 0.707), a quarter in the chains' duty,
       a quarter in the pre-driver and half in the power inverter.
     - Blocks C-IMD3 at slow
     - Pre-driver and power inverter that complete their swings within a single pulse at
       slow, sized as a trade of C-IMD3 at slow against supply at typical.
     - Not fixed. Twenty-one sizings of a carrier-and-select cell within 70 MOS did not
       bring single pulses near their share at both typical and slow
       (``doc/cell_fundamental.md``). The first cell stays in the array, and its single
       pulses still die at slow, so ``function`` and ``cimd3`` at slow stay open.
   * - R38
     - On the whole array the 45-degree codes came out 5.4 to 5.7 % stronger than the axis
       codes, about -32 dBc of static C-IMD3, a term of the power stage under the full
       top-plate swing that no short deck shows.
     - Costs the cimd3 row at typical
     - Power inverter balanced across the corners (width ratio near 3.14), and the
       array-level term gated on its own.
     - Not fixed in the array. A power PMOS of 5.43 um a unit (against 4.3 um) moved the
       codes bench from -29.0 to -32.3 dBc and the ssb C-IMD3 from -29.2 to -32.4 dBc at
       typical, but it moved one mismatch sample of the image past its row, so it was taken
       back (``doc/power_inverter_balance.md``). Row ``codes_cimd3`` (-36 dBc) is open.
   * - R39
     - CI's integration setting reads the nominal ssb image 1.77 dB better than converged,
       and ``image_mismatch`` stands met by 0.04 dB in that setting.
     - Leaves every image figure uncertain
     - The ssb bench and its mismatch samples move to a setting within 0.5 dB, after one
       sample has been run in both settings.
     - Not done yet. ``timestep_check`` stays in ``signoff/pending`` with its offset.
   * - R40
     - The drawn clock core took 45,446 um² and 2,074 fF of wiring, 20 fF on each latch
       output, and read a quadrature error of 14.7 ps extracted at typical, while at slow
       its divider missed clock edges.
     - Blocks the extracted rows
     - The core drawn as gates in four matched lanes with per-net wiring budgets.
     - Not done yet. ``clock_core:spec:quad_error_core`` stays open.
   * - R41
     - The divider's stack-node fix met the clock core's device voltage, but its added
       devices redrew the mismatch samples and one read -27.9 dBc.
     - Blocks ``device_vmax_quad`` at typical and slow
     - Changes that add devices are judged first by the rms image over many seeds
       (``make mismatch``), and new devices go last in netlist order.
     - No device was added. The balanced power inverter kept every device and its order,
       and still moved the worst of the eight samples from -30.04 to -29.94 dBc, so a change
       that keeps the device count needs the same care (``doc/power_inverter_balance.md``).
       Row ``image_mismatch`` in CI, with the first cell.
   * - R42
     - The ssb read C-IMD3 3 dB worse than the static codes, and two of the tone's four
       sign changes left a runt on one LO line.
     - Costs the cimd3 row
     - See R44.
     - Row ``sign_change_width`` on the phase bench, open at every corner (see R44).
   * - R43
     - The cell row could pass while the specification's row failed: a cell that read
       -44.5 dBc on a short deck with ideal line sources read -32.9 dBc on the static codes.
     - Blocks C-IMD3 while the block rows pass
     - A codes bench in CI with its own row at -36 dBc, and the cell bench's lines driven
       through the LO buffer's last stage and the array's line model.
     - ``codes.cimd3_dbc`` (row ``codes_cimd3``) at every corner, and the rebuilt cell
       bench.
   * - R44
     - Both sign bits left the logic on one baseband edge, so one channel's sign changes
       always landed in the middle of a pulse.
     - Costs the cimd3 row at every corner
     - Each sign bit retimed on its own LO edge in the clock core, and selects that switch
       make-before-break.
     - Not fixed. Three retiming attempts are recorded in ``doc/sign_retiming.md``, and
       none brought every sign change within its row. Row ``sign_change_width``
       (phase bench) is open at 204.8, 214.3 and 102.6 ps at typical, slow and fast.
   * - R45
     - A cross-coupled pair holding the chains at 50 % fights in an idle cell and cost
       the typical corner 8 dB.
     - The fix would have cost typical
     - No pairs. The chains' duty is a knob set with the later stages, and the cell bench
       prints each chain's high time.
     - The chain high times of the carrier-and-select cell, printed by the cell bench of
       commit b6147a6 and recorded in ``doc/cell_fundamental.md``. The first cell in the
       array has no such chains, so the bench in the tree prints none.
   * - R46
     - The 30 mW array budget had no path from the cell's own rules (37 to 47 mW
       estimated), and a 13 fF unit would cost peak power at slow.
     - Blocks supply power, and peak power at slow if the lever is taken
     - The 13 fF unit was dropped, and the budget was built from the rules before sizing.
     - The budget from the cell's rules is in ``doc/cell_fundamental.md``. The
       carrier-and-select cell drew 37.7 mW at (63, 0) on the cell bench against 34 mW,
       which is one reason it is not in the array. Rows ``supply_power`` and
       ``supply_power_fs`` hold with the first cell.
   * - R47
     - The cost budgets contradicted each other and the measured cost of a run.
     - Breaks the CI time
     - Budgets from about 0.012 CPU seconds per MOS and simulated nanosecond, cells at most
       70 MOS and replicas about 10.
     - Not met. The data_delay replicas still hold 20 MOS each and the whole circuit about
       1,590 MOS. The README's CPU table gives the cost of every bench.
