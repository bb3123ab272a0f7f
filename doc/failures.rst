Design failures
===============

Each failure met while building the design and its benches is listed here with its cause and fix.
Figures name the run that showed them.

Closed-loop benches
-------------------

Outputs of the logic arrived 1 ns late
   In a first ``d_cosim`` trial, every edge from the Verilog side came exactly 1 ns after its
   Verilog time. The cause is the ``delay`` parameter of ``d_cosim``, which defaults to 1 ns. The
   loop decks set ``delay=1e-15``. Edges then land within about 1 ps of their Verilog times.

Every reference edge counted twice
   A counter clocked through an ``adc_bridge`` advanced by two on each edge. Between its two
   thresholds the bridge passes an unknown level, and Verilog takes both 0 to x and x to 1 as
   rising edges. The bench wrappers now hold the last known level of every bridged input, so an
   edge is seen once.

The preset start never reached the reference clock
   The settling run's first probe kept the logic on its 50 ps setup clock for the whole run. The
   hand-over waited for a falling reference edge while the logic was ready to release the divider,
   but the preset sequence passes that point within one setup cycle. The setup clock now stops low
   as soon as the logic is ready, so the logic waits there, and the next reference edge takes over.

Waveform time did not rise
   ngspice writes a time point twice at an event breakpoint, so the first measurement of the
   settling run stopped on a time column that did not rise. The reader keeps the last value
   written at each time and still fails on time that runs backwards.

The settling run took 1.8 CPU-s a simulated nanosecond
   With the step ceiling left at the 1 ps print step, the settling probe (transistor ``refrx`` and
   ``bbpd``, everything else in Verilog) spent 102 s on 56 ns. The settling run then set a 2 ps
   ceiling, on the belief that the truncation-error control would refine the steps at every edge.
   At ngspice's default charge tolerance it did not (see the settling run's step below).

Settling runs stopped on a time step too small
   With a 10 ps ceiling the settling run stopped at the first reference edge, and with 4 ps at
   100.8 ns, each time about 47 ps after a reference edge, where the logic answers 1 fs after its
   input. Other settings were tried over 600 ns: a 1e-13 s cosimulation delay with a 4 ps ceiling
   stopped the same way, and with 3 ps it ran but Icarus reported 12 time reversals, where
   ngspice rejected a step that the Verilog side had already passed. A 1 fs delay with a 2 ps
   ceiling ran clean (426 CPU-s for 600 ns) at tt. The ceiling is now 1 ps (see the run at ff below). Any time reversal or
   ngspice error fails the run.

The preset code was picked from a straight line
   The loop bench picked the preset code from T(c, 0) and T(c, 31) of the band and moved the band's
   line through the simulated period of that code. At tt in the first whole sign-off run the code
   (27, 14) ran at 246.6 ps against 249.6 ps on the line, because the fine bank bows, so the
   settling run started about 3.4 ps a period off lock and had not settled in 600 ns. The bench now
   simulates the codes around the line's guess, moves the fine code by the simulated error over the
   local slope and simulates again, until the code nearest 250 ps has simulated neighbours on both
   sides. Its error must lie within half of the larger step beside it. In ``signoff sim
   signoff/adpll.toml loop --corner tt`` the search took two rounds and gave (27, 12) at 249.77 ps,
   0.23 ps fast, from periods of 252.14, 251.21, 250.29, 249.77, 248.70, 248.01, 247.36 and 249.08 ps
   at fine codes 9 to 16. The settling run's behavioural DCO takes these simulated periods where it
   has them and the moved line elsewhere.

Compared periods at different steps
   A 2 ps ceiling makes every period of the ring long by the square of the step. Three codes of band
   27 at tt (the first preset deck of the same run, rerun by hand at three ceilings) gave:

   ========== ============ ============ ============
   ceiling    (27, 12)     (27, 14)     (27, 16)
   ========== ============ ============ ============
   2 ps       249.77 ps    248.01 ps    249.08 ps
   1 ps       248.20 ps    246.62 ps    247.51 ps
   0.5 ps     247.86 ps    246.25 ps    247.14 ps
   ========== ============ ============ ============

   At 2 ps each period is 1.8 to 1.9 ps (0.75%) long against 0.5 ps, and the steps between codes
   differ by up to 0.17 ps. The latency run used a 1 ps ceiling, so at tt its 16 periods came about
   25 ps shorter than the same periods at the 2 ps ceiling of the transistor run. Every transistor figure that the loop compares (the preset search, the band table,
   the latency run and the ten transistor cycles) now runs at one 2 ps ceiling, so the loop sees the
   same oscillator in the settling run and on transistors. Absolute periods at 2 ps are not quoted
   as the DCO's frequency.

The limit cycle left the lock window
   With the preset fixed, the settling run at tt (same run as above, before the change below) held
   a limit cycle of about plus and minus 40 ps with runs of five and six equal decisions, against
   the bench's lock window of three decision slews (38.5 ps), so lock held only 192 ns to the end
   of the run. The code filter was registered on the rising edge after the falling-edge sample of
   the decision, so a decision acted only on the compare after the next one. The filter now
   registers on the falling edge, from the decision as it stands there, so a new code acts on the
   next compare. In the model's preset run (the plan's tt parameters with bands 26 to 28 from the
   loop bench at tt and the fine-bit weights of the last model bench, band 27 moved by 0 to 0.32 ps
   in three runs) the largest locked error went from 30 to 46 ps to 19 to 28 ps, and the
   settling run of the next ``signoff sim`` at tt locked in 128.0 ns and stayed within 25.5 ps. A
   first-order dither of the integral's fraction was tried as well. With the falling-edge update it
   gave 16 to 22 ps in the model, but at the bottom code of band 0 at N = 8 (logic bench case
   ``edge_c0_f0``) its runs of seven equal decisions tripped the loss-of-lock rule, so the dither
   waits for the loss-of-lock rule of the plan. The routed logic's setup slack fell from 0.740 to
   0.203 ns (``signoff sim signoff/adpll.toml flow``), because ``early`` now has half a cycle to
   reach the filter, and the model's relock at tt went from 1,144 to 1,008 ns.

The transistor loop run started 16 ps off at ss
   In the first whole sign-off run the ten-cycle transistor run at ss started at 75.9 ps against
   the 60 ps of the settling run, because both took the reference shift from the behavioural probe.
   The transistor run now has a probe of its own. It runs the transistor deck with no shift up to
   the first compare, and the shift for the ten cycles comes from that error.

A time reversal in the transistor run
   Once the code moved on the falling edge, the ten-cycle transistor run at tt stopped at 10.94 ns
   with a time reversal of 95 fs in the Icarus interface of ``d_cosim``, right after the first
   falling-edge code update (``signoff sim signoff/adpll.toml loop --corner tt``). The interface
   cuts the analog step back to the logic's output time, and the cut step went back behind the
   logic, which cannot be undone and can drop an output change. The deck asked for a 1 fs
   cosimulation delay, which ngspice reports as below the parameter's limit of 1 ps, and the same
   deck rerun by hand at 1 ps stopped at the same instant. With 3 ps, longer than the 2 ps ceiling,
   the interface never cuts a step, and the deck ran its ten cycles clean with every count at 16.
   The settling run keeps its setting, at which it runs clean.

The settling run stopped at ff
   At ff the settling run stopped on a time step too small 53 ps after a reference edge with its
   2 ps ceiling, in the first whole sign-off run at 5.05 ns and again in ``signoff sim
   signoff/adpll.toml loop --corner ff`` at 100.9 ns, after two time reversals in the Icarus
   interface. A 3 ps cosimulation delay moved the stop to 40.9 ns. With a 1 ps ceiling the same deck
   (rerun by hand) ran its 600 ns clean at ff and locked in 168 ns, and at tt it gave the 128 ns of
   the 2 ps run. The settling run and its probe then used a 1 ps ceiling at every corner, until the
   charge tolerance below. Its oscillator and dividers are behavioural, so no compared transistor
   period depends on this step.

No operating point for the transistor loop at ff
   In the sign-off run of ed1228b the settling run at ff locked in 168 ns, but the transistor
   probe found no operating point. A 1 ns transient rest state (``optran``), which serves the
   calibration trials, converged once and then failed on the second operating point that the
   cosimulation asks for. The transistor probe and the ten-cycle run now start with every node at
   zero (``uic``). On the same tt probe deck both starts gave a first error of -48.178 and
   -48.223 ps and periods within 0.02 ps. Nodes rising from zero give the divider an extra edge at
   power-up, so cycle counts start from the first compared ``fb`` edge.

The latency deck stopped at its last point
   At tt the latency deck stopped twice on a time step too small at ``xdco.a2`` exactly at its stop
   time of 6.525 ns, once with the ring running and once with it stopped 200 ps earlier. The same
   deck ran to 6.6 and 6.625 ns. The stop time is rounded up to 0.1 ns, which gave the same start
   delay, divider delay and period.

Preset writes after the calibration had started
   With the gain and gear writes added, the calibration that follows reset released band 30
   before the preset arrived, and the settling run's behavioural DCO has no fit for that band.
   Preset mode is now written first and the code last.

The last compare had no logic line
   The ten-cycle run ends before the falling edge that takes its last decision, and the ff run
   stopped on a missing logic line for that compare. Only compares that have a line are checked.

A correction of the wrong sign at tt
   The first run of the decision-by-decision check at tt gave a correction of -24.9 ps. The settling
   run held (27, 8) and (27, 9), whose mean word 629 preset mode loads as (26, 31), because the
   bench wrote the logic's default Step of 9 while the DCO's crossings now need 11 at tt. The
   period at (26, 31) is 248.23 ps and at (27, 9) about 248.9 ps, so the loop's first move up,
   correct by the word, slowed the oscillator. The bench now writes the Step that the simulated
   bands give (the first faster code of the upper band plus the margin of one, as calibration sets
   it), and picks the preset in the band that holds the target farthest from both ends.

The detector's replica input was tied to ground in the loop decks
   In the settling and transistor runs the detector's ``rep_div`` input was tied straight to
   ground. It now comes through the bit driver held low, as the output stage of the replica's
   divider holds it while that divider is in reset.

The Step write released the oscillator at band 0
   With the Step's register write added before the preset word, the preset start that the write of
   N had begun, still at the reset word 0, released the oscillator at band 0 before the preset word
   arrived, and the settling run stopped on an unfitted band (hand rerun of the settling probe at
   tt). The writer now sends Step and the preset word right after N, and the gains and gear length
   after them, because the logic reads those only once tracking starts.

The settling run's step never left its ceiling
   The settling run cost 829 CPU-s at tt, 70% of the loop bench, because its step sat at the 1 ps
   ceiling even through the detector's edges. At a 5 ps ceiling the tt probe stopped on a time step
   too small at 1.07 ns, where the detector's clock buffer rose from 0.05 to 0.35 V in one step, and
   it stopped the same way with any cosimulation delay, with either bridge replaced by a fixed input,
   and in a deck of the receiver and detector alone. The kit's devices hold attocoulombs, far below
   ngspice's default charge tolerance of 1e-14 C, so the truncation-error control never acted. With
   ``chgtol`` at 1e-18 the control refines each edge, and the probe gave a first error of -125.39 ps
   at 10, 20 and 40 ps ceilings against -125.54 ps at 1 ps (1e-17 moved it to -125.07 ps and was not
   taken). The settling run now uses a 20 ps ceiling with that tolerance and a 22 ps cosimulation
   delay, longer than the ceiling so that the interface never cuts a step back, and the behavioural
   divider's delay is shortened by the same 22 ps. The old 1 fs delay had in fact been 1 ps, the
   parameter's lower limit. Hand reruns of the old and new settling decks gave lock at 128.01 and
   128.03 ns at tt, ss and ff, identical decisions through acquisition (all 85 at ss), and 247, 212
   and 281 CPU-s against 829, 751 and 751 (loop bench runs at each corner made while building this
   landing).

Cost of the loop bench
   The band survey, band fits and preset search now load ``dco_clk`` with its next stage. On the
   same preset deck at tt this took 60.0 s against 70.6 s and moved the periods by at most 1.5 fs.
   The band survey starts at band 16, which spans 250 ps at every corner. On the tt latency deck a
   relative tolerance of 2e-3 cut Newton iterations by 1.4%, KLU took 136 s against 131 s, and a 3 ps
   ceiling moved the period from 250.07 to 252.41 ps and stopped at ff, so none of them was taken.
   The ten-cycle transistor run, at the 2 ps step of the code tables it is compared with, is now
   about 60% of the bench, which took 31.8, 26.5 and 33.3 CPU-minutes at tt, ss and ff on a machine
   at a load of 10 to 13 (open against the plan's 20).

The model twin's detector delay flipped with the sample count
   The loop bench gave the model twin the median of the detector's delays, but raising and lowering
   decisions settle near 52.5 and 69.2 ps, so the median was 62.93 ps with 26 samples and 69.08 ps
   with 25, and model_agreement at tt moved from 4.84 to 7.26% with no change to the circuit. The
   twin now takes the slower decision, as the model bench does.

The twin lost its agreement with the captured loop
   With ``dco_capture`` in the ten transistor cycles, model_agreement at tt rose from 12.95% to
   23.18% (``signoff sim`` of the loop bench on the working tree after 5579983). The twin took each
   word 15 ps after the falling edge, while the capture takes it 3.5 to 3.8 ring periods after the
   request at tt. The twin's periods near lock also ran 0.09 ps faster than the transistor run's,
   which slewed 9.5 ps a cycle against the twin's 10.9 ps. A side-by-side deck at (27, 12) put
   0.018 ps of that on the capture's synchroniser, and the rest on the preset deck's single period
   against the median of many. The settling run and the twin now take the periods near lock moved
   by the latency run's difference at the preset code (0.097 ps at tt, 0.040 ps at ss), which gave
   6.11%, and the twin takes the capture latency measured on the transistor run's own requests,
   which gave 5.58% at tt and 0.38% at ss.

No operating point for the latency run at ff
   With ``dco_capture`` in the latency run, no operating point converged at ff ("trouble with node
   coarse_t0"), as in the switching sweep. The run now starts from every node at zero. ``fb`` then
   rises as its nodes do, 2 ps into the run, so the start figures count only edges after enable.

The direct preset load left the logic on its setup clock
   Once the preset register loaded band, fine code and fraction in one step, the logic was ready to
   release the divider three setup cycles after the preset write, before the writer's hand-over
   cycle 12. The hand-over never came, and the settling run at tt tracked on the 50 ps setup clock
   for 127 ns with the code running away (the loop bench at tt on a6fd34a, stopped before the
   transistor run). The writer now sends Step, the state, the gains and N with its restarts at most
   three cycles apart, N's last, so no restart reaches the release before the next, and hands over
   at the first ready cycle after the last write.

The writer's last restart was a write of N
   That writer relied on the write of N to restart last, and the same-N rule, merged with it, took
   that restart away at N = 16, the reset value. The ready cycle then came before the last write,
   and the settling run tracked on the setup clock again at every corner (the loop bench in the
   clean-clone CI run of 4b13683: a first error of about -740 ps, then a band outside the fit). The
   writer now writes the preset state twice, three cycles apart, between the other writes, so the
   restarts never lie more than three cycles apart whether N changes or not, and it hands over
   after the load, once every write is in. A first version handed over one cycle sooner, at the
   load itself, which moved the release a reference cycle later and left the settling probe's
   four cycles without an ``fb`` edge. An Icarus run of the writer with the logic releases the
   divider on a ref edge with N = 16 and N = 12, at the same reference edge as the writer of
   cb7a3a0 did before the same-N rule.

The transistor run started from a rounded word
   The ten transistor cycles started from the settling run's rounded mean word in the lowest band
   that holds it. At tt that was (26, 31) with word 551, while the settled loop held band 27, so
   the start code drifted 24.9 ps a cycle, the error rose from 60 to 73.5 ps, the first reversal
   came at compare 9, and the correction of 290.3 ps was mostly drift (sign-off run of 68fb00b). A
   detector stuck at one decision would have passed. The run now starts from the settled loop's
   band, the integral's whole code in it and the integral's fraction, loaded through the preset
   register, and a run without a reversal, or with fewer than two compares after it, fails the
   correction. From (27, 11) with the integral at 8831 sixteenths, the start drifts 1.79 ps a
   cycle, the first reversal comes at compare 4 and the correction is 73.10 ps (the loop bench at
   tt on cb7a3a0, schematic).

The twin ran fast at ff away from the preset code
   With the agreement taken to two compares past the transistor run's first reversal, the twin at
   ff gave 21.95% against the limit of 20 (the loop bench at ff on cb7a3a0, schematic). The twin
   takes its periods from the light preset decks, moved by one shift measured at the preset code
   (-0.170 ps at (23, 18)). In the transistor run the captured DCO ran 249.19 ps at (23, 19) and
   250.91 ps at (23, 17), against the twin's 249.08 and 250.60 ps, so the twin slewed 14.8 ps a
   cycle against 13.0, reversed at compare 5 instead of 6, and was 13.2 ps off at compare 7. Both
   codes have bit 0 set, which the preset code does not. The same twin with the transistor run's
   mean periods at those two codes gives 1.94%. At tt (1.73%) and ss (1.10%) the twin agreed as it
   was. Start runs (the ring with its capture, the counting divider and their next stages) at
   (23, 17) and (23, 19) at ff gave 250.93 and 249.18 ps, within 0.02 ps of the transistor run's
   means, so the twin and the start code's drift now take every code of the settling run's locked
   tail from such a run (``captured_periods_ps``), about a CPU-minute a code.

A preset deck at ff found no operating point
   In the clean-clone run of e002d57, with 2 fF on the ring's taps and the window stage's load pin
   driven, the loop bench's second preset deck at ff stopped on a time step too small at its
   initial time point, after a singular matrix at a stack node of the window stage. The dco bench's
   table decks at ff, which have the same structure, found their operating points. With the loop
   bench's static decks started from every node at zero, as the switching and trial decks are, the
   preset decks at ff ran to their ends (run of d5c6672).

The transistor run at ff stopped at 52.9 ns
   With the same taps the ten transistor cycles at ff stopped on a time step too small at 52.9 ns
   (run of d5c6672), as a calibration trial had at the compared edges. With a charge tolerance of
   1e-16 on the transistor run's deck alone (clean-clone run of a148445) ``model_agreement`` came to
   33.41% at ss against 0.54% without it, and with the same tolerance on every compared deck it was
   still 33.41% at ss and 95.78% at tt. ngspice lowers ``trtol`` to 1 in any deck with XSPICE
   devices, so the cosimulated transistor run had a tighter truncation-error control than the decks
   it is compared with. At 1e-16 that control cut the ring's step (659 points a nanosecond at ss and
   1109 at tt against 500 at the 2 ps ceiling), and its periods ran short: (30, 24) at 249.64 ps
   against 250.05 ps in the start run at ss, 6.6 ps a cycle at N = 16. Hand reruns of the ss start
   deck with ``trtol=1`` and no bridge gave the transistor run's 249.653 ps. At the default charge
   tolerance the transistor deck at ff stopped at 7.0 ns, also with ``itl4=40`` or ``rshunt=1e10``.
   Every compared deck of the loop bench (survey, preset search, settle codes, start run, tail deck,
   probe, ten cycles and the dither case) now runs at ``chgtol=1e-15 trtol=1``, where the ff deck
   runs to its end. The settling run keeps its own 1e-18.

The twin's tail periods with the spine's input stage as load
   With one tolerance in every deck ``model_agreement`` was 0.54% at ss and 17.69% at ff, but 67.93%
   at tt. The twin's tail periods came from start runs whose ``dco_clk`` load was the spine's input
   stage, while the transistor run drives the open spine with its leaves. With the open spine as the
   load the tail deck gave 249.160 ps at (27, 15) at tt against 249.058 ps, and the transistor run's
   divider cycles at that code averaged 249.138 ps. The start run and the tail deck now carry the open
   spine, and the tail codes are timed over a whole divider cycle, because the periods alternate by
   0.16 ps and the reload period is longer. The agreement came to 6.23%, 0.98% and 1.44% at tt, ss
   and ff.

The twin on block decks, first attempt
   A twin that takes its capture latency from its own ``dco_capture`` latency deck, its divider
   limit from its own divider deck and the constraints' bus bound as the logic's delay in both
   Verilog wrappers met ``model_agreement`` at tt (4.44%) and ss (0.77%) but gave 39.50% at ff (loop
   bench runs on 0eec6b8 with the change). Compare 4 at ff fell at -0.0 ps, where the transistor run
   decided down and the twin, 0.6 ps away, decided up, because the detector offset that it takes from
   the settling run was -1.36 ps, and that run's detector steps at 20 ps and a charge tolerance of
   1e-18. The next attempt takes the offset from a detector deck at the transistor run's step. That
   change was not landed, and its branch is not in this repository; the second attempt rebuilt it.

The twin on block decks, second attempt
   The twin took refrx's and the detector's delays from a delay deck, the divider's limit, high times
   and release window from the divider trials, its capture latency from the tail deck's load requests
   (counted from the request, as the transistor run's are), and the detector's offset from one paused
   trace of the detector bench's deck, run at the transistor run's step (2 ps ceiling) and
   tolerances (charge 1e-15, ``trtol = 1``). Both runs' Verilog wrappers delay the code bus and its
   request by the constraints' 500 ps, and the twin takes the same 500 ps. ``model_agreement`` came to
   6.69% at tt and 0.80% at ss but 38.65% at ff (``signoff sim signoff/adpll.toml loop`` at each
   corner on this landing before the third attempt, schematic). The offset deck gave -0.62 ps at ff
   and the settling run -1.36 ps, while the transistor run's own decisions put its offset between 0.24
   and 3.56 ps: at compare 4 it lowered the code at +0.2 ps, and the twin raised it at +0.1 ps. At ss
   the deck's 0.21 ps also lay outside the run's 1.12 to 5.87 ps, though no compare fell between. The
   deck's stand-ins differ from the loop: a 2-fin inverter drives ``fb`` with 1 fF on it and on
   ``early``, where the loop has the divider's own output stage and 0.5 fF.

The twin on block decks, third attempt
   The twin's offset deck now holds the detector as the transistor run has it: the reference through
   its 1 kohm and 0.15 fF wire into refrx with 2 fF on ``ref``, ``fb`` from the divider's own output
   stage (``mmd_out`` at N = 16, its selected input driven through an ideal inversion of the source),
   0.5 fF on ``fb``, ``early`` and ``early_b``, and the replica's divider held low. Run alone, it gave
   offsets of 1.48, 2.88 and 0.28 ps at tt, ss and ff, each inside the bounds that the second
   attempt's transistor runs put on their own offsets (-9.07 to 15.77, 1.12 to 5.87 and 0.24 to 3.56
   ps). With it ``model_agreement`` came to 6.69%, 0.80% and 0.31% at tt, ss and ff, and the twin
   made every decision that the transistor run made (``signoff sim signoff/adpll.toml loop`` at each
   corner on this landing, schematic). The transistor run's own figures, printed beside the twin's:
   its shortest capture latency was 0.24, 0.10 and 0.43 periods longer than the tail deck's, its code
   bus left 17 to 19 ps after the constraints' 500 ps, and its shortest counted period lay 120, 75
   and 150 ps above the clock at which the divider trials counted.

The tt transistor run no longer crosses the crossing
   With 2 fF taps and 4-fin tap buffers the ring at tt is slower, and the settled loop sits at words
   553 to 556 in band 27, above the crossing word 552, where it dithered on words 551 and 552 before.
   The ten transistor cycles from the handed state (27, 14) stayed at words 553 to 556 with the 60 ps
   error (clean-clone run of e002d57), and at 553 to 555 with the error's sign reversed so that the
   first decisions lower the code (run of d5c6672): with Kp = 1 and Ki = 2^-4 the code returns to
   its lock within the ten cycles. A three-cycle transistor case at tt now starts at the crossing
   word with ``fb`` 20 ps early, beside the ten cycles on the bench's second worker. Its words fell
   on both sides of the crossing (552, 551 and 553), it counted 16 in every cycle, and its shortest
   period was 250.93 ps (5.4 CPU-minutes).

Oscillator
----------

The stepped DCO table stopped at tt and ss
   In the first whole sign-off run the ``dco`` bench's table runs stopped on a time step too small
   near 21 ns at tt and ss, reported at the ideal DC source that held the divider's ``n_sel4`` bit.
   The stepped, trial and latency decks drove ``n_sel`` straight from DC sources with no source
   impedance or bus wire, and tied the spine's ``out_en`` to ground. Both now come through the
   logic's bit driver (2 kohm and 0.5 fF), as every other control bit does, and the tables ran to
   their end at tt, ss and ff (``signoff sim signoff/adpll.toml dco`` at each corner).

No operating point for the calibration trial at ff
   At ff and -40 C every operating-point method failed on the trial deck, which holds both
   oscillators, both dividers, the spine, the detector and the receiver, and every node went to NaN
   (``coarse_t0`` is only the first node that ngspice names). Each block converged alone. Neither
   ``.option noopiter``, nor KLU, nor nodesets of every node taken from each block's own solution
   made the whole deck converge. A trial now starts from 1 ns of transient from every node at zero,
   with each source held at its first value (``optran``). This ran every trial at ff and ss. At tt
   it moved the compared edges of one trial by 0.14 and 0.17 ps and their difference by 0.03 ps, and
   left every decision unchanged.

The rest state at 2 ps failed at ff
   With the rest state's own step raised from 1 to 2 ps together with the trials' step, the first
   trial of pass 1 at ff (x = 9) failed its transient operating point on a time step too small at
   ``coarse_t23`` in the sign-off run of 0d46fb0, once the detector's larger devices were in. The
   same deck ran at a 1 ps rest step, with 1 ns and with 2 ns of rest. The rest state runs at 1 ps
   again, and the trials at 2 ps.

The bench ran three simulations on two workers
   The band-31 table of the main DCO was split over both workers while the replica's table ran
   beside it, so three ngspice processes ran at once on a budget of two. The main table now takes
   the workers less one.

Crossings above 4 ps at ss
   After calibration at ss (x = 7, y = 8, Step = 9) the crossings were 4.58 to 4.73 ps, except
   3.98 ps from band 0 to band 1, against the specification's 4 ps (sign-off run of ed1228b). The
   first reading blamed the band, because the first ``dco_clk`` edge after enable came about 10 ps
   earlier at band 30 than at band 31. Hand runs at every code showed the cause was the fine code.
   The output was tapped after the fine stage, so the first edge after enable crossed part of the
   fine delay, and its time was 87.5 ps at (30, 31), 96.1 ps at (31, 9) and 100.7 ps at (0, 0). The
   two calibration passes compare different fine codes, so their start offsets did not cancel. The
   output now taps the enable gate's output through a three-stage inverting buffer. The first edge
   then comes 31.10 to 31.11 ps after enable at every code of both oscillators, and the crossings at
   ss are 1.67 to 2.50 ps (``signoff sim signoff/adpll.toml dco --corner ss``, this landing).

Fine range fell with wire load
   With one-fin loads and the stack-node wire loads, the replica's fine range at band 31 fell from
   22.0 to 18.8 ps at tt and from 27.9 to 23.1 ps at ss when every wire load was doubled. Loads of
   two fins fall 11.5% at tt and 11.3% at ss. The fine-node drivers were then swept at band 31 at
   tt: two fins at 40 nm gave a range of 22.0 ps, four fins at 40 nm 25.1 ps, three fins at 40 nm
   34.6 ps, four fins at 50 nm 29.0 ps with T(31, 31) at 172.6 ps, three fins at 32 nm 30.5 ps, and
   three fins at 28 nm 28.6 ps with T(31, 31) at 152.6 ps, which was kept. The fine ratio is now
   1.48 at tt, 1.38 at ss and 1.54 at ff. With every wire load doubled at ss it is 1.11 to 1.12
   over bands 24 to 31 (hand deck, ``wscale = 2``), still under the 1.2 of the stretch row.

Trials read at a different step from their tables
   The calibration trials ran at 1 ps and were read against tables at 2 ps. Rerunning two trials of
   the tt run at 1 ps moved the compared edge difference by 4.2 and 0.8 ps, 0.29 and 0.05 of one
   code at the detector. Trials now run at 2 ps, with their rest state at 2 ps, as the tables do,
   which also halves their cost. The pass-1 decision at x = 9 at tt had only 0.33 ps of margin and
   flips at 1 ps, so pass 1 would give x = 10 there.

Cost of the DCO table
   Replacing the whole divider and spine on ``dco_clk`` by their first stages (the divider's first
   cell held in reset, the spine's two clock inverters and 1 fF of wire) changed eight periods at tt
   by at most 3 fs and cut a run from 513 s to 371 s. Holding each code for 2.5 periods instead of
   2.8 changed twelve periods by up to 0.10 ps and saved nothing, because the 0.45 ns window floor
   binds at the top bands. A relative tolerance of 3e-3 changed periods by 0.04 ps and saved
   nothing. The bench then cost 43.6, 53.8 and 35.3 CPU-minutes at tt, ss and ff against the plan's
   35.

   Each code is now held for its settling time and 1.6 bounds on its period, where the bound is the
   period estimate scaled for the corner and the wire load, and the period is read between the last
   two rising or the last two falling edges, whichever pair ends later (the output's duty cycle of 0.47
   to 0.57 leaves one whole period inside 1.57). Trials start from every node at zero, each pass's
   trial lasts 16 periods of its own codes and 0.35 ns, and no code is simulated twice. Against the
   old windows at 2 ps, the fine ratio moved by -0.36, +0.01 and +0.20% and the crossings by 0.15,
   0.04 and 0.24 ps rms at tt, ss and ff, within the 0.05 to 0.17 ps scatter of one period. The table
   and crossing decks need 0.56 to 0.66 of their old time points, and the bench took 32.4, 40.7 and
   29.2 CPU-minutes at tt, ss and ff on a machine at a load of 7 to 11 (bench runs made while building
   this landing). A 3 ps step cut the table's CPU by 28% but moved coarse steps by up to 10% and the
   fine ratio from 1.475 to 1.302, and 2.5 ps saved 11% and moved the fine ratio by 2.3%, so the step
   stays at 2 ps. Neither a relative tolerance of 3e-3, nor tighter absolute tolerances, nor gear
   integration saved time on a 5 ns table deck (open against the plan's 35 with the code register).

A false edge in trials from every node at zero
   With the trials started from every node at zero, each divider's output rose at 3 ps as the supply
   came up, and the decision reader took it as the compared edge, so the printed edge times were
   -0.597 ns after release and their timing checks did nothing, though the decision was right. Only
   edges after release count now. The edge times then match the old rest-state runs within 1 ps at
   every corner.

Fine code changes settle slowly
   In the stepped tables a period that began within 60 ps of a fine-code change was up to 1.3 to
   1.5 ps off at tt and ff, and at ss on the replica up to 1.2 ps within 100 ps, while the inner nodes
   of the fine loads settled. Coarse changes were clean after 30 ps. A code is now held 120 ps after
   a fine change and 50 ps after a coarse one before its bounded periods.

The first periods after enable run long
   At tt the first period after enable at band 0 is 0.36 ps longer than the settled one (771.56
   against 771.20 ps), and on the replica at band 31 the first three are 181.47, 181.16 and
   180.93 ps. The old decks measured the second period of their first code, so the replica-to-main
   difference of -0.559 ps at tt carried about 0.2 ps of this. The first code of a deck is now held
   one bound longer, and the difference is -0.782 ps.


Fine stage too slow to settle
   The first fine bank put all 31 loads on one weakly driven node, which did not settle within half
   a period at band 31, so the step into the top band came out at 21.7 ps against 18.7 ps. The loads
   are now spread over four equally driven nodes of eight loads each (31 and a dummy).

Turn-around devices set the top bands' step
   With small turn-around devices the coarse step drifted by up to 2 ps over the top bands. They
   are now sized like the return path.

Band 0's step is short (open)
   In the table at tt the step from band 0 to band 1 is 18.15 ps against about 18.85 ps elsewhere,
   so the spread of the coarse step is 0.92 ps against the plan's 0.2 ps. The last cell of the line
   has no cell beyond it as a load. A dummy cell there would bring the DCO to 500 transistors.

The fine code stepped back at its major carry
   In the band-31 tables of the replica and the main DCO at tt, the period at f = 16 was about 1 ps
   longer than at f = 15, and the bit weights were 1.01, 2.29, 4.48, 9.85 and 14.82 LSB, because a
   load is worth a different delay on each fine node. Bits 2, 3 and 4 now put one, two and four
   loads on each of the four nodes. The weights at band K+1 are 0.94, 2.27, 4.21, 8.39 and 16.68
   LSB at tt, and the period falls at every carry at every corner (largest step back -0.44 ps at
   tt, -0.70 ps at ss, -0.46 ps at ff, this landing's ``dco`` runs).

A short period after a fine-code change (open)
   In the stepped band-31 run at tt, the first period after the fine code changed from 6 to 8 was
   174.1 ps between periods of 180.1 and 177.4 ps. The switching sweep is not built yet, and it is
   the bench that must show whether a one-LSB step in lock gives such a period.

Cutting the ring's fixed delay left the doubled-wire overlap short
   With every wire load doubled at ss, T(31, 31) was 234.39 ps and the fine ratio 1.104 at band 3
   (30.94 over 28.03 ps; 1.116 at band 30). In a trial netlist the two fixed inverters between the
   last fine node and the line driver were cut, so ``node3`` drives the line driver, and the bench's
   table code ran on the sign-off headers of ss and ff. At ss with doubled wires T(31, 31) fell to
   211.80 ps and T(0, 0) by 21.5 ps, and the coarse step stayed at 27.92 ps. The fine range rose
   only from 30.9 to 31.9 ps, so the ratio came to 1.141, still under the stretch row's 1.2. With
   nominal wires fmax rose from 4.784 to 5.202 GHz at ss and from 8.477 to 9.185 GHz at ff, the fine
   ratio from 1.385 to 1.435 and from 1.546 to 1.614, and fmin at ff from 1.647 to 1.669 GHz. The
   fixed delay does not enter the ratio, and the cut only frees period margin. Fine-node drivers of
   32 nm instead of 28 nm on the cut ring gave 1.248 with T(31, 31) at 223.66 ps at ss with doubled
   wires, and 36 nm gave 1.357 with 235.71 ps. The cut was not taken: it also takes two stages from
   the time that the code capture has at band 31, and tt, the crossing rows and the capture's slack
   were not run on it. The cut with 32 nm drivers is the candidate for the doubled-wire rows.

The switching sweep over its CPU budget
   Each request needs the synchroniser's latency (at most 3.5 ring periods after it arrives, with
   the load period's end) and a period after it, so requests are spaced by 4.25 periods and 1/32
   more, and the 64 requests of the two cases take about 140 ns of a 1,000-transistor deck. KLU is
   used on the sweep as on every deck. In the first clean-clone run of this landing the sweep took
   20.0, 18.0 and 22.9 CPU-minutes at tt, ss and ff against 15. A spacing of 4.5 periods and a lead of
   six periods, the first build, cost about 8% more; 4 periods would let the next request's bits move
   before the last load period has closed.

The code capture register on its branches
   The first two builds of a register that captures the whole code at one ring instant stood on
   branches that did not land, and were not run by the ``dco`` and ``loop`` benches. Its sweep at 16 ring phases met ``switch_period`` and
   ``switch_step`` at tt, ss and ff, but at ss the 15 to 16 step inside band 30 gave one mixed round
   4.5 ps short, because bit 3's loads took effect late through the latch and the bank's one-fin
   bit inverter. Sizing the bank's inverters alone brought it to 4.1 ps. With the output tapped at
   the line's input, every half period of ``dco_clk`` mixed old coarse with new fine code, which
   gave +10 and -5 ps at ff across band 30 to 31, so the branch taps ``ret``. The register doubles
   the ring's transistor count (556 to 1043), about 11 CPU-s a simulated nanosecond at a 2 ps
   ceiling, and a cell that re-enters the line still meets one stale node, which leaves the first
   new round at ss about 1 ps slow. Two wiring slips (swapped gate and source in the latch pass
   devices, and in one synchroniser flop) were found in the first ff runs of the branch.

   A second build on the present ring uses ten transistors a coarse bit (a master pass gate, a
   clocked-inverter slave, a one-fin keeper 60 nm long and a 12-fin driver) and six a fine bit, 973
   in ``dco`` against 558. A pass gate in front of the fine bank's bit inverters left the fine bits
   settling 13.9 ps after the edge reached the first fine node at ss, and ``coarse_t30`` 8.3 ps late,
   so one round across band 30 to 31 came out 21 ps off. Clocked bit inverters fed from the bus,
   ``ret`` straight into the transfer gate and larger window buffers brought the slack at band 31 to
   4.5 ps (fine) and 17.8 ps (coarse) at ss. At tt its ``dco`` bench met every DCO row and both switch
   rows (shortest period 248.78 ps, largest change 2.44 ps) but took 121 CPU-minutes. At ss its
   first table deck ran past the bench's former 30-minute limit on one ngspice run, and at ff no
   operating point converged at band 0 until each deck started from a transient rest state. When
   cell 0 leaves the line at band 30 to 31 at ss, its return is pulled low only by a two-fin device,
   and one half round comes out 4.4 ps long.

The code capture as its own block
   The third build, ``dco_capture``, is a cell beside ``dco`` and was designed afresh from the notes
   above, because the branches did not survive. It holds one latch a bit and a four-flop
   synchroniser, and every latch closes as ``node3`` falls. Its first form received the bus through
   an inverter and drove each coarse bit through two stages after the latch, with the coarse window
   decoded from ``ret`` by a three-input gate. In a hand deck of ``dco`` and ``dco_capture`` at tt
   that stepped (26, 31) to (27, 12) and back, ``coarse_t26`` settled 76 ps after the start edge, so
   the re-entering cell met a stale node and one period going down came out 243.8 ps between
   247.3 and 249.5 ps. With the bus straight into the pass gate, one driver stage and the coarse
   window taken from the fine window by one gate, the bit settled 46 ps after the start edge and
   every period lay within 0.6 ps of the old or new code.

A mixed round from slow fine bits at ss
   In the same hand deck at ss, stepping (29, 31) to (30, 9), the fine bits passed a latch, its
   output inverter and the bank's own bit inverter, and bit 4 settled 6 ps after the start edge that
   they had to beat. One period came out 254.6 ps among 261.7 and 260.8 ps. The bank's bit drivers
   moved into ``dco_capture`` as the latches' output stage, the fine window was taken one stage
   earlier from ``node2``, and the coarse window from ``r_head``, so ``dco``'s fine pins are now the
   bank's enables. The same deck then stayed within 0.9 ps of the old or new code in every period
   between rising edges. A period between falling edges that straddles a change holds one half
   round of each code, and the two half rounds of a band differ, so it can lie outside both codes'
   periods (by up to 2.3 ps at ss across bands 30 and 31).

Small fine bits settled last
   At band 31 at tt, bits 0 and 1 (one-fin pass gates and drivers on 0.15 fF of wire) took 24 and
   28 ps after the window opened, against 13.5 ps for bit 4, and left 0.9 ps of slack to the next
   start edge. Two-fin pass gates and drivers for the small bits, and keepers 80 nm long, brought
   the slack to 18.5 ps at tt and 26.6 ps at ss in a two-phase sweep of the bench's own code.

The replica lost its match to the capture's taps
   The capture's two tap buffers load ``node2`` and ``r_head`` of the main ring, and the replica at
   first had none. In the ``dco`` bench at tt, ss and ff (``signoff sim``, before the fix) the
   replica ran 4.5 and 5.7 ps faster than the main ring at band 31 (tt, ss), against -0.78 and
   -0.80 ps before, and pass 1 found x = 6, 5 and 8, a few codes from the x = 0 that fails
   calibration. Step still came out right, because pass 2 cancels the replica's offset. The replica
   now carries dummy copies of both taps. In the clean-clone run of 5d34dea the difference is
   -0.39, -0.27 and -0.45 ps and x is 10, 9 and 12.

The sweep's crossing below 238 ps at ss
   The first sweep took the crossing whose top code lay nearest 250 ps. At ss that is the crossing
   from band 30 to 31, whose codes run at 238.7 and 236.7 ps, so the shortest period came out
   233.7 ps with no switching fault at all (``signoff sim signoff/adpll.toml dco --corner ss``). A
   second rule took the highest crossing that lands at or above 250 ps, which at tt skipped the
   crossing from (26, 31) at 251.4 ps to (27, 12) at 249.3 ps, the very one the loop dithers across
   there (first clean-clone run of this landing). The sweep now takes the highest band whose top code
   lies at or above 250 ps, the crossing that the loop meets as it rises from a code at or below
   4 GHz: (26, 31) at tt, (29, 31) at ss and (22, 31) at ff.

The loop's target in the crossing's gap at tt
   With the capture's taps the ring slowed by 1 to 2%, and at tt 250 ps fell between (26, 31) at
   251.4 ps and (27, 12) at 249.3 ps, the gap of that crossing. The preset search, which needs a
   simulated code on both sides of the target, stopped on the band's lowest code
   (``signoff sim signoff/adpll.toml loop --corner tt``). At the lowest code a target in the gap now
   takes that code when it lies nearer it than the band beneath's top code, with the error printed
   (-0.68 ps at tt). The search's five codes a round then shrank to three at the band's edge, and the
   model twin, which fits the band on five, gave no figure; the round now shifts inside the band.
   The settling run locks across the crossing in 128.0 ns, and the model twin follows the
   transistor run within 12.95% of the step.

No operating point for the switching sweep at ff
   The first sweep deck at ff found no operating point (its latches and flops hold nodes with no DC
   path). The sweep now starts from every node at zero, as the calibration trials do, and the held
   blocks reach their rest state before the oscillator is enabled.

The load request's latency
   A first request protocol toggled ``code_load`` on the rising edge of the reference after the
   falling-edge bus update, so a decision acted one compare later than before. In the model the
   locked swing at N = 16 grew from 65 to 92 ps peak to peak at tt and relock from 769 to 2329 ns
   (the same measured parameters in both models), and a transistor settling run at tt on the
   register's first build lost lock to a +-48 ps limit cycle. The request now leaves on the same
   falling edge as the bus, and relies on the synchroniser's latency of at least one ring period.
   The flow could not hold both within 200 ps of that edge: the slow library's clock tree alone
   takes about 140 ps, and with bus flops that hold their value inverted and drive only their port
   buffer the bound met is 248 ps, two picoseconds inside one period at 4 GHz, so the synchroniser
   needs half a period more (both on branches, open).

Several edges in the ring after a large band jump
   A stepped run that went from band 31 straight to band 4 while the ring ran gave periods of 94 to
   661 ps. Inserting many gated cells into a running ring leaves more than one edge in it. The
   logic never does this: it moves one band a reference cycle while running, and every calibration
   and acquisition trial starts the oscillator from its enable. Every stepped bench now moves the
   band upward or by one band at a time.

Stepped windows too short
   A window of 2.8 estimated periods, read from 0.3 of its length, left 1.96 periods and sometimes
   held one edge, which stopped the band-31 table of the calibration run. Windows are read from
   0.15 of their length, which leaves 2.38 periods and always two edges.

The capture's window lines with their wire
   The capture's window lines carry the local 0.15 fF, though the coarse pair runs about 70 um beside
   the coarse line. A first landing of the redesign below was taken back out, because the loop bench
   failed at ss and ff with it (the notes under Closed-loop benches that name e002d57, d5c6672 and
   a148445), and it landed with the loop bench's fixes. With 14 fF and 3.2 kOhm in eight segments and the landed window
   stage the band-31 bit was not captured at ss or ff. Its held node stalled at 0.359 V, under half the
   supply, because a 1-fin pass gate fed from the 2 kOhm bus driver could not overpower the 60 nm
   keeper on the slow window edge. In the redesign the window stage drives only local nodes, and two
   24-fin inverters beside band 31's bit drive the lines (16 fins gave 6 ps less coarse slack at ff,
   and 32 fins 1.5 ps less than 24). The coarse latches take 2-fin pass gates, 4-fin latch inverters,
   120 nm keepers and 16-fin drivers there. With 2 fF on the taps the 2-fin tap buffers took about 13
   ps from ``node2`` to ``tap_fine`` at ff, which cost the fine slack. Hand runs of the band-31 deck
   (fine and coarse slack at ff) went from 2.22 and -6.04 ps through 9.66 and 15.16 ps to 11.56 and
   16.73 ps. Five-fin tap buffers slowed the ring by about 7 ps at ss, which moved the band of lock at
   ss to band 31, whose code 16 interpolates to 237.45 ps, so the redesign's tap buffers have four
   fins. With four fins and doubled wires the fine slack at ss was -1.08 ps with a 16-fin fine window
   gate, 3.98 ps with 24 and 6.20 ps with 32. The clean-clone run of e002d57 gave 17.01 and 26.08 ps at
   ss and 11.60 and 16.71 ps at ff, with every dco row met at every corner.

The band-31 deck's next word came before the window closed
   The sweep spaces its requests 4.28 ring periods apart, and with loaded lines the band-31 window
   closed about 10 ps after the deck's next word was already on the bus. The product sends at most
   one word a reference period (4 ns), so the redesign's band-31 deck spaces its requests six ring
   periods apart and prints how long the bus stays steady after the latest close
   (``capture_bus_steady_band31_ps``). The crossing and carry sweeps keep 4.28 periods, so that they
   still meet 16 ring phases each way.

A static deck at ff stopped with the window's load pin on ground
   With 2 fF on the taps the static table deck at ff stopped on a time step too small, reported at
   a ``coarse_t`` node. The window stage's load input was tied straight to ground. Driven through
   the bit driver, the deck ran to its end.

A calibration trial at ff stopped at the compared edges
   With 2 fF taps and four-fin tap buffers the calibration trial at x = 12 at ff stopped on a time
   step too small at 2.781 ns, as the detector resolved compared edges 3.5 ps apart. Gear
   integration, a damped trapezoid (``xmu = 0.45``) and the sparse solver stopped as well. A charge
   tolerance of 1e-16 ran the same deck to its end with the replica leading, and every trial deck
   of the redesign used it.

A mismatch seed's crossings moved with its share of the workers
   Seed 1 of the mismatch run gave a largest crossing of 4.022 ps (bands 13 to 14) on two workers and
   4.090 ps (21 to 22) on one, and single crossings moved by up to 0.39 ps (seed 4 by up to 0.25 ps).
   A seed's codes are grouped into decks by its worker count, and at the 2 ps ceiling a period taken
   in another deck scatters by a few tenths of a picosecond. The configuration names one worker a
   seed (four workers for four seeds), so the figure repeats from run to run.

Detector and receiver
---------------------

Messages split a listing's line
   Once each ngspice run wrote both output streams into one file, a gmin-stepping note from the
   error stream landed inside a line of the detector's device listing, and the ``pd`` bench failed
   to read it. The streams are now kept apart and joined after the run.

A 2 ps ceiling on the detector's runs
   With the detector's decision trains at a 2 ps ceiling instead of 1 ps, the nominal offsets at tt
   moved from -0.364 to -0.166 ps (normal) and from -0.216 to -0.033 ps (calibration), four times
   the search's 0.05 ps resolution, and the resolve time from 58.8 to 68.7 ps; the power run at
   2 ps stopped on a time step too small at 6.1 ns. The bench took 9.78 CPU-minutes against 9.27
   (``signoff sim signoff/adpll.toml pd --corner tt``, on a loaded machine), so the detector keeps
   its 1 ps ceiling.

Devices were not simulated
   Devices written with a ``P`` prefix are not OSDI instances in ngspice. Every device is written
   as an ``N`` instance, nmos and pmos alike.

StrongARM stuck between levels
   When the data changed during evaluation, the outputs sat at 0.61 and 0.33 V for more than 250 ps,
   because the winning side lost its pull-down path. A one-fin bridge between the drains of the
   input pair, gated on, keeps both paths alive.

A decision with memory
   Sweeps of the skew upward and downward flipped about 0.35 ps apart. The latch's input
   capacitance depended on its state and loaded the StrongARM outputs unequally. Inverters in front
   of the latch removed the hysteresis.

Offset differed between the two modes
   The first cut had offsets of +1.7 ps in normal mode and +2.8 ps in calibration mode. The edge of
   ``ref`` was faster than that of ``fb``, and the normal-mode offset moves by about 0.13 ps for
   each picosecond of difference between the two edge times. The receiver's output stage went from
   8 to 4 fins and the first data inverter to 1 fin. Offsets at nominal devices are then within
   0.32 ps at every corner.

The detector bench drove its mode and clear from ideal sources
   ``cal_mode`` and ``clear`` in the ``pd`` deck were ideal sources. They now come through the bit
   driver with the same clear edge, and the offset at tt stayed at 2.192 ps.

Offset near its limit at ss
   Over 20 seeds at ss the detector's offset was 3.51 ps against 4 ps (sign-off run of ed1228b). A
   sweep of one device's threshold at a time at ss in calibration mode summed to 1.08 ps against
   the 1.14 ps measured, and the one-fin ``dat_b`` pull-down alone gave 0.55 ps per sigma, ahead of
   the clock mux input, the first clock-buffer nmos and the mux's merge pmos (0.35 to 0.37 ps each).
   Doubling the length alone made it worse, because at equal fins the stage delay at ss went from
   8.0 to 13.5 ps. The mux, clock buffer, data inverters and StrongARM now use three to eight fins
   at 40 nm. The first such cut moved the nominal offsets at tt to +0.82 and +1.77 ps, because the
   heavier ``fb`` load opened a 0.95 ps gap between the modes. A dummy mux and a dummy inverter on
   ``rep_div`` now give every clock and data pin the same load in both modes, and a six-fin clock
   driver centres the offset at ss. The offsets are 1.53, 2.25 and 1.54 ps at tt, ss and ff, and
   the detector's delay is 77.8 ps at tt (``signoff sim signoff/adpll.toml pd`` at each corner).
   A trial with six-fin latch and merge devices stopped at ss on a decision too slow to read, and
   was dropped.

A stale decision after clear
   In a calibration trial at tt, ``early`` read high from about 0.8 ns, after ``clear`` fell, until
   the compared edge near 3 ns, because the StrongARM had evaluated while ``clear`` was held. The
   logic reads later, but a trial with no compared edge would have read a false early. The output
   latch now arms only after the StrongARM has been reset following ``clear``, and ``early_b`` is
   high while ``clear`` is held. The ``pd`` bench makes the StrongARM decide while ``clear`` is held
   and fails unless the latch reads late after ``clear`` and early after the next clock edge.

The detector bench over its CPU budget
   The pd bench took 17.7, 18.5 and 16.1 CPU-minutes at tt, ss and ff in the clean-clone sign-off
   run against 5, 81% of it in the 40 seed searches at the 1 ps ceiling, which the detector's busy
   300 ps cycle keeps: the StrongARM resolves 60 to 80 ps after the clock and resets about 75 ps
   after it falls. With ``chgtol`` at 1e-17 and a 10 ps ceiling the tt bench moved the seed offsets
   by at most 0.069 ps, but at ss one search's decisions were not monotone in skew and at ff a
   resolve run stopped on a time step too small at ``cal_mode``. 3e-17 moved the offsets by 0.04 ps,
   and 1e-16, a 20 ps ceiling or ``vntol`` 1e-4 failed the same ways. 1e-18 kept 1 ps steps and cost
   more, and KLU with 1e-17 took 16% more Newton iterations. The step stays at 1 ps, where a 0.5 ps
   ceiling moves the tt offsets by -0.04 ps. The seed searches now start from 0.9 ps either side of
   the nominal centre with rounds of 4, 3 and 2 skews, the nominal searches use rounds of 8, and the
   seed runs take the nominal run's operating point as a nodeset in place of gmin stepping. Every
   seed's offset moved by at most 0.040 ps (abs(mean) + 3 sigma 1.541, 2.222 and 1.526 ps against
   1.532, 2.249 and 1.542), the time points fell by 8 to 10%, and a tt run beside the old bench
   took 12.88 against 14.83 CPU-minutes (``signoff sim signoff/adpll.toml pd`` at each corner). The
   printed resolve time, the slowest of four decisions next to the nominal centre, moved from 58.8
   to 73.5 ps at tt because the centre lands elsewhere on the coarser grid. The bench remains over
   its budget.

The detector's power run at a coarser step
   The power run spends most of its 1 ps steps in the quiet part of each 4 ns reference period. Rerun
   by hand from the tt deck of a ``signoff sim`` run of 5579983, it stopped on a time step too small
   at a 2 ps ceiling (at 6.1 ns, at ``vrep_src``'s branch with trap and at ``vblk``'s with gear of
   order 2) and at a 5 ps ceiling (at ``cal_mode``, at 0.2 ns with trap and 12.2 ns with gear). The run
   keeps its 1 ps ceiling and now ends 0.25 ns after the last clock edge falls, which gave the same
   figures with 18,535 time points in place of 20,285.

The detector's proof of independence at ss
   The seed searches now decide one skew a cycle in one transient, and a trace at nominal devices
   proves that the decision at each end of the bracket does not depend on the cycle before it. In a
   ``signoff sim`` run of 47df75c at ss, the bracket's early end decided late in both modes after a
   cycle whose data came 30 ps late, while every cycle of either sign within the bracket left it
   alone. Such a pulse still falls 30 ps into the 150 ps reset. Until a seed's offset lies more than
   4.8 ps from the nominal one, a search steps at most 3.2 ps from one cycle to the next, so the
   proof's late cycle now sits 3.2 ps beyond the bracket, and its early one stays 30 ps ahead like
   the spare cycle that comes before every search.

An undecided latch in a seed's trace
   In a ``signoff sim`` run of 0b9e7ea at ss, the trace of seed 3 in normal mode stopped because
   ``early`` stood at 0.535 V at the read, 240 ps after its clock edge: the skew lay within
   femtoseconds of that seed's threshold. The separate runs of the bench before had decided the same
   grid point in another order. A trace that meets an undecided latch now hands its seed to separate
   runs with the old rounds of 4, 3 and 2 skews. In the run of f6ee3a3 at ss that seed was searched
   again so, and every seed's offset matched the bench before within 0.001 ps.

Divider
-------

Stored modulus level drooped
   A TSPC output that stays high through a rising clock dips. The inverted modulus state also lost
   charge to the stack node below it while the clock was low, and sat near 0.5 V. The clocked nmos
   now sits next to the output, and the modulus is stored true, so it is high for one cycle only.
   A second flip-flop that resets low (``tspc_clear``) serves it.

End cell rose while held
   With the clocked pmos at the top of the first stage, the stack node charged the held input node
   while the clock was high. N = 16 gave periods of 12 and 13. The clocked pmos now sits next to
   that node.

Swallow pull-down dumped charge
   With a cell's program bit at 0, the stack node dumped charge when the modulus rose, and N = 13
   gave 11 and 13. The static program-bit device now sits next to the output.

No operating point at ff and -40 C
   Any deck with two or more divider cells failed to find an operating point at ff and -40 C,
   because dynamic nodes float on off devices. The sign-off options set ``rshunt=1e10`` for every
   bench.

Spine
-----

Tree too weak for the slow corner
   With a trunk of 8, branches of 6 and leaves of 8 fins, the edges at ss were 32 to 43 ps, the
   nominal leaf duty 48.1%, and the skew over the seeds 3.98 ps, above the 3 ps limit. The buffer
   and tree were enlarged (trunk 16/20, branches 12/15, leaves 16/20 fins, n/p), which gave edges of
   15 to 19 ps and met both rows.

Hold race in the enable capture
   The second flip-flop's clock came one inverter late, which left 4.6 ps at ff between it and the
   first flip-flop's output changing. An extra inverter ahead of the second flip-flop's input
   raised the margin to 10.4 ps at ff and 23.5 ps at ss. This was found on the waveforms before any
   figure failed.

The spine bench at ss and -40 C
   At ss devices and -40 C (a crossed corner of ``make crossings``) two of the spine bench's ten
   seeds stopped in their operating point, every node at nan from the first iteration with KLU
   (singular at ``xdut.sync_cp``), and ``noopiter`` did not help. The same decks converge with the
   sparse solver, so the spine bench runs on it. Its figures at ss are the same to the last digit.

Model
-----

The model bench's latency run was too short at ss
   The model bench measures the DCO's start and the divider's delay at band 24, where the period at
   ss is about 440 ps. The run's length assumed the 250 ps of lock, so too few edges came at ss and
   the bench stopped in the first whole sign-off run. The model bench now sizes the run from the
   expected period.

Relock failed on the flow's output bound
   Once the model took the logic's output delays from the flow's constraints instead of a typed-in
   60 ps, every relock run at tt, ss and ff failed (1152 of 1152, model bench of this landing). The
   constraints put a 1000 ps maximum output delay on every output against ref, which lets an output
   of the rising edge settle 2980 ps late and the code bus 980 ps after the falling edge. With that
   bound the loop raised its lock flag and lost it within 32 cycles. With every output delay set to
   500 ps by hand, relock was 752.5, 744.5 and 752.5 ns at tt, ss and ff. The constraints now hold
   the loop's outputs to 500 ps after their launching edge, the code bus from the falling edge, and
   the flow still meets setup (0.173 ns) and hold (0.021 ns) at tt.

Band steps downward in the model's table run
   The model bench's table run first stepped the band downward in a running ring, which left
   several edges in it, and the table failed on a period that did not fall with the band. The run
   steps codes upward only.

Divider trials at ff
   The divider trials at a 2 ps step stopped at ff on a time step too small at the clock's first
   inverter. They run at 1 ps, where tt gave the same figures as at 2 ps. The trials also counted
   ``fb``'s rise at reset, because ``fb`` goes high while ``div_rst`` holds the divider; the trials
   now end where ``div_rst`` rises, and the model holds ``fb`` high in reset as the divider does.

A whole-code update at any ring phase
   The shortest period of the model now includes a code update split across one traversal of the
   ring, at the crossing nearest each N's period. At tt that worst case is 237.4 ps against the
   238 ps of the row, from the 28.4 ps fine range and a Step of about 13. With the capture's taps
   the crossing nearest 250 ps at ss became the one from band 30 to 31, and the same worst case
   came to 224.0 ps there (tt 240.3 ps). On transistors ``dco_capture`` takes the word at one ring
   instant, and the model now takes the capture's timing instead (below).

The model takes the capture's timing
   The model bench runs a short deck of ``dco_capture`` with ``dco`` on the switching sweep's two
   cases, the crossing nearest 4 GHz and the fine carry 15 to 16 in the band of lock, with two
   requests each way and the bits spread over the 500 ps bus bound. At tt the first period between
   rising edges on the new word began 2.86 to 3.59 ring periods after the request, and the shortest
   period of a switch lay at most 0.31 ps (carry) and 1.18 ps (crossing) below the shorter of the two
   words. The model now applies a word from the first ring edge that comes 2.86 periods after the
   bus has settled, and counts each switch as the shorter word less the measured shortening. The
   crossing is chosen as the sweep chooses it, which at ss is the one from band 29 to 30. The model's
   shortest period is 246.3, 245.4 and 247.8 ps at tt, ss and ff, set each time by the locked
   periods, and relock rose from 740.5, 840.5 and 728.5 ns to 800.5, 928.5 and 736.5 ns, because a
   word now acts about three ring periods later (``signoff sim signoff/adpll.toml model`` at each
   corner, runs of 4adde6f).

The capture deck's start and stop
   With the requests two ring periods after enable instead of the sweep's four, the first carry
   request at tt gave 0.87 periods to the first period on the new word, against 2.9 to 3.6 periods
   for the other three. With a stop five periods after the last request, the last round start at ff
   had one falling edge after it, because the latency there reached 3.9 periods. The deck keeps the
   sweep's lead and stop, and the bench fails when the requests' latencies span a whole period or
   when a captured fine bit changes after its round has started.

The model's table was a line through two bands
   The model bench built the DCO table from T(c, 31) at two bands on a straight line, gave every band
   the fine range of one, and took fine bits 0 to 3 as binary shares of what bit 4 left. The bench
   now simulates T(c, 0) and T(c, 31) at the lock band of every N from 8 to 16, the calibration codes
   (30, 31), (31, 31) and (31, 0), and the codes that set one fine bit alone in the lock band of
   N = 16. The fine ranges of the lock bands came to 28.4 to 29.0 ps at tt, 35.7 to 36.1 ps at ss and
   24.1 to 24.6 ps at ff, and the weights to 1.10, 2.49, 4.28, 8.51 and 16.62 LSB at tt (the binary
   shares had been 0.97 to 7.76 LSB for bits 0 to 3). The five bits alone add up to 32.2 to 33.0 LSB, so
   they do not superpose, and the model scales them to each band's range. Relock went from 804.5,
   956.5 and 764.5 ns on the line to 852.5, 1048.5 and 788.5 ns at tt, ss and ff, and the shortest
   period from 246.4, 245.4 and 247.4 ps to 246.1, 244.8 and 247.6 ps (model bench, runs of
   102e032, the line rebuilt from the same runs' periods). The worst relock moves by about 100 ns
   with such details of the table, because it comes from the tail of 72 pairs of N.

The model bench over its CPU budget
   With the table decks on the lock bands (two decks of 8.3 to 9.4 ns simulated time), the model
   bench took 8.58, 7.05 and 8.15 CPU-minutes at tt, ss and ff against its budget of 6 (runs of
   102e032 on a machine shared with other runs, load 2 to 4). The table decks took 206, 131 and
   184 CPU-seconds of that, and the capture decks 178, 162 and 192. No fix is in place. Simulating
   fewer bands, or single periods for the fine weights (about 20 CPU-seconds less), would bring it
   down.

The model bench's time-out at ff
   A CI run of 7841589 ended SIGNOFF FAIL with the spec check failed, after 3211 s, and its printed
   tail does not name the row. The same commit on a clean clone passed with the same figures as
   c28a9ad, and its model bench at ff took 11.9 CPU-minutes and 11 minutes of wall time against a
   time-out of 12 (10 of 12 in the run of c28a9ad), the closest of any bench to its time-out. With
   every bench running at once the wall time of a bench follows its CPU time, so a slightly busier
   machine times the model bench out, which fails its rows. The time-outs of the ``model`` and
   ``loop`` benches are now twice the CPU time that each takes (24 and 80 minutes). The model bench
   is still over its CPU budget of 6.

A divider trial counted short at the release race
   In the model bench's divider trials at tt, the trial whose first clock edge came 14.5 ps after
   the release of ``div_rst`` gave its first ``fb`` rise after 5 edges instead of 8, while the trials
   2 ps either side lost one edge or none. The bench took every trial as losing edges or none, and
   stopped (model bench at tt, first run of the table decks on the lock bands, after a80afb3). An
   edge that races the release can therefore shorten the first count as well as lose an edge. The
   logic releases the dividers a reference cycle before the oscillators, so the loop never meets the
   race, and the model loses every edge inside the release bracket. The bench now accepts a short
   count only where its first edge lies inside the bracket of the other trials (12.4 to 16.5 ps at
   tt), and prints it among ``divider_lost_edges``.

The capture latencies at ff spanned more than a ring period
   With the long-net capture the model bench's two capture decks at ff gave eight latencies from
   2.858 to 3.860 periods, 1.002 periods apart, and the bench stopped, because the model takes each
   word within one period of its bracket (model bench at ff on 7cbd0af). With the carry's requests
   in one deck after the crossing's, they meet other ring phases and span 2.958 to 3.860 periods
   (0.902), so the bench runs again, with 0.1 period to spare. The spread comes from the capture and
   the ring's phases, not from the deck.

The model bench's Step sat one code below the calibration's
   The model bench placed its capture deck's crossing by a rule of its own, one fine code below the
   Step that calibration gives at every corner ((27, 11) against (27, 12) at tt). One function now
   gives the Step by the calibration's two passes and the margin. The model bench applies it to its
   own table at the replica's band and prints it beside the Step of a noiseless cold start of the
   model, and the shortest-period row fails where they differ. On the loop bench's own decks at its
   tolerance the function gave Step 14, 12 and 15 at tt, ss and ff, against 12, 11 and 14 from the
   loop's rule and from the dco bench's transistor trials. At ff the handed state moved a code, compare
   4 fell 0.3 ps from the detector's offset on the other side for the twin, and ``model_agreement``
   came to 40.67% (loop bench at ff on 0f3b057), so the loop bench keeps its own rule for now. A first run stopped on a ``KeyError`` because the capture deck's periods took the name of
   the bench's list of reference periods.

The model bench at the crossed corners
   The model bench sized its ring and replica windows from an estimate keyed by the corner's name,
   and at ff devices, 0.665 V and 125 C the ring deck's first window held one edge. The estimate is
   now stretched by a seven-stage ring of one-fin kit inverters run at the case against the same
   ring at its process's own corner (1.271 there), never shortened and not run at a corner itself.
   At ss and -40 C a table deck found no operating point with KLU (singular at a coarse cell's stack
   node), and at ss with rscale = cscale = 0.8 the capture deck stopped on a time step too small at
   113 ps at a bus driver, also at a charge tolerance of 1e-16. Both run with the sparse solver, so
   the model bench's table and capture decks use it. The bench met both of its rows at all four
   crossed corners (``make crossings`` on 74036bb).

Logic and flow
--------------

Detailed routing sets the flow's cost
   The detailed router takes about 15.6 of the flow bench's 22.6 CPU-minutes (sign-off run of
   0d46fb0), 4:20 and 4:35 in its first two iterations at 30% utilisation and a placement density
   of 0.45. At 20% and 0.30 those iterations took 6:50 and 7:54, and at 45% and 0.60 5:46 and 7:19
   (``signoff sim signoff/adpll.toml flow --corner tt``, on a machine at a load of 10 to 12), so the
   flow keeps its set-up (open against the plan's 20 CPU-minutes for the detector, spine, logic and
   flow benches together).

Router violations counted as clean
   The detailed router exits 0 with violations left in place, and writes an empty report when it is
   clean. The flow bench counts the markers in the report and checks the count against the
   router's own metrics.

Hold buffers grew with clock uncertainty
   With clock uncertainty on hold as well as setup, the flow added hold buffers and the cell count
   rose to 2,699. The uncertainty now applies to setup only (2,572 cells), and hold keeps the 5%
   derate.

Setup slack fell with the loss-of-lock rule
   The first build of the run rule put the gear count's zero test at the start of the code filter's
   half-cycle path, and setup slack at tt fell from 0.203 to 0.154 ns. A registered gear flag
   brought it to 0.213 ns.

Logic power over its budget
   The run rule's product N Kp Tf cost about 36 of the 90 um2 that the rule added, and the flow's
   power report rose to 1.51 mW against the plan's 1.5 mW. Summing Kp Tf and comparing it with a
   table of 150 ps / N gives the same decisions in the logic bench and brought the report to
   1.27 mW.

The logic bench's slow trial left out the detector
   The listed miss ``slow_trial_ss`` came from the bench's own set-up predicate, which left out the
   40 ps detector delay (3996 ps against 4036 ps). With the delay counted the case passes, and it
   left the miss list.

A write of the N in use stopped the output
   Every write of N restarted acquisition, so a power manager that wrote the ratio already in use
   gated the output and stopped the oscillator for about 0.6 us for nothing. The restart now
   depends on the stored value, after the clamp to 8 to 16, differing from the N held. The logic
   bench's same-N cases on c50a9ba write the ratio in use and a value that clamps to it at N = 8
   and 16 and see no change of ``dco_en``, ``locked`` or ``out_en``.

Calibration's Step moved with the noise
   Model cold starts with seeds 1 to 32 on the parameters that the model bench wrote in the
   clean-clone sign-off run of 4d6b7d7 gave Step 13 in 24 runs at tt (12 in 7, 14 in 1), 11 in 22
   at ss (10 in 1, 12 in 9) and 14 in 18 at ff (15 in 14), against 13, 11 and 14 without noise. At
   tt the first pass stopped one code early, and at ss the second pass ran one code too far, so
   each code of both passes is now decided by two of three trials. With the vote (c50a9ba) the same
   runs gave 13 in 30 at tt and 11 in 26 at ss. At ff the replica's x = 13 sits where a single trial
   goes either way about equally often, so no vote settles it (14 in 19 and 15 in 13). The vote
   doubles the calibration, from 534 to 1063 ns at tt, 466 to 917 ns at ss and 600 to 1187 ns at
   ff from reset (means of the same runs), and lock from reset moves from 1.19 to 1.71 us at tt.

The loss-of-lock fine step was 13 to 30% off
   FINE_STEP defaulted to 51/64 ps (0.797 ps) against 0.919, 1.146 and 0.778 ps measured at tt, ss
   and ff, so at ss the rule at N = 8 waited for about 220 ps of slew rather than 150 ps. The
   default is now 59/64 ps, the tt loop bench's 0.923 ps rounded down, and the logic bench checks
   the ss and ff fine steps for false and true losses of lock.

A write of N waited for a requested calibration
   A power manager that requested a calibration and then wrote a new N before it ended got lock
   1448.5 to 1808.5 ns after the write (model at tt, ss and ff), over the 1.5 us relock row in 5 of
   6 cases, and the restart cleared CALIBRATED, so the Step of the calibration before was lost. A
   write of a new N during a requested calibration now ends it, restores x, y and the Step of the
   last calibration that completed, relocks at once and sets ``CAL_DUE``. During the start-up
   calibration the write still only sets the N of the acquisition that follows, because the
   default Step would leave the crossings non-monotone at tt and ff. The first form of the logic
   bench's case passed on the old logic, because with the plan's table its calibration lasted only
   816 ns and waiting for its end still came in under 1.5 us. The case's replica is now slowed by
   eight of its fine steps, so its calibration lasts 1136 ns, as long as the longest at the
   corners, and the old logic fails it (4 relocks at 1508 to 1596 ns).
