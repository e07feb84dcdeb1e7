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
     - Open: the latch contour test and the capture-then-fall-back case of ``necrun contour``.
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
       sg13g2_dfrbp_1. The 0.3 pF column of the comparison against the full netlist stays open until
       ``necrun compare``.
   * - 5
     - The bisection cannot tell a cell that did not capture from a failed simulation.
     - high
     - Three outcomes (pass, fail, error). Only an error ends a ray, and an error never becomes a value.
     - Engine part: ``tests/engine.rs`` (Timestep too small, deck errors and ControlledExit are errors,
       a fail is cached as a fail). Ray part open: an error forced in the middle of a ray.
   * - 6
     - Overlapping data ramps at slow data slews give non-increasing PWL times.
     - high
     - One waveform builder that never writes non-increasing times, and every ngspice warning about
       the deck is an error.
     - Pulse times are kept positive (``src/char/bench.rs`` tests). The clipped data pulse with
       s + h shorter than the ramp stays open until ``necrun contour``.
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
     - ``tests/transient_budget.sh`` in CI. Constraint tables and contours are not in CI yet, so the
       bound is not yet tested by them.
   * - 10
     - Constraint tables were never checked between grid points, and the kit's 4 × 4 index is too coarse.
     - high
     - The off-grid check covers constraint tables, and the index gains points.
     - Open: the off-grid check on the CI cell's constraint tables comes with ``necrun contour``.
   * - 11
     - Bisection quantisation eats the 2 ps contour gate.
     - medium
     - The full netlist is simulated 2 ps to either side of the crunched boundary on halfway rays, and
       bisection runs to a 0.1 ps bracket.
     - Open: the contour gate of ``necrun compare``.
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
       Q, and look for a second crossing until then.
     - Open: the rule stands in ``signoff/pending`` until ``necrun contour`` is built.
   * - 14
     - TICER+ charges each short from one root, so the series resistance of a second driver of an
       output net is shorted nearly free (20 Ω booked at 2 fs against about 6 ps at 0.3 pF).
     - high
     - Open. The error of a short must be charged from every terminal that can drive the net, and the
       self-check repeated from each.
     - ``tests/cases/crunch_two_drivers.spice``, kept as a known miss in ``tests/crunch_cases.rs`` and
       listed in ``signoff/pending``.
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

