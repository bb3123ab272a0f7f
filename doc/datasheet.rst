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
edge is in the start and fine stage. The coarse window pair runs about 70 um along the coarse line
(14 fF and 3.2 kOhm, laid out as eight RC segments with the bits spread along them), and two 24-fin
inverters beside band 31's bit drive it. The fine window pair and the ring's taps carry 2 fF. Every latch closes as ``node3`` falls, so the whole word is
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
The ``mismatch`` bench repeats the calibration and every crossing at tt for the fixed seeds 1 to 4.
Each offset is drawn from the seed and the device's hierarchical name, so a device carries the same
offset in the table, trial and crossing decks of a seed. Both calibration passes run as transistor
trials, and T(c + 1, Step) is simulated at every crossing at the ``dco`` bench's 2 ps step ceiling.

Performance
-----------

.. include:: results.rst

Block figures
~~~~~~~~~~~~~

Every transistor period that a bench compares with another runs at one 2 ps step ceiling.

.. include:: block_figures.rst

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
own deck of ``dco_capture`` and ``dco``, with four requests at the crossing and four at the carry. The model's crossing is the one nearest 4 GHz, at the Step that the calibration's two
passes and the margin give on the model's own periods at the replica's band. The bench prints that
Step beside the Step of the model's own calibration in a cold start without noise, and the
shortest-period row fails where the two differ. They agree at every corner (14 at tt, 12 at ss and 14
at ff in the sign-off runs of eb0c84b and 6622720, model), and at every corner the model's shortest period is
a locked period. On transistors the switching sweep meets both switching rows at every corner.
The latency run and the ten transistor cycles run ``dco_capture`` on the logic's ``code_load``. The
preset decks give one period a code with ``dco_clk`` loaded by its next stage, and the latency run
gives the median of fifteen at the preset code with the counting divider and the capture attached.
The settling run takes every simulated period near lock moved by that difference, and codes on both
sides of a crossing near the preset. Every code of its locked tail must have a simulated period.

The transistor cycles and the model twin start from the settling run's last cycle, with its band,
the integral's whole code in that band and the integral's fraction written to the PRESET register,
and with the 60 ps error put back on the phase. The run goes two compares past its first decision
reversal, and the correction is the error removed there against the drift that the start code's
period predicts. The twin takes no figure from the transistor run that it is compared with. Its
parameters come from decks that the loop bench runs at its corner: the periods of the preset,
settle-code and tail decks (finer near lock than the ``model`` bench's band ends and fine weights,
which missed the captured periods at the handed codes by 0.46 to 0.90 ps, 7 to 15 ps a cycle at
N = 16), the start run's start and divider delays, a delay deck for refrx and the detector, and the
divider trials for its limit and high times. Its capture latency comes from the tail deck's load
requests, counted from the request as in the ``model`` bench. Its detector offset comes from one
paused trace of the detector with the transistor run's surroundings (``fb`` from the divider's own
output stage, the run's wire loads) at the run's step and tolerances. The code bus and its request
leave the logic the constraints' 500 ps after the falling edge of ref in the settling run and the
transistor run (added in their Verilog wrappers), in the twin and in the ``model`` bench alike. The
bench prints the transistor run's own latency, bus delay, shortest counted period and the offset
that its decisions bound beside the twin's values, with the differences. In the runs of this
landing the twin made every decision that the transistor run made, and the agreement was 6.69%,
0.80% and 0.31% at tt, ss and ff (``signoff sim`` of the loop bench at each corner, schematic).
Every deck that the twin or the settling run takes periods from, and the transistor
run itself, runs at one charge tolerance (1e-15) and ``trtol = 1``, which ngspice sets in any deck
with XSPICE devices. The start run and the tail deck drive the open spine with its leaves, as the
transistor run does. At tt the settled loop sits a few codes above band 27's crossing word, so a
three-cycle transistor case starts at the crossing word with ``fb`` 20 ps early, beside the ten
cycles. Its words fall on both sides of the crossing, those below it held by the map's hysteresis,
and its miscounts count in ``count_errors``.

At band 31 two and a half ring periods (under 300 ps at ff) are shorter than the bus bound, so the
capture's slack there is measured with a settled bus. In lock the loop stays below band 31 at every
corner (bands 27, 30 and 23 at tt, ss and ff at N = 16), and acquisition trials load their code while
``dco_en`` is low.

Doubled wire loads
~~~~~~~~~~~~~~~~~~

The specification's stretch rows repeat the DCO rows with every wire load doubled, in their own
configuration (``wires2/adpll_wires2.toml``) run by ``make wires2``, which then reports every DCO
row's margin with nominal and doubled wires. The table below is that report from ``make wires2`` on a
clean clone of commit 546d583 (schematic, 2026-12-23, 280 CPU-minutes and 64 minutes on 8 cores with
other runs beside it). The nominal figures come from the ``dco`` bench that the target ran on the same
commit, because the clone held no sign-off run. The margin is how far a figure lies inside its limit,
negative where it misses; the move is the doubled margin less the nominal one.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Nominal
     - Margin
     - Doubled
     - Margin
     - Move
     - Stretch row
   * - dco_low_wires2 (GHz)
     - tt / ss / ff
     - 1.287 / 0.9577 / 1.634
     - 0.713 / 1.042 / 0.366
     - 1.205 / 0.8781 / 1.561
     - 0.795 / 1.122 / 0.439
     - +0.082 / +0.080 / +0.073
     - met
   * - dco_high_wires2 (GHz)
     - tt / ss / ff
     - 6.252 / 4.594 / 8.135
     - 2.252 / 0.594 / 4.135
     - 5.740 / 4.118 / 7.625
     - 1.740 / 0.118 / 3.625
     - -0.512 / -0.476 / -0.510
     - met
   * - dco_overlap_wires2
     - tt / ss / ff
     - 1.491 / 1.399 / 1.563
     - 0.291 / 0.199 / 0.363
     - 1.233 / **1.120** / 1.388
     - 0.033 / **-0.080** / 0.188
     - -0.258 / -0.279 / -0.175
     - **missed at ss by 0.080**
   * - crossing_max_wires2 (ps)
     - tt / ss / ff
     - 2.166 / 3.468 / 2.503
     - 1.834 / 0.532 / 1.497
     - 2.003 / 3.413 / 2.214
     - 1.997 / 0.587 / 1.786
     - +0.163 / +0.055 / +0.289
     - met
   * - crossing_monotone_wires2 (ps)
     - tt / ss / ff
     - 1.102 / 2.462 / 1.605
     - 1.102 / 2.462 / 1.605
     - 0.961 / 2.376 / 1.499
     - 0.961 / 2.376 / 1.499
     - -0.141 / -0.086 / -0.106
     - met

Fourteen of the fifteen stretch figures are met. ``dco_overlap_wires2`` is missed at ss: the fine
ratio is 1.120 against the row's 1.2. Doubling the wires raises the coarse step by 7 to 9% (25.51 to
27.89 ps at ss), because each inserted coarse cell drives twice the wire. It lowers the fine step by
9 to 12% (1.156 to 1.012 ps at ss), because the fine bank's switched load is a smaller share of a tap
node whose wire load has doubled. The failure notes (Oscillator) record the two design attempts on
this row.

``signoff run`` on this configuration ends SIGNOFF FAIL, so ``make wires2`` exits with status 2.
That verdict does not come from the stretch rows. Its checks ``logic``, ``liberty``, ``arcs`` and
``reference`` stop with "no [[corner]] has a lib (another sort of model needs models.no_liberty and a
binding [[spec]] row)". The configuration has ``models.no_liberty``, but the locked doubled-wire limits
hold stretch rows only, so none is binding. The spec check itself measured and printed all five rows
at every corner. The report above stands in for the verdict, and ``signoff/pending`` lists the
verdict under a reason that starts with "tool:".

Crossed corners
~~~~~~~~~~~~~~~

``make crossings`` runs the short benches once, outside CI, at corners that cross the process with
the supply, the temperature or the passives. The figures below are schematic, from its run on commit
74036bb.

.. list-table::
   :header-rows: 1

   * - Bench and row
     - ss, -40 C
     - ff, 0.665 V, 125 C
     - ss, rscale = cscale = 0.8
     - ff, rscale = cscale = 1.2
   * - ``pd``: offset (ps)
     - 1.795
     - 1.814
     - not measured
     - 1.539
   * - ``spine``: duty low, duty high (%), skew (ps)
     - 49.81, 50.84, 0.961
     - 49.95, 50.68, 0.543
     - 49.74, 50.73, 0.806
     - 50.23, 50.79, 0.479
   * - ``model``: relock (ns), shortest period (ps)
     - 1012.5, 246.28
     - 1144.5, 246.28
     - 964.5, 245.11
     - 984.5, 247.58

At ss with the passives at 0.8 the detector bench prints no offset. Its proof that each decision is
independent of the cycle before failed, because at the bench's 300 ps cycle the cycle before moves
the normal mode's threshold by about 6 fs. At the 4 ns reference cycle the threshold does not move on
a 2 fs grid. This stays an open item.

.. figure:: tuning.png

   DCO tuning from the ``dco`` bench's tables (schematic), sign-off run of 2026-12-23 on a clean clone
   of commit 6622720. The shaded band is the 2.0 to 4.0 GHz output range.

.. figure:: lock.png

   Phase error at the detector at tt, sign-off run of 2026-12-23 on a clean clone of commit 6622720:
   the settling run (behavioural DCO and dividers fitted at tt, transistor ``refrx`` and ``bbpd``,
   logic in ``d_cosim``, gear shift from the preset start) and the ten cycles with every block on
   transistors at Kp = 1 and Ki = 2^-4. The settled loop holds words 553 to 555, above the crossing
   word 552 of band 27. The transistor run starts from its last state, (27, 14) with the integral at
   8877 sixteenths, whose period drifts 1.73 ps a cycle at N = 16. Five raising decisions take the
   error from 60 ps to -9.1 ps, the first reversal comes at compare 5, and the words run from 553 to
   556. The three-cycle case from the crossing word runs on words 552, 551 and 553.

Random jitter and phase noise are not estimated yet. The noise bench is an open item.

Verification
------------

All figures come from ``signoff run signoff/adpll.toml``, which runs each bench at the corners that
its rows name. CI needs a machine of at least 6 cores: 120 minutes on 2 cores hold only 240
CPU-minutes and on 4 cores 480, which leaves no room for the critical path.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
   * - ``dco``
     - DCO table at f = 0 and 31 for every band with the next stage as load, a start from enable, the
       replica and band-31 tables, both calibration passes as transistor trials, T(c+1, Step) at every
       crossing and at Step one code either way at the largest and smallest crossing; then the
       switching sweep with ``dco_capture``, and at ss and ff the capture's slack at band 31
   * - ``loop``
     - codes near lock, the Step's decks and the preset search, the latency run, the codes about a
       nearby crossing, the settling probe and run, the logic's power, the transistor probe and ten
       reference cycles on transistors with ``dco_capture``, beside them the tail codes in one
       capture deck and at tt a three-cycle case from the crossing word, then the model on the same step
   * - ``model``
     - both ends of the lock band of every N and the fine-bit codes, divider, replica and detector
       figures at the corner, one deck of ``dco_capture`` with ``dco`` at the crossing and the carry,
       then the Step over 32 seeds, a noiseless calibration, every change of N with seeded noise, the
       writes of N during calibration, and the preset step
   * - ``mismatch``
     - four fixed seeds at tt on four workers: both calibration passes as transistor trials, the
       table at f = 31 and T(c+1, Step) at every crossing
   * - ``pd``
     - offsets at nominal devices and over 20 seeds in both modes, each seed searched one skew a
       cycle in one transient, the independence trace, the clear check, delays, power
   * - ``spine``
     - duty, skew, power and gate pulses at nominal devices, then 10 seeds
   * - ``logic``
     - the logic bench around the model, the Icarus reset test, and the check of ``code_load``
   * - ``flow``
     - the kit's stock OpenROAD flow on the logic

.. include:: cpu.rst

The benches whose decks did not change since the run of eb0c84b (``dco``, ``model``, ``mismatch``,
``pd``, ``spine`` and ``flow``) gave the same figures there and took 35 to 85% more CPU time here,
so the budgets moved with the machine. The whole run came to 460.2 CPU-minutes and 71.8 minutes,
against 319.6 and 50.2 in the run of eb0c84b, inside the plan's 480 and 80 with the noise bench and
three fault runs still to come. Each bench over its row is listed in ``signoff/pending`` under
``cpu_table``.

Open items
----------

Every row, block and fault of the specification that is not met or not built yet stands in
``signoff/pending`` with its reason, and CI prints that list after the sign-off run.
