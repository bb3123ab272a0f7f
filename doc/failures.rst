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
   ``bbpd``, everything else in Verilog) spent 102 s on 56 ns. The settling run now sets a 2 ps
   ceiling, and the truncation-error control refines the steps at every edge.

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
   the 2 ps run. The settling run and its probe now use a 1 ps ceiling at every corner. Its
   oscillator and dividers are behavioural, so no compared transistor period depends on this step.

No operating point for the transistor loop at ff (open)
   In the sign-off run on a clean clone of commit ed1228b the settling run at ff locked in 168 ns,
   but the transistor probe, the ten-cycle deck stopped before its first compare, found no operating
   point (timestep too small at the initial point). It holds the DCO, the divider, the spine, the
   detector and the receiver, the same mix of nodes without a DC path that stopped the calibration
   trials at ff. The trials now start from 1 ns of transient from every node at zero, and the loop's
   transistor decks need the same start, so the loop rows at ff stay open.

The detector's replica input was tied to ground in the loop decks
   In the settling and transistor runs the detector's ``rep_div`` input was tied straight to
   ground. It now comes through the bit driver held low, as the output stage of the replica's
   divider holds it while that divider is in reset.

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

The bench ran three simulations on two workers
   The band-31 table of the main DCO was split over both workers while the replica's table ran
   beside it, so three ngspice processes ran at once on a budget of two. The main table now takes
   the workers less one.

Crossings above 4 ps at ss (open)
   After calibration at ss (x = 7, y = 8, Step = 9) the crossings are 4.58 to 4.73 ps, except 3.98 ps
   from band 0 to band 1, against the specification's 4 ps (``signoff sim signoff/adpll.toml dco
   --corner ss``). The first ``dco_clk`` edge after enable comes about 10 ps earlier at band 30 than
   at band 31 (87.2 ps against 97.3 ps at tt, and 97.1 ps from the replica at band 31). Pass 1
   compares band 30 with the replica's band 31, so the start offsets of the two passes differ by
   about one fine code instead of cancelling. Read against the stepped tables, pass 1 comes out 9 to
   16 ps low at every corner and pass 2 within 2.5 ps. At ss the 2.28 ps carry from code 7 to 8 adds
   to it, and Step 9 gives 4.65 ps where Step 7 would give 1.31 ps. The start of the ring from its
   enable gate has to be made the same for every band.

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

The fine code steps back at its major carry (open)
   In the band-31 tables of the replica and the main DCO at tt, the period at f = 16 is about 1 ps
   longer than at f = 15, where the binary bank's largest bit takes over from the four below it.
   The calibration search therefore takes its first trial from the first code whose period is
   below the target, as the logic's search from zero would, and does not assume a monotone table.

A short period after a fine-code change (open)
   In the stepped band-31 run at tt, the first period after the fine code changed from 6 to 8 was
   174.1 ps between periods of 180.1 and 177.4 ps. The switching sweep is not built yet, and it is
   the bench that must show whether a one-LSB step in lock gives such a period.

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

Detector and receiver
---------------------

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

Model
-----

The model bench's latency run was too short at ss
   The model bench measures the DCO's start and the divider's delay at band 24, where the period at
   ss is about 440 ps. The run's length assumed the 250 ps of lock, so too few edges came at ss and
   the bench stopped in the first whole sign-off run. The model bench now sizes the run from the
   expected period.

Logic and flow
--------------

Router violations counted as clean
   The detailed router exits 0 with violations left in place, and writes an empty report when it is
   clean. The flow bench counts the markers in the report and checks the count against the
   router's own metrics.

Hold buffers grew with clock uncertainty
   With clock uncertainty on hold as well as setup, the flow added hold buffers and the cell count
   rose to 2,699. The uncertainty now applies to setup only (2,572 cells), and hold keeps the 5%
   derate.
