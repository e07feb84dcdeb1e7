Design review findings
======================

The review of the plan gave twelve findings. Each row names the failing case, the fix taken into the
design and the test or run that covers it. Rows whose cover names a later part stay open until that
part lands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The extraction check rejects sg13g2_dfrbp_2 (34 kit device lines, 38 extracted fingers).
     - high
     - Devices are compared as the sum of ng times m and the total width for each model and gate net.
     - ``tests/extract.rs``: extraction of sg13g2_dfrbp_2 passes the device check.
   * - 2
     - The contour pass test cannot trace a latch (clock-to-Q is negative for sg13g2_dlhq_1).
     - high
     - Latch pushout is D-to-Q from D's crossing against the transparent delay, and Q must still hold
       the new value after the closing edge.
     - ``latch_contour_from_d_to_q`` and ``capture_that_falls_back_fails`` in
       ``src/char/setuphold.rs``, and the contour of sg13g2_dlhq_1 (report of setup-hold contours
       at tt).
   * - 3
     - Example 1 depends on an undefined root, and merged ports float.
     - medium
     - ``crunch --root``, roles from ``cells/CELL.toml``, and each absorbed port tied by a 0 V source.
     - ``tests/crunch_cases.rs``: Example 1 with ``--root S``, and Elmore on the crunched Example 1.
   * - 4
     - The error bound of an output net leaves out the external load.
     - medium
     - The port load (default 0.3 pF) is added to C_B at output ports.
     - ``tests/crunch_cases.rs``: a hand net (``crunch_port_load.spice``) and the Q net of
       sg13g2_dfrbp_1, and the 0.3 pF column of ``necrun compare``, which its summary prints for
       every cell (report of crunched against full netlists at tt).
   * - 5
     - The bisection cannot tell a cell that did not capture from a failed simulation.
     - high
     - Three outcomes (pass, fail, error). Only an error ends a ray, and an error never becomes a value.
     - Engine part: ``tests/engine.rs`` (Timestep too small, deck errors and ControlledExit are errors,
       a fail is cached as a fail). Ray part: ``error_in_the_middle_ends_the_ray_without_a_value`` in
       ``src/char/ray.rs``.
   * - 6
     - Overlapping data ramps at slow data slews give non-increasing PWL times.
     - high
     - One waveform builder that never writes non-increasing times, and every ngspice warning about
       the deck is an error.
     - Pulse times are kept positive (``src/char/bench.rs`` tests). The clipped pulse of
       ``src/char/wave.rs`` with s + h shorter than the ramp, and in ngspice
       ``tests/setuphold_waves.rs`` (its peak, and the warning on times that go back is an error).
   * - 7
     - Two of the three specification faults change no value.
     - high
     - The crunch checks itself after TICER and after TICER+, and a non-leaf hand case.
     - ``tests/cases/ticer_plus_nonleaf.spice`` and the three ``[[fault]]`` entries of
       ``signoff/necrun.toml``.
   * - 8
     - The t/10 stop is decided by rounding at t = 1.35 ps.
     - medium
     - A short is taken when e ≤ (t/10)(1 + 1e-9).
     - Example 1 at t = 1.35 ps (1 node) and at t = 1.349 ps (2 nodes) in ``tests/crunch_cases.rs``.
   * - 9
     - CI does not fit in 60 minutes on 2 cores.
     - high
     - A fixed CI sample, a transient count printed by the engine with a CI bound of 3,000.
     - ``tests/transient_budget.sh`` in CI, with the contour of sg13g2_dfrbp_1 in the sample. The
       constraint tables are not in CI (row 20).
   * - 10
     - Constraint tables were never checked between grid points, and the kit's 4 × 4 index is too coarse.
     - high
     - The off-grid check covers constraint tables, and the index gains points.
     - The off-grid check of ``necrun char --constraints`` (``off_grid_check_just_inside_and_just_past_its_width``
       in ``src/char/constraint.rs``), run by ``make library`` outside CI. sg13g2_dfrbp_1 passes on a 9 × 9 index after one round.
       Open: the tables of sg13g2_dlhq_1, which stand in ``signoff/pending``.
   * - 11
     - Bisection quantisation eats the 2 ps contour gate.
     - medium
     - The full netlist is simulated 2 ps to either side of the crunched boundary on halfway rays, and
       bisection runs to a 0.1 ps bracket.
     - The unseen-skew gate of ``necrun contour`` on sg13g2_dfrbp_1 in CI, with rays bisected to
       0.1 ps.
   * - 12
     - The Rust build cannot start with an empty HOME.
     - high
     - ``RUSTUP_HOME=/root/.rustup``, ``CARGO_HOME`` under ``build/``, ``Cargo.lock`` committed,
       builds with ``--locked``.
     - ``.ci/run`` on a clean clone with an empty HOME.

Second review
-------------

Four more cases came from a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The contour bench samples Q at the reference delay plus the data ramp, whatever the hold skew,
       so a latch that loses the value after the sample passes and a late but valid flop capture fails.
     - high
     - Sample only after (1 + p) times the reference and the returning data's ramp plus its delay to
       Q, and look for a second crossing until then, or until the clock or enable starts its next
       edge where that is later. The second limit came with the contours of the other cells: at a
       clock slew of 0.70 ns the closing GATE_N edge of sg13g2_dllrq_1 let the returning data
       through about 280 ps after its 50 % crossing, after the sample, so a capture that Q lost
       passed and the hold ray had a pass beyond a fail.
     - ``capture_that_falls_back_fails`` in ``src/char/setuphold.rs`` (a fall 0.3 ps before the
       sample counts, and a fall after the sample counts until 1 fs before the clock or enable
       moves again, not 1 fs after it).
   * - 14
     - TICER+ charges each short from one root, so the series resistance of a second driver of an
       output net is shorted nearly free (20 Ω booked at 2 fs against about 6 ps at 0.3 pF).
     - high
     - Every drain and source terminal of a net rooted at a terminal is a driver. Each short is
       charged on the whole net from every driver, and the self-check after TICER+ solves the first
       moment from each.
     - ``tests/cases/crunch_two_drivers.spice`` in ``tests/crunch_cases.rs``
       (``second_driver_resistance_is_charged_for_the_port_load``: the 20 Ω stays), and the Q net of
       sg13g2_dfrbp_1 (``dfrbp_1_q_net_carries_the_port_load``: both drain resistors stay at 0.3 pF).
   * - 15
     - The result cache key left out the contents of included netlists and model files, so a netlist
       crunched again at another τ at the same path met the old results.
     - high
     - The key holds the text of every ``.include`` file, and a digest of the init file, the compiled
       models and every file on ngspice's sourcepath. An edited include also reloads the bench.
     - ``tests/engine.rs`` (an edited include is simulated again) and the unit tests of
       ``src/spice/cache.rs`` and ``src/spice/deck.rs``.
   * - 16
     - The CI bound of 3,000 transients does not keep CI within 60 minutes on two cores at 2 s a
       transient.
     - medium
     - CI allows 2,400 transients, derived in the ``Makefile`` from the measured 2-core CI time.
     - ``tests/transient_budget.sh`` in CI.


Repair of the extraction and of the TICER+ bounds
-------------------------------------------------

Rows 17 and 21 come from the second round of the plan's review, which we number as it does. Rows 23
and 24 are the two faults found in the full extraction and in the printed crunch error.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The child-resistor raise blows up a second driver's branch. On the output bar tP, 1 Ω, Q,
       1.2 Ω, tN (0.5 fF at each drain, 1 fF and 0.3 pF at Q, t = 8 ps) the 1.2 Ω would be raised by
       603 Ω, which moves Q's first moment seen from tN from 0.36 ps to 182 ps.
     - high
     - A child whose subtree holds another driver is never raised. Its subtree books the short's Δ
       instead, and every short is charged from every driver on the whole net.
     - ``tests/cases/crunch_output_bar.spice`` (``output_bar_books_the_second_drain``: the 1 Ω goes
       first at 301.5 fs, the 1.2 Ω stays, Q from tN keeps 361.8 fs) and
       ``driver_below_a_child_stops_the_raise`` in ``src/rc/tests.rs``.
   * - 21
     - The extraction check reads the wrong summary. Magic prints one after ``extract all`` (7 of 22
       nets) and one after ``extresist all``, and a net can be counted as extracted but not written.
     - medium
     - The last summary is read, ``Nets output`` must equal ``Total Nets``, an error line in the log
       fails, and after writing a net without resistors may only be the shared diffusion of two
       devices.
     - Log-text tests in ``src/extract/mod.rs``, the bare-net tests and ``extracts_dfrbp_1`` (22 of 22
       nets, 128 resistors, resistors between the terminals of ``a_298_337``) in ``tests/extract.rs``.
   * - 23
     - ``extresist all`` without a box treats only the 7 labelled nets of sg13g2_dfrbp_1, so every
       inner net stayed one node (90 resistors in place of 128) and every library was characterised on
       an incomplete netlist (Q fall 289.0 ps against 278.3 ps with every net).
     - high
     - The script selects the top cell before ``extresist all`` and sets threshold 0, tolerance 10 and
       simplify off, logged in Magic's log. The five built cells were characterised again.
     - ``extracts_dfrbp_1`` and ``magic_output_without_inner_resistance_fails`` in ``tests/extract.rs``, and the library
       report of the cells at tt.
   * - 24
     - TICER+ leaves links out of the bound, so on a net whose links carry current the printed worst
       error is below the real first-moment change (93.589 fs printed, 93.868 fs at P0 of a random
       mesh).
     - high
     - Every short is charged on the whole net with its links, and the self-check after TICER+ solves
       the written netlist's first moments from every driver against the booked errors.
     - ``tests/cases/ticer_plus_links.spice`` (``links_are_charged_on_the_whole_net``, against a
       separate solve of the input and the crunched netlist at five values of t) and
       ``whole_net_check_just_past_its_limit`` in ``src/rc/tests.rs``.


Crunched against full netlists
------------------------------

Row 18 comes from the second round of the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Side states in which the arc does not exist. On sg13g2_sdfbbp_1 a D arc with SCE selecting
       SCD never moves Q, so simulating every state turns such states into errors and no slowest
       state exists.
     - high
     - The states come from next_state: each data or scan-data pin toggles in turn, and only the
       levels of the other synchronous inputs at which next_state follows it are kept, intersected
       with ``when``. The rest are dropped when the run is planned.
     - ``scan_flop_states_follow_the_function``, ``when_narrows_the_states`` and
       ``setup_states_of_each_synchronous_pin`` in ``src/char/states.rs``, and for setup and hold
       ``sensitised_states_keep_clear_and_preset_deasserted`` and
       ``when_narrows_the_sensitised_states`` in ``src/char/setuphold.rs`` (sg13g2_sdfbbp_1 and
       sg13g2_dllrq_1: a state with the clear or preset asserted, D with SCE selecting SCD and SCE
       with D equal to SCD are never planned). The contours of D, SCD and SCE of sg13g2_sdfbbp_1
       ran in the two states of each pin (report of setup-hold contours of the other cells at tt).
       The part of sg13g2_dllrq_1's RESET_B arc stays open until the asynchronous arcs are built.


Setup-hold contours
-------------------

Rows 20 and 22 come from the second round of the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The CI sample cannot hold a flop's constraint tables: 8 × 8 slew pairs, two data edges, two
       rays and about ten steps are 2,560 transients against the bound of 2,400.
     - high
     - Both data edges share one transient, table points are bisected to 0.5 ps from predicted
       brackets checked at their ends, and the off-grid check probes each midpoint only at the
       interpolation plus and minus its bound.
     - Open: a flop's tables take 10.4 to 11.5 transients a slew pair (sg13g2_dfrbp_1 2,961 on the
       repaired extraction, sg13g2_dfrbp_2 3,657 over 342 pairs and sg13g2_dfrbpq_1 3,603 over 345,
       where the anchor and a bisection of both whole rays would take 23.5 a pair), so they run
       outside CI and the row stands in ``signoff/pending`` with row 29 (reports of setup-hold
       contours at tt and of the other cells at tt). Every summary prints the transients a pair
       beside the whole-ray count.
   * - 22
     - An interpolated boundary at the knee can fail the unseen-skew gate on its own.
     - medium
     - The crunched netlist is bisected on each halfway ray, and the full netlist is run 2 ps to
       either side of that boundary.
     - ``necrun contour`` in CI, on sg13g2_dfrbp_1 and sg13g2_dllrq_1. At the nominal slews of
       sg13g2_dfrbp_1 the boundary bisected on the halfway ray at 52.5° lies 38 ps (D rising) and
       30 ps (D falling) along the ray beyond the chord of its two neighbours (report of setup-hold
       contours at tt). On the four other cells the gate passes for D of every cell and misses for
       SCD and SCE of sg13g2_sdfbbp_1 on their falling capture, where the crunched boundary lies
       1.7 to 3.7 ps from the full one (report of setup-hold contours of the other cells at tt);
       those pins stand in ``signoff/pending``.


Repair of the first run
-----------------------

A first run of the landed project on a clean clone, made as a new user would make it, and a draw of
one-operator mutants over ``src/rc/``, the ray and setup-hold code and ``src/compare/`` found the
cases below. Rows 25 to 29 belong to the third round of the plan's review and enter this table with
the work that covers them, so these rows start at 30.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - ``necrun contour sg13g2_sdfbbp_1 --data D --clock CLK --netlist full``, the command as the
       users type it, exits 2: the command takes no pins and no netlist and writes no Liberty.
     - high
     - ``--data`` and ``--clock`` name the pins, checked against the cell's roles. The pin is
       traced in every side state in which it moves Q, from ``next_state``, and each state is
       printed and written as a column a pin. ``--netlist`` traces one netlist with its constraint
       tables (the worst state at every point) and writes ``CELL.lib`` with the pin's setup and hold
       groups beside the CSV.
     - ``tests/contour_cli.rs`` (pins refused with their message, states printed, the Liberty of a
       flop and of a GATE latch read back table by table and read by OpenSTA without a warning),
       ``setup_states_of_each_synchronous_pin`` and ``setup_states_refuse_other_pins`` in
       ``src/char/states.rs``, ``pins_of_the_command`` in ``src/contour.rs``.
   * - 31
     - A failed run leaves results that look good: empty logs of ``make crunch`` and ``make char``,
       new crunched netlists beside an old compare summary, an old Liberty after a char that failed.
     - high
     - Every command writes into a ``.partial`` folder and moves its files into place only when it
       passes. A failed run removes the earlier outputs of its folder and writes its reason to
       ``FAILED``. A teed log is kept only for a command that passed, else as ``FILE.FAILED``.
     - ``tests/outputs_cli.rs`` (the three cases of the first run, contour, crunch, extract and
       library) and the unit tests of ``src/outputs.rs``.
   * - 32
     - Inputs that are accepted: ``--fill -1``, ``PDK=nokit``, a netlist crunched from another
       folder, a garbled netlist that reaches ngspice, a cell that is not of the kit, ``--tau 8Ms``
       and an error that prints τ as -0.000000000001.
     - medium
     - One quantity rule (SPICE scale factors with an optional unit), τ positive and reported in ps,
       ``--fill`` a whole number, ``PDK`` unset or ihp-sg13g2, the project found upward from the
       current folder or the binary, the netlist parsed before any run, and the kit asked first.
     - ``tests/crunch_cli.rs``, ``tests/char_cli.rs``, ``tests/compare_cli.rs``,
       ``tests/extract.rs`` and the unit tests of ``src/quantity.rs``, ``src/project.rs`` and
       ``src/kit.rs``, each failing on the code before the fix.
   * - 33
     - Four mutants survive every test: the hold of the rising capture read from its setup, a
       spanning-tree tie divided by the resistance, a wrong neighbour or slope in the bracket
       prediction, and a second measurement of compare that panics.
     - medium
     - Tests on unequal values that only the right operator passes.
     - ``solved_keeps_the_four_figures_apart``, ``predictions_on_unequal_spacing`` and
       ``nearest_in_order_on_unequal_spacing`` in ``src/char/constraint.rs``,
       ``ticer_plus_tree_ties_relative_to_the_resistance`` on
       ``tests/cases/ticer_plus_triangle.spice``, ``crosscheck_of_stage_and_sink_at_the_first_point``
       in ``src/compare/mod.rs``. Each failed with its mutant applied.
   * - 34
     - The largest time step of every bench is its print step (up to 10 ps, 9.47 ps at the nominal
       point of sg13g2_dllrq_1), which puts the reported delays 1.14 ps (rise) and 0.61 ps (fall)
       above a converged solve.
     - medium
     - ``max_step_ratio`` in ``necrun.toml`` sets TMAX on every tran line as a share of the print
       step, and ``necrun timestep`` measures every bench kind at the fastest and the nominal slew
       with the share halved step by step. A share of 0.2 passes the convergence rule (halving moves
       no delay or transition by more than 0.1 ps and no pin capacitance by more than 0.1 %).
     - Open. At 0.2 the compare of sg13g2_dfrbp_1 fails on extra 50 % crossings of a_1489_191 on
       the full netlist at clock slew 1.263 ns, so the share stays 1 (ngspice's own step) and
       ``tests/timestep.rs`` holds its two convergence tests as known misses
       (``spec:part:time-step`` in ``signoff/pending``).
   * - 35
     - Smaller faults of the first run: a crunched netlist that keeps Magic's title, compare
       printing each title twice, repeating an equal netlist and binning errors of -6 to 0 ps at
       ±10 ps, a circle of imports between char, compare and contour, reports without the commit
       of their runs, and a README silent on where the binary is and on the order of the steps.
     - low
     - The title line of every crunched netlist gives τ, fill-in, port load and the version. Compare
       prints a title once, an equal netlist as one line, and bins from the 1, 2, 2.5, 5 series
       fitted to the errors. The kit comparison helpers live in the kit comparison module and the
       nominal point in char. Reports name their commit, and every PNG carries a caption with the
       commit and the command that wrote it.
     - ``title_records_the_settings`` and ``ngspice_reads_the_crunched_netlist`` in
       ``tests/crunch_cli.rs``, the fitted-bin and caption tests of ``src/report/``, and the
       same-netlist tests of ``src/compare/mod.rs``. The PNG files committed in ``doc/results``
       before the caption existed name their run in the text beside them.

Third review: the reference netlist
-----------------------------------

A third review of the plan, made against the plan's numbers, the kit's files and OpenSTA's source,
found five more cases, numbered 25 to 29. Rows 27 and 28 concern the netlist that every figure rests
on and enter with the work that covers them. Rows 25, 26 (routed nets and SPEF) and 29 (the CI
sample's constraint tables against the budget, with the corners) enter with their parts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The layout allowance set in our deck but not in the netlist that signoff simulates. signoff
       includes ``build/crunched/CELL.spice`` as it is, so its devices take the model default
       ``pre_layout = 1``; with 0 in our deck alone, our clock-to-Q of sg13g2_dfrbp_1 and signoff's
       would be about 16 % apart.
     - high
     - ``[netlist] pre_layout`` of ``necrun.toml`` names the setting of each netlist kind. Extract,
       crunch and the plain copy write it on every device line, the deck never adds it, and every
       run reads it back from its netlist and fails on a device without it or on two values. Full
       and crunched netlists must share one setting. The setting stays 1 for every kind, from the
       device-by-device measurement of Method, section Layout allowance of the device model.
     - ``pre_layout_is_written_on_every_device_line`` and ``pre_layout_must_be_one_value_on_every_device``
       in ``tests/netlist.rs``, ``input_with_another_layout_allowance_fails`` in
       ``tests/crunch_cli.rs``, ``deck_leaves_the_layout_allowance_to_the_netlist`` in
       ``src/char/bench.rs``, ``file_without_the_layout_allowance_fails_before_ngspice`` in
       ``tests/contour_cli.rs``, ``the_setting_travels_in_the_netlist_file`` in
       ``tests/layout_allowance.rs`` (clock-to-Q of sg13g2_dfrbp_1 by necrun and by the ngspice
       program on a deck that includes the file as it is, 303.5 ps at 1 and 255.7 ps at 0), and
       signoff's direct runs against our tables at both settings in the report on the reference
       netlist at tt.
   * - 28
     - The capacitance check of the extraction cannot see grounded couplings. A net whose 2 fF is all
       coupling to one neighbour keeps its total when extresist writes 2 fF to ground on both nets,
       and a reference written in the same Magic session after ``extresist on`` is compared with
       itself, while a fresh session's default cthresh drops most cell capacitors.
     - medium
     - ``necrun extract`` runs a second Magic session of its own with ``extresist off`` and
       ``cthresh 0`` set after ``ext2spice lvs`` and printed into its log, repairs the written
       netlist from the ``.ext`` and ``.res.ext`` of the same run (lost substrate capacitance
       restored, couplings written as couplings), and compares grounded capacitance net by net and
       coupling pair by pair, within 1 % or 0.05 fF, whichever is larger.
     - ``tests/capacitance.rs`` (sg13g2_dfrbp_1 through Magic with a_324_432 before and after the
       repair, the all-coupling case ``tests/cases/capcheck_coupling.*``, both bounds in both
       orders, the reference log), ``reference_session_fails`` in ``tests/extract.rs``, and the six
       cells, which all pass the check.

Fourth review: main on 2026-12-21
---------------------------------

A review of landed main (random nets held back from the tests, two draws of one-operator changes, a
field solve and the time step) found rows 36 to 40, and a reading of the revised plan rows 41 to 45.
Rows 36 to 38 and 44 enter with the repair that covers them. Rows 39 to 43 and 45 enter with the
crunch study and the constraint cost.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - TICER+ books less than the net moves. On the loop mesh rnd117 at 8 ps the crunch prints a
       worst error of 84.903 fs while the first moment of a sink moves by more in a nodal solve of
       both netlists.
     - medium
     - The booked error was exact. A nodal solve of the SPICE text of input and output gives a
       move of 84.9032 fs at P1, the sink of the only short, and the booking holds the same figure.
       The shortfall was the printout, which rounded to the nearest 0.001 fs. Every printed error
       is now rounded up, so rnd117 prints 84.904 fs. The 84.907 fs of the review did not come out
       of any counting of the coupling capacitors that was tried (to ground, dropped, doubled).
     - ``loop_mesh_error_covers_every_sink`` (rnd117 in ``tests/cases/``) and
       ``loop_meshes_error_covers_every_sink`` (40 random loop meshes at 1, 4 and 8 ps, fixed
       seed) in ``tests/crunch_cases.rs``, each against a nodal solve of its own.
   * - 37
     - Checks that cannot miss. ``check_half_width(...) * unit`` written ``/ unit`` in the
       off-grid check of the constraint tables passed every test, and so did the error key of
       ``tree_key``, the τ boundary of ``eligible``, the figures of the self-check messages and
       two changes of the bracket prediction.
     - high
     - Tests on recorded figures and on hand cases, each made to fail under its change.
     - ``off_grid_point_of_recorded_figures_just_inside_and_just_past_its_bound``,
       ``contour_settings_are_in_seconds``, ``wave_brackets_of_a_recorded_grid`` and
       ``a_wave_takes_the_pairs_whose_worst_figure_ranks_best`` in ``src/char/constraint.rs``,
       ``tree_key_takes_the_larger_of_parent_and_child`` in ``src/rc/plus.rs``,
       ``ticer_keeps_a_node_at_exactly_tau``, ``ticer_check_messages_in_fs`` and
       ``whole_net_check_message_in_fs`` in ``src/rc/tests.rs``. Each of the thirteen changes was
       applied alone and failed at least one of them.
   * - 38
     - The metal1 coupling figure has no second simulation that can decide. Magic's 221 aF/µm at
       0.18 µm stood beside closed forms outside their fit range and OpenRCX rules without metal1
       coupling.
     - high
     - A 2-D finite-difference field solve of the kit's ITF stack for typical parasitics, with
       conjugate gradients, gives 128.6, 73.3 and 29.7 aF/µm at 0.18, 0.36 and 1 µm, 0.582 to
       0.983 of Magic's figure, and the poly rule within 9 %. Setup and hold of the two CI cells
       with the rule scaled by 0.582 stand beside the halved rule. The kit's tech stays the
       reference.
     - ``tests/field.rs`` (a plate within 1 %, single lines inside Sakurai-Tamaru's fit range
       within 6 %, the grid halved within 1 %, garbled and missing ITF files), the table of
       ``necrun coupling`` in the method notes (section Metal1 coupling rule) and the report on
       the reference netlist at tt. The plate over two dielectrics at 50 µm misses its 1 % by
       0.15 % and is listed as a known miss.
   * - 44
     - The converged time step makes every transient about 3.9 times dearer. At a fifth of the
       print step ``necrun compare sg13g2_dlhq_1 --tau 8ps`` took 615 s of one core against 157 s,
       and CI would pass an hour while its transient count stays under its bound.
     - high
     - The cheapest step control that meets the convergence rule: the truncation-error test of
       ngspice made to act on cell nodes (``chgtol`` 1e-19, ``trtol`` 1) with the largest step at
       half the print step, about half the cost of a fifth of the print step. ``chgtol`` and
       ``trtol`` alone at the print step, ``reltol`` and the default controls missed. Compare of
       sg13g2_dfrbp_1 passed on the setting, and the CI sample lost sg13g2_dlhq_1 to stay within
       45 minutes on two cores. The transient budget is restated at 3.0 s a transient.
     - ``necrun timestep`` on three cells, full and plain (ngspice engine notes, section Largest
       time step), ``flop_figures_hold_at_half_the_step`` and
       ``latch_figures_hold_at_half_the_step`` in ``tests/timestep.rs``, which now run in CI, the
       step-control tests of ``src/spice/deck.rs``, and the two-core CI runs of the sample with
       and without sg13g2_dlhq_1 (2,782 s and 2,490 s).
   * - 46
     - Midpoints miss a bend's worst point. Q_N fall_transition of sg13g2_dfrbp_1 read 1.03 of its
       bound at 4.5 fF.
     - medium
     - Bending cells are searched at quarters and a fitted peak, from a 7 × 9 index.
     - ``tests/sample_points.rs`` and the offgrid unit tests.
