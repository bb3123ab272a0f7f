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
write that changes N, a loss of lock or a calibration request gates the output and restarts
acquisition, while a write of the N already in use leaves the loop locked and the output running. A
calibration request runs calibration first. A write of a new N during a requested calibration ends
it, keeps the Step of the last calibration that completed, relocks at once and sets ``CAL_DUE``,
which asks for the calibration again. During the start-up calibration a write only sets the N of
the acquisition that follows, because no calibrated Step exists yet. Calibration decides each code
by two of three trials against the detector's noise. Lock is lost on evidence that the locked limit cycle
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
edge of ``ref`` that launches a new word, and only then, so a write of the word already on the bus
sends no request. Four
flops clocked by the ring bring the request into the ring's time and open a load period of one ring
period, 2.5 to 3.5 periods after the request arrives. At any period of 238 ps or more that is at
least 595 ps, so the bus has settled within the 500 ps that the flow's constraints allow it. In the
load period each bit's latch opens once. The fine latches open as the edge leaves the fine stage,
and the fine bank's enables settle while the fine nodes are idle. The coarse latches open when the
edge is back between the line's return and the last fine node, so the coarse line changes while the
edge is in the start and fine stage. Every latch closes as ``node3`` falls, so the whole word is
taken at one ring instant. The round after a capture runs wholly on the new code, and every round
before it wholly on the old. While ``dco_en`` is low every latch is open, so a start runs on the
code on the bus.

The fine bank's bit drivers are the latches' output stage, sized to their loads and wires. A bench
with a static code drives ``dco`` through the same drivers (``capture_fine_drive``) and loads the
taps with the capture's window stage. The coarse pins of those benches are driven through the
logic's bit driver (2 kOhm and 0.5 fF) instead of the capture's output stage (a 3-fin and a 12-fin
inverter), which saves 124 transistors a deck. In a hand-run deck at tt (the table's stepped deck
with the loop bench's tt header and netlist at commit 68fb00b) the capture's stage on every coarse
pin moved the periods at (27, 12) and (26, 31) by +0.014 and -0.011 ps, within the scatter of single
periods at the 2 ps step. The replica takes the same fine drivers and no register, because its code
is static through a calibration trial.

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
and detector offset enter both passes alike and cancel. Each code is decided by two of three trials,
the third run only when the first two disagree. With the model's estimated noise a code can still lie
within the noise of its boundary, and cold calibrations over seeds 1 to 32 give Steps one or two
apart (block figures below). The crossing rows are measured at the noiseless Step. At ss a Step one
code high gives a largest crossing of 4.40 ps, over the 4 ps limit, so that spread is an open item (``signoff/pending``, ``step_spread``). If a pass finds no change, the status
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
     - ``ref_clk rst_n early fb reg_*`` to ``coarse_t fine code_load``, enables and ``reg_rdata``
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
2026-12-22 (``signoff run signoff/adpll.toml`` on a clean clone of commit 7841589). Every transistor
period that a bench compares with another runs at one 2 ps step ceiling.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - DCO frequency, (0, 0) and (31, 31) (GHz)
     - 1.291, 6.375
     - 0.961, 4.681
     - 1.640, 8.296
     - ``dco``
   * - DCO coarse step, mean and spread over bands (ps)
     - 18.99, 1.00
     - 25.52, 0.86
     - 14.99, 1.17
     - ``dco``
   * - DCO fine step (ps) and fine range over coarse step (worst band)
     - 0.926, 1.475
     - 1.153, 1.394
     - 0.784, 1.573
     - ``dco``
   * - Fine-bit weights at band 31 (LSB), and the largest step back of the fine code (ps, negative
       where every carry shortens the period)
     - 1.15, 2.47, 4.31, 8.52, 16.57; -0.52
     - 1.12, 2.38, 4.26, 8.45, 16.57; -0.73
     - 0.98, 2.22, 4.34, 8.70, 16.44; -0.35
     - ``dco``
   * - Replica minus main period at band 31, f = 0, 15, 31 (ps)
     - -0.39, -0.23, -0.42
     - -0.27, -0.26, -0.24
     - -0.45, -0.14, -0.14
     - ``dco``
   * - Calibration on transistors: x, y, Step
     - 10, 11, 12
     - 9, 10, 11
     - 12, 13, 14
     - ``dco``
   * - Crossing after calibration, smallest and largest (ps)
     - 1.29, 2.24
     - 2.69, 3.56
     - 1.62, 2.54
     - ``dco``
   * - Crossing at a Step one code either way, each simulated at its one crossing: the largest at
       Step + 1 and the smallest at Step - 1 (ps), clean-clone run of 72eefc5
     - 3.12 (24 to 25), 0.52 (0 to 1)
     - 4.40 (6 to 7), 1.41 (0 to 1)
     - 3.20 (1 to 2), 0.63 (0 to 1)
     - ``dco``
   * - Switching sweep across the crossing nearest 4 GHz, 16 ring phases each way, bits over the
       500 ps bus bound: crossing, shortest period (ps), largest change (ps)
     - (26, 31) to (27, 12), 248.18, 3.21
     - (29, 31) to (30, 11), 260.69, 3.07
     - (22, 31) to (23, 14), 252.82, 2.62
     - ``dco``, with ``dco_capture``
   * - The same for the fine carry 15 to 16 in the band of lock
     - band 27, 245.21, 1.17
     - band 30, 254.75, 1.38
     - band 23, 251.29, 0.97
     - ``dco``, with ``dco_capture``
   * - Capture slack at band 31, settled bus: fine bits before the next start edge, ``coarse_t30``
       before the edge reaches the head cell (ps)
     -
     - 26.5, 35.2
     - 13.7, 15.2
     - ``dco``, with ``dco_capture``
   * - Step from the simulated bands near lock, preset code and its simulated period error (ps)
     - 12, (27, 12), -0.68
     - 11, (30, 21), -0.43
     - 14, (23, 18), +0.15
     - ``loop``
   * - Settling run: lock from a 60 ps error at N = 16 (ns)
     - 128.0
     - 228.0
     - 128.0
     - ``loop``, settling run (behavioural DCO and dividers, transistor ``refrx`` and ``bbpd``)
   * - Ten cycles on transistors at Kp = 1, Ki = 2^-4: count errors, wrong moves, correction
       against the start code's drift (ps), peak-to-peak period (ps)
     - 0, 0, 69.6, 3.03
     - 0, 0, 47.0, 2.75
     - 0, 0, 66.6, 2.38
     - ``loop``, transistor run
   * - The model on the same step: largest difference from the transistor run, share of the step
     - 1.26% over 7 cycles
     - 1.30% over 6 cycles
     - 1.59% over 9 cycles
     - ``loop``, model against the transistor run
   * - Power at 4 GHz: DCO, divider, receiver and detector, logic (mW)
     - 0.116, 0.005, 0.002, 0.173
     - 0.075, 0.005, 0.002, 0.162
     - 0.188, 0.006, 0.003, 0.233
     - ``loop``, transistor run; logic synthesised at the corner's library with the settling run's
       activity
   * - Loop power, replica off, spine excluded, and spine power (mW)
     - 0.296, 0.171
     - 0.245, 0.175
     - 0.429, 0.167
     - ``loop``
   * - Capture timing from the model bench's own deck: request to the first period on the new word
       (ring periods), and the shortest switching period below the shorter word at the fine carry
       and at the crossing (ps)
     - 2.87 to 3.58; 0.34, 1.62
     - 2.90 to 3.62; 0.51, 0.31
     - 2.97 to 3.86; 0.56, 0.60
     - ``model``, with ``dco_capture``
   * - Relock over every change of N with seeded noise and start states, and the shortest period
       with each word taken through the capture's measured timing (model)
     - 868.5 ns, 246.12 ps
     - 1008.5 ns, 244.58 ps
     - 844.5 ns, 247.71 ps
     - ``model``
   * - Detector offset, worse mode, 20 seeds, abs(mean) + 3 sigma (ps)
     - 1.53
     - 2.22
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
     - 0.144 ns, 0.022 ns, 0, 3482
     -
     -
     - ``flow``, slow and fast libraries

Power is far below the plan's budget because the kit's devices carry no junction capacitance and
the nets carry only their estimated wire loads. The model's DCO table comes from periods simulated
at the corner: both ends of the lock band of every N from 8 to 16, the calibration codes, and the
fine bits' weights from codes that set one bit alone in the N = 16 lock band. Bands the model does
not visit lie on lines between simulated bands. The model's relock runs take the logic's output
delays from the flow's constraints (500 ps after the launching edge), the DCO's jitter from a thermal
estimate on the ring's measured power, and the detector's noise from kT/C on the ``fb`` wire over
its measured slope, each with a fixed seed. The model takes each word as ``dco_capture`` does. A
word applies from the first ring edge that comes the capture's shortest latency after the bus has
settled, and each switch counts as the shorter of the two words' periods less the shortening that the
model bench measured, for an update inside a band and for a crossing. The bench measures both on its
own short deck of ``dco_capture`` and ``dco``, at the sweep's crossing and carry with two requests
each way. The crossing that the model checks is the one that the sweep runs, and at every corner
the model's shortest period is a locked period. On transistors the switching sweep meets both
switching rows at every corner. At tt the loop locks in the crossing's gap between (26, 31) and
(27, 12), so the transistor run dithers across that crossing.
The latency run and the ten transistor cycles run ``dco_capture`` on the logic's ``code_load``. The
preset decks give one period a code with ``dco_clk`` loaded by its next stage, and the latency run
gives the median of fifteen at the preset code with the counting divider and the capture attached.
The settling run takes every simulated period near lock moved by that difference, and codes on both
sides of a crossing near the preset. Every code of its locked tail must have a simulated period.

The transistor cycles and the model twin start from the settling run's last cycle, with its band,
the integral's whole code in that band and the integral's fraction written to the PRESET register,
and with the 60 ps error put back on the phase. The run goes two compares past its first decision
reversal, and the correction is the error removed there against the drift that the start code's
period predicts. The twin takes each code of the locked tail from a latency run at that code, its
capture latency from the transistor run's requests, its logic delay from the transistor run's
``code_load`` edges and its divider limit from the fastest period that the transistor run counted
without error. At tt the settled loop dithers across the crossing word of band 27 with fine codes on
both sides of Step, those below it held by the map's hysteresis, and the transistor run does the
same.

At band 31 two and a half ring periods (under 300 ps at ff) are shorter than the bus bound, so the
capture's slack there is measured with a settled bus. In lock the loop stays below band 31 at every
corner (bands 27, 30 and 23 at tt, ss and ff at N = 16), and acquisition trials load their code while
``dco_en`` is low.

Doubled wire loads
~~~~~~~~~~~~~~~~~~

The specification's stretch rows repeat the DCO rows with every wire load doubled, in their own
configuration run by ``make wires2``, which is not built yet. Tables of the DCO with doubled wires at
ss (schematic, run with the ``dco`` bench's table code on the sign-off header of ss, on the ring as it
stood before the capture's taps were added) gave T(31, 31) = 234.39 ps, 15.6 ps inside the 250 ps of
4 GHz, and a fine ratio of 1.104 at band 3 (1.116 at band 30), under the stretch row's 1.2. The
stretch row ``dco_overlap_wires2`` is therefore expected to be missed at ss. Cutting the ring's two
fixed inverters raised the ratio only to 1.141 (failure notes, Oscillator).

.. figure:: tuning.png

   DCO tuning from the ``dco`` bench's tables (schematic), sign-off run of 2026-12-22 on commit
   7841589. The shaded band is the 2.0 to 4.0 GHz output range.

.. figure:: lock.png

   Phase error at the detector at tt, sign-off run of 2026-12-22 on commit 7841589: the settling
   run (behavioural DCO and dividers fitted at tt, transistor ``refrx`` and ``bbpd``, logic in
   ``d_cosim``, gear shift from the preset start) and the ten cycles with every block on
   transistors at Kp = 1 and Ki = 2^-4. The settled loop holds words 550 to 553 about the crossing
   word 552 of band 27. The transistor run starts from its last state, (27, 11) with the integral
   at 8831 sixteenths, whose period drifts 0.9 ps a cycle at N = 16. Four raising decisions take
   the error from 60 ps to -6 ps, the first reversal comes at compare 4, and the words run from
   551 to 553 on both sides of the crossing.

Random jitter and phase noise are not estimated yet. The noise bench is an open item.

Verification
------------

All figures come from ``signoff run signoff/adpll.toml``, which runs each bench at the corners that
its rows name. The CPU minutes below are each bench's own ``cpu_minutes`` from the sign-off run of
2026-12-22 on a clean clone of commit 7841589, on a machine of 8 cores with nothing else running,
where ``.ci/run`` took 53.1 minutes and 360 CPU-minutes (user and system time). CI needs a machine of
at least 4 cores: 120 minutes on 2 cores hold only 240 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - CPU minutes a corner
   * - ``dco``
     - DCO table at f = 0 and 31 for every band with the next stage as load, each code held for
       its settling and 1.6 bounds on its period, a start from enable, the replica and band-31
       tables, both calibration passes as transistor trials, T(c+1, Step) at every crossing; then
       the switching sweep with ``dco_capture``, two runs of 32 requests, and at ss and ff the
       capture's slack at band 31
     - 50.1 (tt), 55.7 (ss), 50.1 (ff), of which the sweep 22.4, 22.2, 25.3; the plan's budgets are
       30 for the static runs and 15 for the sweep
   * - ``loop``
     - codes near lock and the preset search, the latency run, the codes about a nearby crossing,
       the settling probe and run, start runs at the codes of the settled tail, the logic's power,
       the transistor probe and ten reference cycles on transistors with ``dco_capture``, the model
       on the same step
     - 39.9 (tt), 38.0 (ss), 41.1 (ff); the plan's budget is 25
   * - ``model``
     - both ends of the lock band of every N and the fine-bit codes, divider, replica and detector
       figures at the corner, a short deck of ``dco_capture`` with ``dco`` at the crossing and the
       carry, then the Step over 32 seeds, every change of N with seeded noise, and the preset step
     - 10.9 (tt), 10.1 (ss), 11.9 (ff); the plan's budget is 6
   * - ``pd``
     - offsets at nominal devices and over 20 seeds in both modes, each seed searched one skew a
       cycle in one transient, a trace at nominal devices that proves each decision independent
       of the cycle before it, the clear check, delays, power
     - 7.6 (tt), 8.2 (ss), 6.5 (ff); the plan's budget is 5
   * - ``spine``
     - duty, skew, power and gate pulses at nominal devices, then 10 seeds
     - 2.0 (ss)
   * - ``logic``
     - the logic bench around the model, the Icarus reset test, and an Icarus check that
       ``code_load`` toggles with each new word on the falling edge and never without one
     - under 0.1, once
   * - ``flow``
     - the kit's stock OpenROAD flow on the logic
     - 25.3, once; the plan's budget is 20

The whole run is inside the plan's cap of 400 CPU-minutes but over its aim of 300, in 53.1 minutes
on 8 cores, and the mismatch, noise and fault runs are still to come. The switching sweep is over
its own budget at every corner, because each of its 64 requests needs four and a quarter ring
periods for the synchroniser's latency and the periods after it. The ``loop`` bench is over its
budget at every corner. Its ten transistor cycles alone take about 19 CPU-minutes, and the start
runs at the codes of the settled tail about 7 more. The ``model`` bench is over its budget because
it simulates both ends of every lock band and runs the Step over 32 seeds. The time-outs of
the ``loop`` and ``model`` benches are twice the CPU time that each takes (``signoff/pending``,
``cpu_table``).

Open items
----------

Every row, block and fault of the specification that is not met or not built yet stands in
``signoff/pending`` with its reason, and CI prints that list after the sign-off run.
