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
   ceiling ran clean (426 CPU-s for 600 ns) and is what the bench uses. Any time reversal or
   ngspice error fails the run.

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
