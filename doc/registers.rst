Logic registers
===============

The logic (``adpll_logic``) is controlled through a synchronous register interface on
``ref_clk``. A write is taken at the rising edge where ``reg_we`` is high. Reads are
combinational, so ``reg_rdata`` shows the register selected by ``reg_addr`` in the same cycle.
Bits not listed read as zero.

Register map
------------

======= ============== ====== ====== ======= ==================================================
Address Name           Bits   Access Reset   Function
======= ============== ====== ====== ======= ==================================================
0x0     N              4:0    RW     16      Feedback division ratio. Values below 8 are stored
                                             as 8 and values above 16 as 16. A write that
                                             changes the stored value restarts acquisition.
0x1     KP             3:0    RW     1       Proportional gain in code LSB per decision.
0x2     KI             2:0    RW     4       Integral gain of 2^-KI LSB per decision. Values 5
                                             to 7 turn the integral path off.
0x3     STEP_MARGIN    4:0    RW     1       Margin m added to y to give the calibrated Step.
0x4     DEFAULT_STEP   4:0    RW     9       Step used in preset mode and whenever no valid
                                             calibration is held.
0x5     PRESET         13:0   RW     0       Loop state from which preset mode starts
                                             tracking: fine code in bits 4:0, band in 9:5 and
                                             the integral's fraction in 16ths of an LSB in
                                             13:10.
0x6     CONTROL        2:0    RW     0       Calibration request, preset mode and hold, as
                                             listed below.
0x7     STATUS         10:0   RO     0       Calibration, lock and sequencer state, as listed
                                             below.
0x8     X              4:0    RO     0       Replica fine code found by the first pass.
0x9     Y              4:0    RO     0       Main fine code at band K+1 found by the second
                                             pass.
0xA     STEP           4:0    RO     9       Step in use.
0xB     CODE           9:0    RO     0       Code word applied to the DCO. Valid while
                                             tracking.
0xC     BAND           4:0    RO     0       Band c driven on ``coarse_t``.
0xD     FINE           4:0    RO     0       Fine code f driven on ``fine``.
0xE     GEAR           5:0    RW     16      Tracking updates at Kp = 4 and Ki = 2^-1 after
                                             acquisition or a preset start. 0 starts tracking
                                             at KP and KI.
0xF     FINE_STEP      7:0    RW     59      Fine step Tf in units of 1/64 ps, used only by the
                                             loss-of-lock run rule.
======= ============== ====== ====== ======= ==================================================

The fields of CONTROL and STATUS are as follows.

======== ==== ====== ===================== ===================================================
Register Bits Access Field                 Function
======== ==== ====== ===================== ===================================================
CONTROL  0    W      CAL_REQUEST           Writing 1 starts a calibration. Reads as 0.
CONTROL  1    RW     PRESET                Track from the PRESET state and skip calibration and
                                           acquisition.
CONTROL  2    RW     HOLD                  Freeze the code word and the lock detector.
STATUS   0    RO     CALIBRATED            A calibration has completed and its result is in
                                           use. Reads 0 while a calibration runs.
STATUS   1    RO     CAL_FAILED            The calibration in use failed.
STATUS   2    RO     LOCKED                Same as the ``locked`` output.
STATUS   3    W1C    LOSS_SEEN             Lock was lost since the bit was last cleared.
STATUS   5:4  RO     STATE                 0 calibrate, 1 acquire, 2 preset start, 3 track.
STATUS   6    RO     AT_LIMIT              The word is at its lowest or highest value and the
                                           last 16 decisions pushed it further.
STATUS   7    RO     LOSS_RUN              The last loss of lock came from the run rule.
STATUS   8    RO     LOSS_LIMIT            The last loss of lock came from the limit rule.
STATUS   9    RO     LOSS_COUNT            The last loss of lock came from the count rule.
STATUS   10   RO     CAL_DUE               A write of a new N ended a requested calibration,
                                           so the Step in use is that of the last calibration
                                           that completed. Cleared when a calibration
                                           completes, passed or failed.
======== ==== ====== ===================== ===================================================

The reset values of DEFAULT_STEP and STEP follow the parameter ``DEFAULT_STEP`` (9), and the
reset value of FINE_STEP follows the parameter ``DEFAULT_FINE_STEP`` (59). The replica's band K
is the parameter ``REPLICA_BAND`` (30). Writing 1 to LOSS_SEEN also clears bits 7 to 9.

Code word
---------

The code word is linear in frequency. Band 0 holds fine codes 0 to 31, and every higher band
adds 32 - Step codes, so the word of (c, f) is c (32 - Step) + f and the highest word is
31 (33 - Step). Step is latched when acquisition or preset mode starts, so a register write
never moves the map under a running loop.

The map has hysteresis. Within a band the fine code may take any value from 0 to 31, and the
band changes only when the word leaves that range. A word that rises past f = 31 moves to
band c + 1 at f = Step, and a word that falls below f = 0 moves to band c - 1 at
f = 31 - Step. A word that dithers by one LSB at a band edge therefore stays in one band. The
map follows at most one band per reference cycle.

Sequencing
----------

After reset the logic calibrates the crossing, turns the replica off, acquires, tracks and,
once locked, sets ``out_en``. A write of N, a loss of lock or a calibration request clears
``out_en`` at once and restarts acquisition. A calibration request runs a calibration first.

A write of a new N during a requested calibration ends it. X, Y, STEP, CALIBRATED and CAL_FAILED
return to the last calibration that completed, acquisition starts at once at the new N, and
CAL_DUE is set until a calibration completes, so the relock time after the write does not include
the rest of the calibration. During the start-up calibration, and during any calibration before
one has completed since reset, a write of N is applied when acquisition starts. No calibrated Step
exists then, and the default Step (9) would leave the crossings non-monotone at tt and ff.

A write of N restarts the loop only if the stored value, after the clamp to 8 to 16, differs from
the N held. A power manager that writes the ratio in use again, or a value that clamps to it (20
at N = 16, 3 at N = 8), leaves the loop locked and the output running. The same holds in every
state. Calibration and acquisition go on with the N they use, and in preset mode the loop keeps
tracking.

Setting PRESET aborts whatever is running and starts tracking from the state in the PRESET
register with DEFAULT_STEP. The state goes through the code filter's load path while the
oscillator is stopped: the band and fine code as given, which may be a code that the map reaches
only through its hysteresis, and the integral at that code's word with the given fraction. A
preset therefore hands over a running loop's whole state, band, fine code and integral, where a
word alone would start in the lowest band that holds it with the fraction at one half. In preset
mode a write that changes N, a write of PRESET or a loss of lock restarts from the PRESET state.
Clearing PRESET starts acquisition, after a calibration if none has finished. HOLD stops the code
word, the integral path, the lock detector and the gear counter, and ``out_en`` keeps its level.

Each code of a calibration pass is decided by two of three trials. Two trials run at every
code, and a third runs only when the first two disagree, so a calibration without noise takes
2 (x + y + 2) trials. A single trial at the code next to the boundary can be flipped by the
detector's and the DCOs' noise. In the model with each corner's noise a pass stopped one code
early about as often as it ran one code too far, so every code gets the vote and not only the
one that would end a pass.

If the replica already leads at x = 0, never leads by x = 31, or the second pass does the same
at y = 0 or y = 31, CAL_FAILED is set and the loop locks with DEFAULT_STEP. The calibrated Step
is y + STEP_MARGIN, limited to 31.

Gear shift
----------

Tracking starts with the gear shift, Kp = 4 and Ki = 2^-1, for the number of updates in GEAR,
and then runs at KP and KI. Acquisition and the preset start run the same gear shift. GEAR is
read when a start begins, so a write takes effect at the next start. With GEAR at 0 the first
update already runs at KP and KI, which lets a bench track at Kp = 1 and Ki = 2^-4 from a
preset code without the large first kicks of the gear shift.

Lock and loss of lock
---------------------

Lock is declared at the 32nd tracking decision after the start of tracking or after the last
sign against lock, and not before the gear shift has ended. A sign against lock is a run of
eight equal decisions, a firing of the limit rule or a window whose fb count is wrong.

Once locked, any of three rules declares a loss of lock. The locked limit cycle gives runs of
five to seven equal decisions and a 60 ps reference step runs of up to about twelve, so no rule
rests on a short run.

The run rule fires on a run of equal decisions longer than both 16 decisions and
150 ps / (N Kp Tf), the run over which the proportional path alone would have slewed the phase
by 150 ps. N is the ratio on ``n_sel``, Kp the gain in use and Tf the FINE_STEP register. With
Kp = 1 and the default Tf that gives 21 decisions at N = 8, 19 at N = 9 and 17 from N = 10 up.
With Kp = 0 the rule never fires.

The limit rule fires when the integral path sits at the lowest or highest word and 16
decisions in a row push it further. AT_LIMIT shows the same condition at any time while
tracking, so a DCO that cannot reach the target shows it in STATUS even if the loop never
locked.

The count rule compares the fb edges with the reference cycles over consecutive windows of 32
cycles and fires when a window does not hold 32 fb edges. It catches a loop that slips cycles
while its decisions beat in runs too short for the run rule. The fb count is a Gray counter on
``fb``, sampled on falling edges of ``ref_clk``, which fall half a period from the fb edges of a
locked loop, so a locked window counts exactly.

The default of FINE_STEP, 59/64 ps (0.922 ps), is the fine step at the typical corner rounded
down to the register's unit. The loop bench at tt in the clean-clone sign-off run of 68fb00b
fitted band 27, where the loop locks, at 261.1 ps for fine code 0 and 232.5 ps for 31 from
simulated periods (schematic), which is 0.923 ps a code. A smaller Tf lengthens the run that the
rule needs, so rounding down errs towards holding lock. The design review measured 0.919 ps at
tt, which rounds down to 58/64 ps and gives the same run at every N.

The integral path adds to the slew of a real run, so a step is removed in fewer decisions than
the rule assumes. The review measured a fine step of 1.146 ps at ss and 0.778 ps at ff. At ss
the rule at N = 8 waits for about 190 ps of proportional slew, and at ff for about 130 ps, still
twice a 60 ps step. The logic bench runs both corners on the plan's table with every period,
the replica's too, scaled about 250 ps by the ratio of the corner's fine step to the table's
0.8 ps (1.4325 for ss and 0.9725 for ff). The loop then locks at N = 16 in band 27 as before, and
the coarse step scales with the fine step. FINE_STEP stays at its default. On c50a9ba (the model
with the Verilated logic) the bench found no loss of lock at either corner at N = 8 or 16 over
2,048 locked cycles with noise or after reference steps of 30 and 60 ps of either sign at 32
points of the limit cycle, where the longest run was 11 decisions against 21 at N = 8 and 7
against 17 at N = 16. A frequency step of 3% either way was declared lost 72 to 204 ns after the
step and locked again 652 to 904 ns after it, inside the 1.5 us relock budget.

Timing
------

Edges are rising edges of ``ref_clk``, counted from the release edge r at which ``dco_en``
rises. A restart is taken at edge E. The oscillators stop at E + 1, ``pd_clear`` is asserted
and ``n_sel`` and ``cal_mode`` change at E + 2, and the first trial code is set at the falling
edge E + 2 1/2, so that r = E + 4.

================== ========================================================================
Edge               Calibration trial (five cycles)
================== ========================================================================
r - 1              ``rep_fine`` and ``div_rst`` low. Trial codes on ``coarse_t`` and ``fine``
                   at the falling edge r - 1 1/2.
r                  ``dco_en`` and ``rep_en`` high, ``pd_clear`` low.
r + 2              ``early`` sampled into a two-flop synchroniser. Oscillators stopped,
                   ``div_rst`` high.
r + 3              ``pd_clear`` high.
r + 4              Decision used, ``div_rst`` low (next r - 1). The next trial codes are set
                   at the falling edge r + 3 1/2.
================== ========================================================================

================== ========================================================================
Edge               Acquisition trial (eleven cycles)
================== ========================================================================
r - 1              ``div_rst`` low and the fb window released. Trial code on ``coarse_t`` and
                   ``fine`` at the falling edge r - 1 1/2.
r                  ``dco_en`` high.
r + 8              Window flag sampled into a two-flop synchroniser. Except after the last
                   trial, ``dco_en`` low and ``div_rst`` high.
r + 9              ``pd_clear`` high and the fb window cleared.
r + 10             Decision used. The next trial starts (next r - 1), or after the tenth
                   trial the result is loaded at r + 9 1/2 and tracking starts.
================== ========================================================================

The search sets the five band bits first, with the fine code at 0, and then the five fine
bits. A set window flag (eight fb edges before the eighth reference edge) clears the bit on
trial. Acquisition takes 113 cycles (452 ns) from E to the start of tracking. Note that the
window counts fb edges from the release, so a delay between ``dco_en`` and the first
``dco_clk`` rising edge of t0 biases the result by about t0 / (8 N Tf) LSB.

The code filter and the code outputs are registered on falling edges of ``ref_clk``, half a
cycle before the rising edge whose sequencer state they follow. While tracking, the detector's
decision at edge n is taken at the falling edge n + 1/2, and the new code on ``coarse_t`` and
``fine`` acts on the compare at edge n + 1. A code registered on the rising edge n + 1 would act
only on the compare at n + 2, which makes the limit cycle about 1.5 times as large. The first
tracking update is at r + 10 1/2 after acquisition and at r + 1 1/2 in preset mode. The gear
shift covers the first GEAR updates after either start. ``locked`` rises at the edge that takes
the 32nd good decision, and ``out_en`` follows one cycle later. A rule that fires on the
decision taken at a falling edge declares the loss at the next rising edge, which is the
restart edge E.
