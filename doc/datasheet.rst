murtileadpll datasheet
======================

murtileadpll is a per-tile all-digital PLL on ASAP7 low-threshold FinFETs. It multiplies a 250 MHz
reference by an integer N of 8 to 16, giving 2.0 to 4.0 GHz in 250 MHz steps, and drives a
four-leaf clock spine. This is a pre-layout design on predictive models. Every figure below names its
source (schematic, model or routed logic) and the run that made it. No figure comes from an extracted
layout, because no analog block is drawn.

Operation
---------

After reset the logic calibrates the DCO's coarse-to-fine crossing, powers the replica down,
acquires the frequency by a ten-trial successive approximation, and tracks the phase with a
bang-bang detector and a digital PI filter at the reference rate. The output is ungated at lock. A
write of N, a loss of lock or a calibration request gates the output and restarts acquisition. A
calibration request runs calibration first. Lock is lost on evidence that the locked limit cycle
and a 60 ps phase step cannot give: a run of equal decisions longer than both 16 and
150 ps / (N Kp Tf), the code at either end with 16 decisions pushing past it, or an ``fb`` count
other than 32 in a 32-cycle window. The status register names the rule that fired and shows when
the code sits at an end (``AT_LIMIT``).

The DCO code is a band c = 0..31 (a thermometer ``coarse_t``, band c has 31 - c coarse cells in the
ring) and a fine code f = 0..31 (``fine``, a binary bank of switched NAND loads). The logic's code
word maps onto (c, f) with the calibrated Step and with hysteresis. A word that dithers at a band
edge stays in one band.

Calibration
~~~~~~~~~~~

The replica DCO holds band K + 1 = 31 only, built from the same cells as the main DCO, and drives a
divide-by-16 copy of the feedback divider. Each trial holds both oscillators and both dividers in
reset and clears the detector's latch. The dividers are released one reference cycle before the
oscillators, which start together on one reference edge. The detector is clocked by ``fb`` and
samples the replica's divided clock, and the decision is read on the second reference edge after
release.

.. list-table::
   :header-rows: 1

   * - Pass
     - Main DCO
     - Replica
     - Search
     - Result
   * - 1
     - (K, 31)
     - (K + 1, x)
     - x from 0 until the replica leads
     - x
   * - 2
     - (K + 1, y)
     - (K + 1, x)
     - y from 0 until the replica no longer leads
     - y

Step is y + m, with m the ``STEP_MARGIN`` register (default 1). Replica mismatch, divider start skew
and detector offset enter both passes alike and cancel. If a pass finds no change, the status
register reports a failed calibration, Step takes the ``DEFAULT_STEP`` register, and the loop still
locks. The registers are listed in "Logic registers", section Register map.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - ``refrx``
     - ``ref_in`` to ``ref``
     - reference receiver with hysteresis
   * - ``bbpd``
     - ``ref fb rep_div cal_mode clear`` to ``early early_b``
     - StrongARM bang-bang detector with a calibration input mux and an output latch
   * - ``dco``
     - ``dco_en coarse_t0..30 fine0..4`` to ``dco_clk``
     - cascaded DCO
   * - ``dco_replica``
     - ``rep_en rep_fine0..4`` to ``rep_clk``
     - the DCO pruned to band 31, with a dummy load equal to that of ``dco_clk``
   * - ``mmd``
     - ``dco_clk n_sel0..4 div_rst`` to ``fb``
     - TSPC 2/3-cell divider, N = 8..16
   * - ``div16``
     - ``rep_clk div_rst`` to ``rep_div``
     - divide-by-16 copy of ``mmd``
   * - ``spine``
     - ``dco_clk out_en`` to ``leaf0..3``
     - glitch-free output gate, buffer and four-leaf inverter tree
   * - ``adpll_logic``
     - ``ref_clk rst_n early fb reg_*`` to codes, enables and ``reg_rdata``
     - sequencer, calibration, acquisition, PI filter, lock detection, registers

Every analog block uses supplies ``vdd vss``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 0.70 V
     - 25 C
     - nominal
   * - ss
     - slow
     - 0.665 V
     - 125 C
     - +20%
   * - ff
     - fast
     - 0.735 V
     - -40 C
     - -20%

Every net carries an estimated wire load that scales with the capacitors (0.15 fF on a local net).
Mismatch runs give each transistor a seeded threshold offset of 15 mV / sqrt(nfin l / 20 nm) sigma.

Performance
-----------

.. include:: results.rst

Block figures
~~~~~~~~~~~~~

All figures below come from the sign-off run of 2026-12-21 (``signoff run signoff/adpll.toml`` on a
clean clone of commit ed1228b). They are schematic figures unless marked. Every transistor period
that the loop bench compares runs at a 2 ps step ceiling, at which a 250 ps period comes out about
0.75% long, so the DCO frequencies here are those of the table runs and not of the loop decks.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - DCO frequency, (0, 0) and (31, 31) (GHz)
     - 1.299, 6.229
     - 0.964, 4.495
     - 1.655, 8.215
     - ``dco``
   * - DCO coarse step, mean and spread over bands (ps)
     - 18.86, 0.89
     - 25.25, 0.80
     - 14.92, 0.93
     - ``dco``
   * - DCO fine step (ps) and fine range over coarse step (worst band)
     - 0.800, 1.274
     - 1.027, 1.252
     - 0.654, 1.318
     - ``dco``
   * - Replica minus main period at band 31, f = 0, 15, 31 (ps)
     - -0.92, -0.81, -0.58
     - -0.78, -0.75, -0.75
     - -0.33, -0.51, -0.57
     - ``dco``
   * - Calibration on transistors: x, y, Step
     - 7, 8, 9
     - 7, 8, 9
     - 8, 9, 10
     - ``dco``
   * - Crossing after calibration, smallest and largest (ps)
     - 2.26, 3.06
     - 3.98, 4.74
     - 1.86, 2.72
     - ``dco``
   * - Preset code and its simulated period error (ps)
     - (27, 12), -0.23
     - (30, 29), -0.30
     - (23, 18), +0.26
     - ``loop``
   * - Settling run: lock from a 60 ps error at N = 16 (ns)
     - 128.0
     - 128.0
     - 168.0
     - ``loop``, settling run (behavioural DCO and dividers, transistor ``refrx`` and ``bbpd``)
   * - Ten cycles on transistors: count errors, correction (ps), peak-to-peak period (ps)
     - 0, 36.7, 2.18
     - 0, 46.4, 2.37
     - no operating point
     - ``loop``, transistor run
   * - Power at 4 GHz: DCO, divider, receiver and detector, logic (mW)
     - 0.093, 0.005, 0.002, 0.097
     - 0.052, 0.005, 0.002, 0.118
     - 0.162 (logic)
     - ``loop``, transistor run; logic synthesised at the corner's library with the settling run's
       activity
   * - Loop power, replica off, spine excluded, and spine power (mW)
     - 0.196, 0.171
     - 0.176, 0.175
     - not measured
     - ``loop``
   * - Relock over every change of N, and the shortest ungated period (model)
     - 1008 ns, 249.14 ps
     - 796 ns, 248.83 ps
     - 896 ns, 249.48 ps
     - ``model``
   * - Detector offset, worse mode, 20 seeds, abs(mean) + 3 sigma (ps)
     - 2.19
     - 3.51
     - 1.51
     - ``pd``
   * - Leaf duty cycle and skew, 10 seeds
     -
     - 49.50 to 50.65%, 1.02 ps
     -
     - ``spine``
   * - Logic bench failures, and unknown output bits after reset
     - 0 (one listed miss), 0
     -
     -
     - ``logic``
   * - Routed logic: setup and hold slack with a 5% derate, route violations, cells
     - 0.203 ns, 0.022 ns, 0, 2648
     -
     -
     - ``flow``, slow and fast libraries

Power is far below the plan's budget because the kit's devices carry no junction capacitance and
the nets carry only their estimated wire loads.

.. figure:: tuning.png

   DCO tuning from the ``dco`` bench's tables (schematic), sign-off run of 2026-12-21. The shaded
   band is the 2.0 to 4.0 GHz output range.

.. figure:: lock.png

   Phase error at the detector at tt, sign-off run of 2026-12-21: the settling run (behavioural DCO
   and dividers fitted at tt, transistor ``refrx`` and ``bbpd``, logic in ``d_cosim``) and the ten
   cycles with every block on transistors, which start from the code word that the settling run
   held (632, one LSB below the preset) with the same 60 ps error. The settling run's limit cycle is
   about 25 ps peak.

Random jitter and phase noise are not estimated yet. The noise bench is an open item.

Verification
------------

All figures come from ``signoff run signoff/adpll.toml``, which runs each bench at the corners that
its rows name. The CPU minutes below are each bench's own ``cpu_minutes`` from the sign-off run of
2026-12-21 on a machine of 8 cores, where the whole run took 57.5 minutes and 395 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - CPU minutes a corner
   * - ``dco``
     - DCO table at f = 0 and 31 for every band, a start from enable, the replica and band-31 tables,
       both calibration passes as transistor trials, T(c+1, Step) at every crossing
     - 57.5 (tt), 76.0 (ss), 49.9 (ff); the plan's budget is 35
   * - ``loop``
     - codes near lock and the preset search, the latency run, the settling probe and run, the
       logic's power, the transistor probe and ten reference cycles on transistors
     - 44.0 (tt), 41.2 (ss), not printed at ff, where the bench stopped; the plan's budget is 20
   * - ``model``
     - DCO, replica, divider and detector figures, then every change of N in the model
     - 16.2 (tt), 20.2 (ss), 13.6 (ff); the plan's budget is 4
   * - ``pd``
     - offsets at nominal devices and over 20 seeds in both modes, delays, power
     - 8.2 (tt), 10.3 (ss), 9.4 (ff)
   * - ``spine``
     - duty, skew, power and gate pulses at nominal devices, then 10 seeds
     - 2.0 (ss)
   * - ``logic``
     - the logic bench around the model and the Icarus reset test
     - under 0.1, once
   * - ``flow``
     - the kit's stock OpenROAD flow on the logic
     - 23.1, once

The whole run is over the plan's CPU table, mostly in the ``dco`` and ``loop`` benches, which
simulate more transistor time than the plan assumed.

Open items
----------

Every row, block and fault of the specification that is not met or not built yet stands in
``signoff/pending`` with its reason, and CI prints that list after the sign-off run.
