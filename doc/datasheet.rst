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

Code capture
~~~~~~~~~~~~

``dco_capture`` holds the code that the ring runs on. The logic toggles ``code_load`` on the falling
edge of ``ref`` that launches a new word. Four flops clocked by the ring bring the request into the
ring's time and open a load period of one ring period, 2.5 to 3.5 periods after the request arrives.
At any period of 238 ps or more that is at least 595 ps, so the bus has settled within the 500 ps
that the flow's constraints allow it. In the load period each bit's latch opens once. The fine
latches open as the edge leaves the fine stage, and the fine bank's enables settle while the fine
nodes are idle. The coarse latches open when the edge is back between the line's return and the
last fine node, so the coarse line changes while the edge is in the start and fine stage. Every
latch closes as ``node3`` falls, so the whole word is taken at one ring instant. The round after a
capture runs wholly on the new code, and every round before it wholly on the old. While ``dco_en``
is low every latch is open, so a start runs on the code on the bus.

The fine bank's bit drivers are the latches' output stage, sized to their loads and wires. A bench
with a static code drives ``dco`` through the same drivers (``capture_fine_drive``) and loads the
taps with the capture's window stage. The coarse pins of those benches are driven through the
logic's bit driver (2 kOhm and 0.5 fF), weaker than the capture's 12-fin driver, which only lengthens
their settling. The replica takes the same fine drivers and no register, because its code is static
through a calibration trial.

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
     - ``dco_en coarse_t0..30 fine_b0..4`` to ``dco_clk tap_fine tap_return``
     - cascaded DCO; ``fine_b`` are the fine bank's enables, ``tap_fine`` and ``tap_return`` time the capture
   * - ``dco_capture``
     - ``dco_en code_load coarse_t0..30 fine0..4 tap_fine tap_return`` to ``cap_t0..30 cap_fine_b0..4``
     - the code register: load-request synchroniser, one latch a bit, the bit drivers of both banks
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

The figures below are schematic figures unless marked. They come from the sign-off run of
2026-12-21 (``signoff run signoff/adpll.toml`` on a clean clone of commit 1bd44ee). Every transistor
period that a bench compares with another runs at one 2 ps step ceiling.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - DCO frequency, (0, 0) and (31, 31) (GHz)
     - 1.297, 6.525
     - 0.965, 4.784
     - 1.647, 8.477
     - ``dco``
   * - DCO coarse step, mean and spread over bands (ps)
     - 19.01, 0.90
     - 25.54, 0.83
     - 15.00, 0.89
     - ``dco``
   * - DCO fine step (ps) and fine range over coarse step (worst band)
     - 0.919, 1.475
     - 1.146, 1.385
     - 0.778, 1.546
     - ``dco``
   * - Fine-bit weights at band 31 (LSB), and the largest step back of the fine code (ps, negative
       where every carry shortens the period)
     - 0.93, 2.30, 4.21, 8.41, 16.60; -0.53
     - 1.12, 2.41, 4.27, 8.44, 16.80; -0.70
     - 1.30, 2.28, 4.11, 8.22, 16.65; -0.36
     - ``dco``
   * - Replica minus main period at band 31, f = 0, 15, 31 (ps)
     - -0.78, -0.54, -0.80
     - -0.80, -0.82, -0.83
     - -0.39, -0.71, -0.34
     - ``dco``
   * - Calibration on transistors: x, y, Step
     - 10, 11, 12
     - 8, 9, 10
     - 11, 12, 13
     - ``dco``
   * - Crossing after calibration, smallest and largest (ps)
     - 1.41, 2.36
     - 1.68, 2.51
     - 0.97, 2.02
     - ``dco``
   * - Step from the simulated bands near lock, preset code and its simulated period error (ps)
     - 12, (26, 29), +0.11
     - 10, (30, 17), -0.28
     - 14, (23, 15), -0.16
     - ``loop``
   * - Settling run: lock from a 60 ps error at N = 16 (ns)
     - 128.0
     - 128.0
     - 128.0
     - ``loop``, settling run (behavioural DCO and dividers, transistor ``refrx`` and ``bbpd``)
   * - Ten cycles on transistors at Kp = 1, Ki = 2^-4: count errors, wrong moves, correction
       against the start code's drift (ps), peak-to-peak period (ps)
     - 0, 0, 146.3, 2.13
     - 0, 0, 53.8, 2.79
     - 0, 0, 53.6, 4.91
     - ``loop``, transistor run
   * - The model on the same step: largest difference from the transistor run, share of the step
     - 4.82% over 10 cycles
     - 2.28% over 3 cycles
     - 7.50% over 5 cycles
     - ``loop``, model against the transistor run
   * - Power at 4 GHz: DCO, divider, receiver and detector, logic (mW)
     - 0.103, 0.005, 0.002, 0.153
     - 0.068, 0.005, 0.002, 0.160
     - 0.179, 0.006, 0.003, 0.203
     - ``loop``, transistor run; logic synthesised at the corner's library with the settling run's
       activity
   * - Loop power, replica off, spine excluded, and spine power (mW)
     - 0.263, 0.171
     - 0.235, 0.176
     - 0.391, 0.167
     - ``loop``
   * - Relock over every change of N with seeded noise and start states, and the shortest period
       including a whole-code update split across one ring traversal (model)
     - 752.5 ns, 237.39 ps
     - 744.5 ns, 245.15 ps
     - 752.5 ns, 244.44 ps
     - ``model``
   * - Detector offset, worse mode, 20 seeds, abs(mean) + 3 sigma (ps)
     - 1.53
     - 2.25
     - 1.54
     - ``pd``
   * - Leaf duty cycle and skew, 10 seeds
     -
     - 49.50 to 50.65%, 1.02 ps
     -
     - ``spine``
   * - Logic bench failures, and unknown output bits after reset
     - 0 (no listed miss), 0
     -
     -
     - ``logic``
   * - Routed logic: setup and hold slack with a 5% derate, route violations, cells
     - 0.173 ns, 0.021 ns, 0, 3382
     -
     -
     - ``flow``, slow and fast libraries

Power is far below the plan's budget because the kit's devices carry no junction capacitance and
the nets carry only their estimated wire loads. The model's relock runs take the logic's output
delays from the flow's constraints (500 ps after the launching edge), the DCO's jitter from a thermal
estimate on the ring's measured power, and the detector's noise from kT/C on the ``fb`` wire over
its measured slope, each with a fixed seed. The shortest period at tt misses its row only in the
worst case of a code update that lands mid-traversal, which the code capture inside ``dco`` is to
remove.

Doubled wire loads
~~~~~~~~~~~~~~~~~~

The specification's stretch rows repeat the DCO rows with every wire load doubled, in their own
configuration run by ``make wires2``, which is not built yet. Tables of the DCO with doubled wires at
ss, run with the ``dco`` bench's table code on the sign-off header of ss before the code capture was
added, gave T(31, 31) = 234.39 ps, 15.6 ps inside the 250 ps of 4 GHz, and a fine ratio of 1.104 at
band 3 (1.116 at band 30), under the stretch row's 1.2. The stretch row ``dco_overlap_wires2`` is
therefore expected to be missed at ss. Cutting the ring's two fixed inverters raised the ratio only to
1.141 (failure notes, Oscillator).

.. figure:: tuning.png

   DCO tuning from the ``dco`` bench's tables (schematic), sign-off run of 2026-12-21 on commit
   1bd44ee. The shaded band is the 2.0 to 4.0 GHz output range.

.. figure:: lock.png

   Phase error at the detector at tt, sign-off run of 2026-12-21 on commit 1bd44ee: the settling
   run (behavioural DCO and dividers fitted at tt, transistor ``refrx`` and ``bbpd``, logic in
   ``d_cosim``, gear shift from the preset start) and the ten cycles with every block on
   transistors at Kp = 1 and Ki = 2^-4. The transistor run starts from the word that the settling
   run held (548, one LSB below the preset), whose period is 0.88 ps long at N = 16, so the error
   first grows by about 14 ps a cycle less the proportional step, and turns once the integral has
   moved the code.

Random jitter and phase noise are not estimated yet. The noise bench is an open item.

Verification
------------

All figures come from ``signoff run signoff/adpll.toml``, which runs each bench at the corners that
its rows name. The CPU minutes below are each bench's own ``cpu_minutes`` from the sign-off run of
2026-12-21 on commit 1bd44ee, on a machine of 8 cores, where the whole run took 65 minutes. Other
simulations shared the machine for most of that run (load average 15 to 18), and the same decks
took about a third more CPU time than on the quiet machine, so these figures are high.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - CPU minutes a corner
   * - ``dco``
     - DCO table at f = 0 and 31 for every band with the next stage as load, each code held for
       its settling and 1.6 bounds on its period, a start from enable, the replica and band-31
       tables, both calibration passes as transistor trials, T(c+1, Step) at every crossing
     - 30.0 (tt), 35.7 (ss), 25.2 (ff); the plan's budget is 35
   * - ``loop``
     - codes near lock and the preset search, the latency run, the settling probe and run, the
       logic's power, the transistor probe and ten reference cycles on transistors, the model on
       the same step
     - 27.1 (tt), 25.6 (ss), 28.5 (ff); the plan's budget is 20
   * - ``model``
     - the bands the model visits, divider, replica and detector figures at the corner, then every
       change of N with seeded noise, and the preset step
     - 3.5 (tt), 3.5 (ss), 3.1 (ff); the plan's budget is 4
   * - ``pd``
     - offsets at nominal devices and over 20 seeds in both modes, the clear check, delays, power
     - 12.5 (tt), 13.5 (ss), 15.3 (ff)
   * - ``spine``
     - duty, skew, power and gate pulses at nominal devices, then 10 seeds
     - 2.9 (ss)
   * - ``logic``
     - the logic bench around the model and the Icarus reset test
     - under 0.1, once
   * - ``flow``
     - the kit's stock OpenROAD flow on the logic
     - 31.6, once

The whole run comes to 258 CPU-minutes, inside the plan's 300 and above its aim of 240. The
``loop`` bench is still over its own budget at every corner, the ``dco`` bench at ss by 0.7
CPU-minutes, and so are the ``pd``, ``spine``,
``logic`` and ``flow`` benches together (76 against 20), where the detector's 20 seeds at every
corner and the flow's detailed router take most.

Open items
----------

Every row, block and fault of the specification that is not met or not built yet stands in
``signoff/pending`` with its reason, and CI prints that list after the sign-off run.
