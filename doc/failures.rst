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
