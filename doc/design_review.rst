Design review
=============

The plan was reviewed before design work by readers who had no part in it. They were given only the
specification and the plan, and worked concrete cases through it by reading and arithmetic. Two of them
checked the crossing budget with a short Monte Carlo of their own. No circuit was simulated in the
review. Each finding below was fixed in the plan, and no requirement was eased. The last column names
the test or run that covers the finding. Where that part is not built yet, it names the open item in
``signoff/pending`` that carries it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The crossing budget did not close. A one-pass calibration compares two whole band-K+1 rings, so
       the replica's own mismatch (about 1.3 ps sigma) enters the Step. With m = 1 most seed sets gave a
       negative crossing, and the nominal sum at ss was 4.05 ps.
     - serious
     - Two-pass calibration. Pass 1 finds the replica's x against the main DCO at (K, 31). Pass 2 finds
       the main DCO's own y at band K+1 against the held replica. Replica mismatch, divider start skew
       and detector offset cancel. Step = y + m with m = 1. Fine range 1.35 Tc, coarse-cell sigma at
       most 0.12 ps, Tc spread at most 0.2 ps.
     - Bench ``dco``: both passes as transistor trials, rows crossing_max and crossing_monotone. Bench
       ``mismatch`` (pending): the fixed-seed crossing rows. Logic bench: both passes.
   * - R2
     - ``dco_clk`` carries ``mmd``, the spine gate and 1 fF of wire, while ``rep_clk`` carried only
       ``div16``. The lighter replica runs fast, x comes out about three codes low, and every crossing
       goes negative.
     - serious
     - Both DCOs end in the same output buffer, and ``rep_clk`` carries a dummy load equal to that of
       ``dco_clk``. Pass 2 removes what remains.
     - Bench ``dco`` prints the replica-to-main period difference at band K+1 (``replica_delta_ps``).
   * - R3
     - A two-cycle trial samples the decision 4.0 ns after release, but at ss the compared edge comes
       16 x 253 ps = 4.05 ns after release. Every decision is read one trial late. A request made while
       locked reads the loop's last decision and reports a false failure.
     - serious
     - A trial clears the detector's latch at release and reads the decision on the second reference
       edge after release, so a trial takes three reference cycles.
     - Logic bench: a trial whose compared edge comes after 4.0 ns, and a calibration request while
       locked. Bench ``dco``: trials at ss.
   * - R4
     - The band search counted a free-running ``fb`` to within one count. A two-cycle window cannot
       tell a ratio of 0.5 from 1.5, so at N = 8 or 16 the search could end several bands off.
     - serious
     - Acquisition is a successive approximation of ten trials. The DCO and ``mmd`` start together on a
       reference edge, and a sticky flag set by the eighth ``fb`` edge decides each trial.
     - Model row relock over every change of N. Logic bench: acquisition from each band edge.
   * - R5
     - At hand-over to the bang-bang loop, Kp = 1 holds phase only within 1 LSB of frequency error,
       and Ki = 2^-4 needs 1 to 3 us to pull in 10 to 20 LSB. Loss of lock trips on the way.
     - serious
     - Acquisition runs through the fine bits and ends with the divider aligned. The filter starts at
       Kp = 4 and Ki = 2^-1 for 16 cycles, then steps down.
     - Model rows relock and short_period. Settling run of bench ``loop``.
   * - R6
     - A band crossing in lock can be split over two rounds of the ring. At ss and N = 16 that gave one
       period of 262 ps, and 237.6 ps going down, below the 238 ps floor.
     - serious
     - A code change must act whole in one traversal at any ring phase. The code map has hysteresis,
       so a word that dithers at a band edge stays in one band. Rows switch_period and switch_step.
     - Bench ``dco``: the switching sweep (pending). Logic bench: a word dithering at a band edge.
   * - R7
     - The CPU table was understated. At 25 us per transistor and time point, the DCO table alone took
       40 minutes and the mismatch run 143 minutes.
     - serious
     - Stepped transients at a validated 2 ps step, transistor trials only at and next to the predicted
       x and y, four mismatch seeds, short benches for faults, and a CPU budget for each bench.
     - Every CI run: each bench prints ``cpu_minutes``, and the datasheet's verification table gives it.
   * - R8
     - One detector decision moves the phase by 13 to 19 ps, more than the 20% (12 ps) agreement
       allowed on a 60 ps step. Near the first zero crossing one differing decision opens a gap of 34 to
       66%.
     - serious
     - Agreement is judged over the cycles before either run's first decision reversal, where the
       response is a slew of N Kp Tf a cycle.
     - Bench ``loop``, row model_agreement (pending).
   * - R9
     - T(c+1, Step) interpolated from f = 0 and f = 31 hides the nonlinearity of the binary NAND bank
       at Step, which can decide the monotone row.
     - moderate
     - T(c+1, Step) is simulated at every crossing, nominal and for each seed.
     - Bench ``dco``: crossing rows from simulated T(c+1, Step).
   * - R10
     - A 4 MHz linearised bandwidth with Kp = 1 LSB needs about 110 ps rms of jitter at the detector.
       The loop is slew-limited.
     - moderate
     - None in the plan. Bandwidth is not a row. The model computes the linearised bandwidth and the
       step response, and the datasheet states both beside the nominal 4 MHz.
     - Model and noise reports (pending).

Second review
-------------

A second reading of the plan and the specification found the cases below. Nothing was simulated in
that reading. Each was taken with the first closed loop.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Acquisition reads a fast oscillator as slow once ``fb`` has fallen again. At N = 8 with a trial
       at 460 ps, the eighth ``fb`` edge comes at 29.44 ns and ``fb`` has fallen by the eighth
       reference edge (32 ns), so sampling its level reads late. The binary count can also change as
       it is sampled.
     - serious
     - A counter clocked by ``fb`` sets a flag on the eighth edge and holds it until the next trial.
       The flag is sampled through a two-flop synchroniser at the eighth reference edge and alone
       decides fast or slow.
     - Logic bench: acquisition with the target at both edges of every band, at N = 8, 12 and 16.
       The model samples the level of ``fb`` at the reference edge, as the detector does.
   * - S2
     - Skew between code bits gives wrong periods that the switching bench cannot see. If the coarse
       bit of a crossing arrives before the fine bits, one round runs at (c+1, 31), 232 ps at tt.
       Within a band, 15 to 16 can pass through 31.
     - serious
     - Open. The code is not yet latched inside ``dco`` by a strobe synchronised to ``dco_clk``, and
       the switching sweep does not yet skew the bits.
     - ``signoff/pending``: ``dco_code_strobe`` and the switching rows.
   * - S3
     - An 18 ps coarse step needs multiplexed gates faster than the kit's inverter. At 8 ps a transit
       Tc is 32 ps, Tf must be 1.71 ps at ss, and the calibrated crossing reaches 5.3 ps.
     - serious
     - Open. The multiplexed cell (a gated NOR forward and an AOI211 return, 10 fins at 24 nm) gives
       a coarse step of 18.85 ps at tt (bench ``dco``, run once before the sign-off run) and 14.92 ps
       at ff (sign-off run of 2026-12-20), within the 24 ps that the budget allows.
       With every wire load doubled at ss it is 27.39 ps, and the worst fine range falls to 0.99 of
       it, so the slow corner is where the case binds. The crossing rows decide whether a
       half-step cell is needed.
     - Bench ``dco``: ``coarse_step_ps``, ``fine_ratio`` and the crossing rows, which stay in
       ``signoff/pending`` while the bench stops at tt and ss.
   * - S4
     - The tracking gain cannot give the nominal 4 MHz bandwidth. At N = 16 and Kp = 1 one decision
       moves the phase 13 ps, and a linear gain of 0.1 a cycle would need about 104 ps rms at the
       detector.
     - moderate
     - Open. The gains are kept for settling. The model reports the linearised bandwidth (57.6 MHz
       with the plan's parameters, where the limit cycle sets the detector gain). A fractional Kp is
       left for later work.
     - Model reports. ``signoff/pending``: ``tracking_bandwidth``.
   * - S5
     - Dividers and oscillators released together can lose the first clock edge. At ff the first DCO
       edge comes within about 70 ps of its enable, so a late ``div_rst`` makes ``fb`` a whole period
       late, and calibration fails on a good circuit.
     - serious
     - The logic releases both dividers one reference cycle before the oscillators, in calibration
       trials, acquisition trials and the preset start.
     - Logic bench (trial sequence). The ``dco`` bench's transistor trials and the loop bench's runs
       release ``div_rst`` before the oscillators.
