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
     - Bench ``dco``: the switching sweep. Logic bench: a word dithering at a band edge.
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
     - Bench ``loop``, row model_agreement.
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
     - ``dco_capture`` latches the whole word at one ring instant after a load request synchronised
       to the ring, and the switching sweep spreads the moving bits over the bus bound. The logic
       toggles the request with each new word on the bus's falling edge.
     - Bench ``dco``: rows ``switch_period`` and ``switch_step``. Bench ``logic``: the request
       check, and the planted fault ``request_band_only``.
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
     - Bench ``dco``: ``coarse_step_ps``, ``fine_ratio`` and the crossing rows at every corner.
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

Review of the first closed loop
-------------------------------

The first landing, with every block in transistors, the logic, the model and the flow, was read by
three reviewers who had no part in it: one on the circuits, one on the benches and measurement code,
and one on the logic, the model and the flow. They read the netlists, benches and logs, reran the
failing decks, and ran short transistor decks of their own. The plan was revised where a finding was
architectural. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - ``mmd``'s ``n_sel`` bits were ideal DC sources in the stepped, trial and latency decks, and the
       DCO table at tt stopped on a time step too small at 15.88 ns at ``vnsel4#branch``. The
       detector deck's ``cal_mode`` and ``clear`` were ideal too, and ``out_en`` and ``rep_div`` were
       tied to a rail.
     - serious
     - Every control pin goes through the bit driver (2 kOhm and 0.5 fF) at its loop level.
     - Bench ``dco`` runs to its end at tt, ss and ff.
   * - L2
     - The first calibration trial at ff found no operating point. Out-of-line stacks, fine-load
       stacks, TSPC dynamic nodes and the spine's closed latches have no DC path.
     - serious
     - Trial decks start from a 1 ns transient rest state (``optran``), whose reason is given in the
       bench.
     - Bench ``dco`` at ff.
   * - L3
     - The loop's preset was about 3 LSB off lock, from a straight line through a bowed bank at
       mixed steps. At tt the phase ran to -720 ps, settled near 500 ns, and the run ended before the
       lock flag rose.
     - serious
     - The preset is searched over simulated periods until the nearest code has simulated neighbours,
       and its simulated period error is printed. The preset start runs the gear shift.
     - Bench ``loop`` at tt, ss and ff (``preset_error_ps``).
   * - L4
     - A 2 ps step ceiling makes a 250 ps period about 1.9 ps long, and compared runs used different
       steps.
     - serious
     - The step error was measured at 2, 1 and 0.5 ps. Every compared pair of runs shares one step,
       and the choice of each step is recorded in the failure notes.
     - Failure notes, "Compared periods at different steps"; loop bench ``preset_error_ps``.
   * - L5
     - Nothing in ``dco`` times a code change to the ring. On a short test line a one-LSB crossing
       step gave a 29.6 ps period change and a period 4.5% short.
     - serious
     - ``dco_capture``, a block beside ``dco``, takes the word at one ring instant from a bus that
       has settled. A re-entering cell's nodes settle before the edge arrives, because the coarse
       bits change as the edge enters the start stage; no cell holds a level of its own.
     - Bench ``dco``: rows ``switch_period`` and ``switch_step`` at every corner.
   * - L6
     - The fine bank's bit weights were 1.01, 2.29, 4.48, 9.85 and 14.82 LSB, and the period stepped
       back 1.72 ps at 15 to 16, because a load is worth a different delay on each fine node.
     - serious
     - Bits 2, 3 and 4 put one, two and four loads on each of the four fine nodes. Bits 0 and 1 and
       the dummy fill each node to eight loads.
     - Bench ``dco`` prints ``fine_weights_lsb`` and ``fine_step_back_ps`` at band K+1 at every corner.
   * - L7
     - The fine ratio fell with wire load, from 1.26 to 1.30 at ss with nominal wires to 0.99 to 1.02
       with doubled wires.
     - serious
     - Fine loads of two fins and fine-node drivers of three fins at 28 nm, so that a load's gate
       outweighs its wire. The ratio at tt is 1.48. With doubled wires at ss it is 1.11, still under
       the stretch row.
     - Row ``dco_overlap`` at every corner. ``make wires2`` on 546d583 gave 1.120 at ss with doubled
       wires, missed (``signoff/pending``: ``wires2_overlap``).
   * - L8
     - Stack nodes in ``dco`` carried no wire load.
     - serious
     - 0.15 fF scaled by ``cscale`` and ``wscale`` on every stack node.
     - Unit test over every subcircuit under ``circuits/``, which fails on an internal net with no
       wire-load capacitor, directly or through a child's port.
   * - L9
     - Loss of lock at eight equal decisions tripped on the locked limit cycle, which gives runs of
       five to seven, and after 30 to 60 ps reference steps.
     - serious
     - Loss of lock on evidence: a run of equal decisions longer than both 16 and 150 ps / (N Kp Tf),
       the code at a limit with 16 decisions pushing past it, or an ``fb`` count other than 32 in a
       32-cycle window.
     - Logic bench: 30 and 60 ps steps of both signs at N = 8, 12 and 16 over 32 phases with detector
       noise keep lock, and a change of the needed N, a frequency step beyond pull-in and a code held
       at a limit are each caught.
   * - L10
     - The model rows ran with no noise, start phases that shifted only time, whole code updates and
       typed-in divider and logic figures, so ``relock`` and ``short_period`` could hardly fail.
     - serious
     - The model bench measures every parameter at the corner, takes the logic's output delays from
       the flow's constraints, runs with seeded detector noise and DCO jitter, varies the DCO's phase
       and the code at the start, models the divider's start-up, and counts a whole-code update at
       any ring phase in the shortest period.
     - Bench ``model`` at tt, ss and ff.
   * - L11
     - Releasing the dividers with the oscillators still passed the logic bench.
     - serious
     - The logic bench checks on the recorded pins that ``div_rst`` falls at least one reference
       cycle before ``dco_en`` in every trial. The model loses the first edge when the release
       window exceeds the oscillator's start delay.
     - Logic bench, and a model test of the lost edge.
   * - L12
     - ``correction_ps`` could not show a correction of the right sign, because the preset error alone
       drifts 18 to 42 ps a cycle.
     - serious
     - The bench reads each decision from the transistor run's logic log and fails a move that does
       not go against the error outside a 5 ps dead zone. The correction is measured at the first
       decision reversal against the drift that the start code's simulated period predicts.
     - Row ``lock_correction`` at tt, ss and ff, and known-answer tests of both signs.
   * - L13
     - A clean-clone CI took 292 CPU-minutes with the ``dco`` and ``loop`` benches stopping early, and
       would take about 450 complete.
     - serious
     - The doubled-wire rows left CI. Tables use the next stage as load, and each code is held for
       its settling and 1.6 bounds on its period. Trials start from every node at zero. The
       settling run stops once lock has held and runs at a 20 ps ceiling with a charge tolerance
       that lets the step control act. Model bench cut to about 3 CPU-minutes. No bench holds a
       time limit of its own. The ``loop`` bench is still over its budget (open).
     - ``cpu_minutes`` of every bench, in the datasheet's verification table.
   * - L14
     - Tests with default tolerances on values in seconds could not fail, and 10 of 19 mutations of
       measurement code survived.
     - moderate
     - Tolerances in femtoseconds and known-answer tests for the measurement code changed or added
       since, including each function the finding named.
     - Unit tests. A mutation run on commit 1bd44ee applied 16 slips, one at a time, to ``latencies``
       and its start figures, ``refrx_delay``, the lock window, ``count_errors``, ``trial_stop``,
       ``read_decision``, ``split``, the stepped ``periods`` and ``last_period`` (an edge one late,
       falling for rising, a factor of N or two, a flipped decision, swapped parts, the settling
       left in), and the unit tests failed on every one.
   * - L15
     - ``make`` alone built only the Verilated logic, so the README's set-up left out the model and
       the cosimulation images.
     - moderate
     - ``all`` is the default goal.
     - The README's commands on a clean clone.
   * - L16
     - With the DCO too slow, the loop sat at the top code for ever, reporting tracking and
       calibrated.
     - moderate
     - A status bit (``AT_LIMIT``) when the code sits at either end with decisions pushing past it,
       and loss of lock by the limit rule.
     - Logic bench: code held at the bottom at N = 8 and at the top at N = 16.
   * - L17
     - A listed miss came from the logic bench's own set-up predicate, which left out the detector
       delay, and one model unit test replaced a string that is not in its input.
     - moderate
     - Both corrected. The case ``slow_trial_ss`` now passes and left the miss list. The model test
       fails on a missing string.
     - Logic bench; ``model_test``.
   * - L18
     - ``pd_offset`` was 3.51 ps against 4 ps from 20 seeds, set by 1-fin data inverters.
     - moderate
     - The mux, clock buffer, data inverters and StrongARM use three to eight fins at 40 nm. Dummy
       loads give every clock and data pin the same load in both modes, and the output latch arms
       only after the StrongARM has been reset following ``clear``.
     - Row ``pd_offset`` at tt, ss and ff.
   * - L19
     - Documents disagreed with the code and with each other, and every loop row was labelled with
       both runs.
     - moderate
     - The register map's replica band now reads 30. Results, README and datasheet are generated from
       one sign-off run, a bench rerun after it is named as such, and each loop row names its run.
     - Datasheet and README.
   * - L20
     - The replica's dummy load left out the spine's 1+1-fin input inverter.
     - moderate
     - ``rep_clk`` carries both of the spine's clock inverters and their wire, as ``dco_clk`` does.
     - ``replica_delta_ps`` from bench ``dco``.
   * - L21
     - The flow's constraints left a 3 ns window on the code bus outputs, set ``early``'s minimum
       input delay (100 ps) above the detector's measured 70.4 ps at tt, and put no uncertainty on
       hold.
     - moderate
     - In part. The loop's outputs now settle within 500 ps of their launching edge, the code bus from
       the falling edge, and the model reads both bounds. The input delay and the hold uncertainty
       are still open.
     - Flow rows; the model bench's logic delays.

A further reviewer read the revisions of the plan against the specification and worked cases by
arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - Two latch banks sampling the bus in different windows take a change between them as new coarse
       with old fine code. At ss across (30, 31) to (31, Step) one period comes out 234.6 ps.
     - serious
     - ``dco_capture`` takes the whole word at one ring instant: every latch closes as ``node3``
       falls.
     - Bench ``dco``: rows ``switch_period`` and ``switch_step``.
   * - V2
     - At band 31 the edge is in the coarse line for one gate, too short to decode, latch and drive 16
       loads.
     - serious
     - The fine latches open as the edge leaves the fine stage, and the fine bank's drivers are the
       latches' output stage.
     - Bench ``dco``: ``capture_fine_slack_band31_ps`` and ``capture_coarse_slack_band31_ps`` at ss
       and ff.
   * - V3
     - A 4 MHz gear with Ki held at 2^-4 is integral-dominated, and its oscillation grows.
     - serious
     - Open. The tracking gear is not built.
     - ``signoff/pending``: ``tracking_bandwidth``.
   * - V4
     - With the preset start running the gear shift, the ten transistor cycles would run at Kp = 4,
       where one decision at ss exceeds the 60 ps step.
     - serious
     - Gains by register. The ``GEAR`` register sets the gear-shift length, and preset mode runs the
       gear shift. The settling run uses the default of 16, and the ten transistor cycles run with
       ``GEAR`` = 0 at Kp = 1 and Ki = 2^-4.
     - Rows ``locked_period_pp`` and ``model_agreement`` at ss.
   * - V5
     - At 48 us a transistor-point the CPU table of 240 minutes cannot hold.
     - serious
     - In part. Tables use the next stage as load and bounded windows, trials run at the tables'
       2 ps step, the settling run's step follows its edges, and the model bench simulates only
       what its runs need. Each choice, and each step or option tried and rejected, is recorded in
       the failure notes with the runs it was judged from. The ``loop`` bench is still over budget,
       and the code register will add about 400 transistors to every DCO deck.
     - ``cpu_minutes`` of every bench. ``signoff/pending``: ``cpu_table``.
   * - V6
     - A loop that slips cycles beats its decisions in runs of 8 to 15 and would stay locked for
       microseconds.
     - moderate
     - Loss of lock when the ``fb`` count over a 32-cycle window is not 32.
     - Logic bench: a frequency step of 5% at N = 8 and a change of the needed N, each caught by the
       count rule.

Review of the corners landing
-----------------------------

The landing that brought the DCO and the loop to tt, ss and ff was read by one reviewer who had no
part in it. It read the netlists, the benches and the logs of a clean-clone sign-off run, and reran
short decks of its own: the loop's hand-over at tt, a one-LSB fine-carry dither through the loop's bit
driver at ss and ff, and the DCO at ss with doubled wires. The plan was revised where a finding was
architectural, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The ten transistor cycles start from the settling run's rounded mean word, 0.88 ps a period
       slow, so the phase drifts 14 ps a cycle and ``lock_correction`` credits the drift. With no
       reversal in ten cycles a detector stuck at "raise" passes.
     - serious
     - The transistor run and its twin start from the settling run's last cycle: its band, the
       integral's whole code in that band and the integral's fraction, written to the PRESET
       register, with the gear shift over. The run must go two compares past its first decision
       reversal, and a run with no reversal fails. The correction is the error removed at the first
       reversal against the drift that the start code's simulated period predicts.
     - Bench ``loop`` at every corner: ``handed_state``, ``tran_first_state``, ``tran_first_reversal``,
       row ``lock_correction``. Unit tests: a decision log stuck at "raise" fails the correction,
       with and without a drift that brings the error down, and good logs of each sign pass.
   * - M2
     - The settling run locks in band 27 on a straight-line model of that band while the transistor
       run starts in band 26, two LSB from the crossing.
     - serious
     - The codes about the preset, and both sides of a crossing within six codes of it, are simulated
       before the settling run, and every code of its locked tail must have a simulated period. The
       transistor run starts in the band where the settled loop sits.
     - Bench ``loop``: ``settle_codes``, ``settle_tail_codes``, both runs' states. At tt the transistor
       run dithers across the crossing word of band 27 through the map's hysteresis
       (``crossing_below``, ``crossing_above``, ``tran_shortest_period_ps``, ``count_errors``).
   * - M3
     - A one-LSB dither at the fine carry 15 to 16 through a one-fin bit inverter gave 245.05 ps at ff
       and 245.24 ps at ss, because bit 4 switched last. The model takes an in-band change as whole.
     - serious
     - Every fine bit driver is sized to its loads and wire and sits in ``dco_capture`` as
       its latch's output stage, and the fine bits change while the fine stage is idle. The
       switching sweep steps 15 to 16 and back in the band of lock at 16 ring phases each way. The
       model counts an in-band update as the shorter word less the shortening that its own bench
       measures at that carry.
     - Bench ``dco``: ``switch_carry_min_period_ps`` and ``switch_carry_step_ps`` at every corner,
       rows ``switch_period`` and ``switch_step``. Bench ``model``: ``capture_carry_shortening_ps``,
       row ``short_period``.
   * - M4
     - With doubled wires at ss, T(31, 31) is 234.4 ps and the fine ratio at band 30 is 1.116, under
       the stretch row's 1.2.
     - moderate
     - Figures stated with the stretch rows in the datasheet; cutting the ring's fixed delay was
       tried and is recorded in the failure notes.
     - ``signoff/pending``: ``wires2_overlap``.
   * - M5
     - ``model_agreement`` forces the first error equal, so at ss a fine-step error up to 0.44 passes.
     - moderate
     - The agreement runs from the first compare to two past the transistor run's first reversal,
       each run from its own first error, over the step's size.
     - Bench ``loop``: row ``model_agreement``. Unit tests: twins with a fifth of gain error fail at
       +60 and -60 ps starts, and unchanged twins pass.
   * - M6
     - Typed model parameters: the DCO's and detector's noise, fine bits 0 to 3 taken as binary, one
       fine range for every band, the twin's divider limit and logic delay.
     - moderate
     - The model bench simulates both ends of the lock band of every N and weights each fine bit
       from a code that sets it alone. The twin takes the loop bench's simulated codes, the divider's
       limit bound by the transistor run's fastest counted period and the logic's delay measured
       there. The noise figures stay estimates.
     - Bench ``model``: ``lock_bands``, ``fine_range_ps``, ``fine_weights``. Bench ``loop``:
       ``model_divider_fmax_ghz``, ``tran_logic_delay_ps``. ``signoff/pending``: ``random_jitter``,
       ``model_parameters``.
   * - M7
     - The loss-of-lock fine-step register defaults to 0.797 ps against 0.919, 1.146 and 0.778 ps
       measured.
     - moderate
     - FINE_STEP defaults to 59/64 ps, the tt loop bench's 0.923 ps rounded down, and a test reads the
       register map against the RTL.
     - Logic bench: ``ss_`` and ``ff_`` cases at fine steps of 1.146 and 0.778 ps, with no false loss
       over the locked limit cycle and 30 and 60 ps steps at N = 8 and 16, and a 3% frequency step
       caught and relocked within 1.5 us. Unit test ``test_registers``.
   * - M8
     - The sign-off run took 304 CPU-minutes, and the register, the sweep, mismatch, noise and the
       faults were still to come.
     - serious
     - Closed for the whole run. The capture is its own block, so the static DCO runs keep the
       ring's size, every transient deck uses KLU, and the detector's seeds run one skew a cycle in
       one transient. The sign-off run of 68fb00b took 247 CPU-minutes and 36.2 minutes on 8 cores.
       The sweep, the loop bench at ff, ``pd`` at ss and ff and the flow are still over their rows.
     - ``cpu_minutes`` of every bench; the datasheet's verification table. ``signoff/pending``:
       ``cpu_table``.

A further reviewer read the revised plan against the landed netlists, RTL and constraints by
reading and arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The logic's only preset is a word, which seeds the integral's fraction at one half in the lowest
       band that holds it; at ff a stuck detector reaches the dead zone with no wrong move.
     - serious
     - The PRESET register holds band, fine code and the integral's fraction and goes through the
       code filter's load path; the twin takes the same preset.
     - Logic bench: the preset readback case, with a code in the hysteresis span and the fraction
       seen in the word after two raising decisions. Bench ``loop`` at every corner.
   * - W2
     - The CPU table of 240 did not close: about 400 to 480 CPU-minutes at the cost of a loaded
       machine.
     - serious
     - Budgets from transistors times simulated time; the whole run held to 400 CPU-minutes and 75
       minutes on 8 cores, and a machine of at least 4 cores stated as CI's need. Closed by the
       sign-off run of 68fb00b (247 CPU-minutes, 36.2 minutes).
     - ``cpu_minutes`` of every bench; the datasheet's verification table.
   * - W3
     - The bus may settle 520 ps after the falling edge while the request leaves on that edge; a late
       coarse bit gives one round of new fine and old coarse code.
     - serious
     - Closed. The synchroniser opens the latches at least 2.5 ring periods after the request, 595 ps
       at 238 ps, beyond the constraints' 500 ps bound, and the sweep moves the bits anywhere
       within that bound. The request leaves on the bus's edge under the same output delay, and the
       constraints state the bound that the latency covers.
     - Bench ``dco``: the switching sweep with the bits spread over ``switch_bus_bound_ps``. Bench
       ``flow`` with the request (run of 505f84d: setup slack 0.150 ns, hold 0.019 ns, no violations).
   * - W4
     - The model's split of an in-band update needs the capture's bit timing, which the ``model``
       bench never measures.
     - serious
     - A short ``dco_capture`` deck in the ``model`` bench gives the request's latency and the
       switching periods at the crossing and the carry, and the model takes each word through them.
     - Bench ``model``: ``capture_latency_periods``, ``capture_carry_shortening_ps`` and
       ``capture_crossing_shortening_ps``, rows ``relock`` and ``short_period``.

Review of the capture and hand-over landing
-------------------------------------------

The landing that brought the code capture as its own block, the hand-over of the settled state to
the ten transistor cycles, the model's parameters at each corner and the logic's mode changes was
read by one reviewer who had no part in it, against a clean-clone sign-off run. The capture's slack
with loaded window lines, the loop at ff from a -60 ps error, the model under a power manager's
sequence of writes, a heavier replica, a crossing step at seeded ring phases and a mutation run of
the measurement code were run as well. A second reader checked the fixes against the netlists, the
logic and the logs by reading and arithmetic, and its findings (D1 to D8) are folded into the fixes
below. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The capture's window lines carried the local 0.15 fF, though the coarse window pair reaches
       the 31 coarse bits laid beside the coarse line, about 70 um. With 14 fF and 3.2 kOhm in four
       segments the band-31 bit was not captured at ff, and with 8 fF lumped the coarse slack was
       -9.42 ps.
     - serious
     - The window lines carry their wire as RC segments with the bits spread along them, and the
       window reaches the bits through 24-fin line drivers beside band 31's bit. The fine window pair
       and the ring's taps carry 2 fF. The loop bench's compared decks share one tolerance, and a short
       transistor case at tt starts at the crossing word, because tt's lock left the crossing with the
       slower ring (failure notes, Oscillator and Closed-loop benches).
     - Bench ``dco`` at ss and ff: ``capture_fine_slack_band31_ps``, ``capture_coarse_slack_band31_ps``,
       ``capture_bus_steady_band31_ps``. Bench ``loop`` at every corner, and its dither case at tt
       (``dither_words``, counted in ``count_errors``).
   * - C2
     - The loop's model twin takes its capture latency, logic delay and divider limit from the
       transistor run that ``model_agreement`` compares it with, while the model that signs
       ``relock`` applies each word about 270 ps later.
     - serious
     - The twin's parameters from block decks of the loop bench (``TwinBlocks``): the tail deck's
       periods and request latencies, a delay deck, the divider trials, and a detector offset trace
       with the transistor run's surroundings at its step. One logic output delay, the constraints'
       bus bound, in the settling run and the transistor run (their Verilog wrappers), the twin and the
       ``model`` bench. The transistor run's own figures are printed beside the twin's.
     - Bench ``loop`` at every corner: ``model_error_pct`` (6.69%, 0.80% and 0.31% at tt, ss and ff
       in the loop bench runs of this landing, schematic), ``capture_latency_difference_periods``,
       ``logic_delay_difference_ps``, ``divider_limit_margin_ps``, ``pd_offset_difference_ps``. Unit
       tests: ``test_the_twin_takes_nothing_from_the_transistor_run``,
       ``test_twin_parameters_run_the_model_step``, ``test_beside_prints_the_run_less_the_twin``.
       Typed parameters that remain: ``signoff/pending``: ``model_parameters``.
   * - C3
     - The ``model`` bench places its capture deck's crossing one fine code below the calibration's
       Step at every corner, and the loop bench has a rule of its own.
     - moderate
     - One function gives the crossing's Step by the calibration's rule for every bench.
     - Unit tests of ``calibration.crossing_step`` on tables where the old and new rules differ. Bench
       ``model``: ``crossing_step`` beside ``model_quiet_step``, the shortest-period row failing where
       they differ. The loop bench keeps its own rule (``signoff/pending``: ``crossing_rule``).
   * - C4
     - With the model's noise, calibration gives Step one code either way of the noiseless one over
       32 seeds, and at ss a Step one high takes the largest crossing of 3.56 ps to about 4.4 ps.
       The crossing rows were measured at the noiseless Step only.
     - serious
     - The ``dco`` bench simulates T(c + 1, Step + 1) at the largest crossing and T(c + 1, Step - 1)
       at the smallest, and prints both crossings. A trial that compares a later divided edge is
       chosen once the noise bench gives the jitter that sets the spread.
     - Bench ``dco`` at every corner: ``crossing_max_step_up_ps``, ``crossing_min_step_down_ps``.
       Bench ``model``: ``step_spread``. ``signoff/pending``: ``step_spread``.
   * - C5
     - A write of a new N during a requested calibration waited for the calibration, and relock came
       1448.5 to 1808.5 ns after the write, over 1.5 us in 5 of 6 cases.
     - serious
     - A write of a new N during a requested calibration ends it, restores x, y and the Step of the
       last calibration that completed, relocks at once and sets ``CAL_DUE``. During the start-up
       calibration a write only sets the N of the acquisition that follows (D4).
     - Logic bench: ``cal_write_case`` at the fine steps of tt, ss and ff, six writes in a requested
       calibration and two in the start-up calibration at each. Bench ``model``: 144 writes at seeded
       points of a requested calibration at every corner inside the relock runs
       (``cal_write_relock_ns``, rows ``relock`` and ``short_period``).
   * - C6
     - A mutation run of the measurement code left 9 slips alive, among them the locked window without
       its first period, the model's shortest period taking the longer minimum, and ``switch_step``
       without the size of a change.
     - moderate
     - Known-answer tests for each, with unequal values in both orders and a case that only shortens.
     - Unit tests of ``locked_period_pp``, the model's ``shortest_period``, ``single_edge`` and the
       model bench's DCO and replica runs, the divider's ``pin_capacitance``, the receiver's delay in
       ``detector_delays`` and ``power_run``, ``switching_figures`` with a change that only shortens,
       and the sweep's stop. Each fails with its slip applied.
   * - C7
     - CI took 375 CPU-minutes and 61.6 minutes on 8 cores with mismatch, noise and three faults still
       to come, and the ``loop`` bench's chain of decks was its critical path.
     - serious
     - The plan's table re-derived from each row's decks (480 CPU-minutes and 80 minutes on 8 cores),
       the loop's probe as the paused start of its transistor run, its tail codes in one deck, and
       one capture deck in the ``model`` bench.
     - ``cpu_minutes`` of every bench; the datasheet's verification table. ``signoff/pending``:
       ``cpu_table``.
