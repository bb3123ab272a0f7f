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

RUN_FIGURES

Verification
------------

All figures come from ``signoff run signoff/adpll.toml``, which runs each bench at the corners that
its rows name.

BENCH_TABLE

Open items
----------

Every row, block and fault of the specification that is not met or not built yet stands in
``signoff/pending`` with its reason, and CI prints that list after the sign-off run.
