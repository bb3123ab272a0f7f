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
write of N, a loss of lock (eight equal decisions in a row) or a calibration request gates the
output and restarts acquisition. A calibration request runs calibration first.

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
locks. The registers are listed in the register reference (``doc/registers.rst``).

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
~~~~~~~~~~~~

All figures below come from the sign-off run of 2026-12-20 (``signoff run signoff/adpll.toml`` on a
clean clone of commit 1bbc84e). They are schematic figures unless marked. Figures of a bench that
stopped at a corner are missing for that corner, and the reason is in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Bench
   * - DCO frequency, (0, 0) and (31, 31)
     - 1.655 and 8.215 GHz
     - ff
     - ``dco``
   * - DCO coarse step, mean and spread over bands
     - 14.92 and 0.93 ps
     - ff
     - ``dco``
   * - DCO fine step and fine range over coarse step (worst band)
     - 0.654 ps and 1.318
     - ff
     - ``dco``
   * - DCO with every wire load doubled: fmax, worst fine ratio, coarse step
     - 3.90 GHz, 0.99, 27.39 ps
     - ss (stretch)
     - ``dco``
   * - Replica minus main period at band 31, f = 0
     - -0.33 ps (ff), -0.74 ps (ss, wires doubled)
     - ff, ss
     - ``dco``
   * - Calibration on transistors: x, y, Step
     - 1, 2, 3, in 4 trials; compared edges 4.58 ns after release
     - ss, wires doubled
     - ``dco``
   * - Settling run: lock from a 60 ps error at N = 16
     - 204 ns
     - ss
     - ``loop`` (behavioural DCO and dividers, transistor ``refrx`` and ``bbpd``)
   * - Detector offset, worse mode, 20 seeds, abs(mean) + 3 sigma
     - 2.19, 3.51, 1.51 ps
     - tt, ss, ff
     - ``pd``
   * - Detector and receiver delay (ref pin to ``early``; ``ref_in`` to ``ref``)
     - 70.4 and 29.2 ps
     - tt
     - ``pd``
   * - Leaf duty cycle and skew, 10 seeds
     - 49.50 to 50.65%, 1.02 ps
     - ss
     - ``spine``
   * - Spine power at 4 GHz, leaves loaded
     - 0.175 mW
     - ss
     - ``spine``
   * - Relock over every change of N, and the shortest ungated period (model)
     - 1144 ns, 249.14 ps (tt); 848 ns, 248.83 ps (ss); 936 ns, 248.85 ps (ff)
     - tt, ss, ff
     - ``model``; ss from ``signoff sim signoff/adpll.toml model --corner ss`` after the latency
       run was sized from the expected period, which gave the same tt figures again
   * - Logic bench failures, and unknown output bits after reset
     - 0 (one listed miss), 0
     - none
     - ``logic``
   * - Routed logic: setup and hold slack with a 5% derate, route violations
     - 0.740 ns, 0.022 ns, 0
     - slow and fast libraries
     - ``flow``
   * - Routed logic: cells, area, power at 250 MHz (fast library corner)
     - 2660, 286.9 um2, 1.17 mW
     - fast library
     - ``flow``

.. figure:: tuning.png

   DCO tuning from the ``dco`` bench's tables (schematic), sign-off run of 2026-12-20. The shaded
   band is the 2.0 to 4.0 GHz output range. The tt and ss tables at nominal wire loads are missing
   because the bench stopped there.

.. figure:: lock.png

   Phase error at the detector in the settling run at ss (behavioural DCO and dividers fitted at
   ss, transistor ``refrx`` and ``bbpd``, logic in ``d_cosim``), sign-off run of 2026-12-20. The
   limit cycle of the bang-bang loop is about 30 ps peak.

Random jitter and phase noise are not estimated yet. The noise bench is an open item.

Verification
------------

All figures come from ``signoff run signoff/adpll.toml``, which runs each bench at the corners that
its rows name.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - CPU minutes a corner (sign-off run of 2026-12-20)
   * - ``dco``
     - DCO table at f = 0 and 31 for every band, a start from enable, the replica and band-31 tables,
       both calibration passes as transistor trials, T(c+1, Step) at every crossing
     - stopped at tt, ss and ff; the plan's budget is 20
   * - ``loop``
     - codes near lock, the latency run, the settling probe and run, ten reference cycles on
       transistors
     - stopped at every corner; the plan's budget is 20
   * - ``model``
     - DCO, replica, divider and detector figures, then every change of N in the model
     - 16.1 (tt), 14.3 (ff); 18.1 (ss, in its own run after the fix)
   * - ``pd``
     - offsets at nominal devices and over 20 seeds in both modes, delays, power
     - 9.5 (tt), 9.6 (ss), 9.3 (ff)
   * - ``spine``
     - duty, skew, power and gate pulses at nominal devices, then 10 seeds
     - 2.3 (ss)
   * - ``logic``
     - the logic bench around the model and the Icarus reset test
     - under 0.1, once
   * - ``flow``
     - the kit's stock OpenROAD flow on the logic
     - 21.5, once

The whole run took 62 minutes on 8 cores, over the plan's 35, because every DCO and loop run
simulates more transistor time than the plan assumed.

Open items
----------

Every row, block and fault of the specification that is not met or not built yet stands in
``signoff/pending`` with its reason, and CI prints that list after the sign-off run.
