Recorded runs
=============

Some cases are held by no sign-off row, because they are too long for CI or
lie outside the conditions that a row names. They are run by make targets and
recorded here with the command that made each figure. The supply ramps are
from the schematic. The whole-macro runs simulate the copier bank as extracted
from its layout and every other block from its schematic, so their figures are
labelled extracted.

Supply ramps
------------

These runs show the start-up of the master on supply ramps far faster and far
slower than the 100 us ramp of the startup row. They use the startup bench (``tb/startup.sp``): the
reference, the trim DAC at code 14 and the master mirror in test mode, with
TEST held at 1.0 V. VDDA ramps from 0 V to the corner's supply in the time
given by the ``ramp`` parameter, and the run goes on for 500 us after the ramp
ends. The settle time is the last time at which the master is more than 2 %
from its value at the end of the run, measured from the start of the ramp,
and the bench also prints VDDA at that time (settle_vdda_v). A master that
ends under half of 1 uA has not started.

``make runs-ramp`` makes all four runs. The 10 ms runs cannot meet the startup
row's 300 us, which is set for a 100 us ramp, so signoff prints that row as
missed for them. The target fails only when a run gives no settle time.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 26 18 24

   * - Run
     - Corner
     - Ramp
     - Figure
     - Verdict
     - Command
   * - ss_ramp_1u
     - ss, -40 C, 2.7 V, res and cap wcs
     - 1 us
     - settles at 160 us, master 0.724 uA
     - starts
     - ``signoff sim signoff/isecop.toml startup -j 1 --corner ss --at vdd=2.7 --at ramp=1u``
   * - ss_ramp_10m
     - ss, -40 C, 2.7 V, res and cap wcs
     - 10 ms
     - settles at 6148 us, at VDDA 1.66 V on the ramp, master 0.724 uA
     - starts before the ramp ends
     - ``signoff sim signoff/isecop.toml startup -j 1 --corner ss --at vdd=2.7 --at ramp=10m``
   * - ff_ramp_1u
     - ff, 85 C, 3.6 V, res and cap bcs
     - 1 us
     - settles at 111 us, master 1.303 uA
     - starts
     - ``signoff sim signoff/isecop.toml startup -j 1 --corner ff --at vdd=3.6 --at ramp=1u``
   * - ff_ramp_10m
     - ff, 85 C, 3.6 V, res and cap bcs
     - 10 ms
     - settles at 3681 us, at VDDA 1.33 V on the ramp, master 1.303 uA
     - starts before the ramp ends
     - ``signoff sim signoff/isecop.toml startup -j 1 --corner ff --at vdd=3.6 --at ramp=10m``

On both 10 ms ramps the master settles long before the ramp ends, at a VDDA
well below the 2.7 V of the specification's range, so a slow ramp gives the
start-up leg no trouble. Every run ends on the same master as the 100 us ramp
of the startup row at that corner and supply (0.724 uA at ss, 1.303 uA at ff),
so no ramp leaves the reference in a second operating point.

Whole-macro runs
----------------

These runs use the fixture of the macro bench (``tb/macro.sp``) with other
stimuli: every block as transistors, the sequencer co-simulated in Icarus, the
loads at 1.5 V behind 10 kOhm and 1 pF, and TEST held at 1.0 V. RST_N is released at 5 us and passes the sequencer's two-flop synchroniser,
so slot s starts at the rising CLK edge at 30 us + s × 10 us. Cell s samples in slot s (A0 to
A3, then B0 to B3), A_k drives OUT_k in slots k+1 to k+4, and B_k drives it in
slots k+5 to k+8. The decks are ``tb/runs_test_mode.sp``,
``tb/runs_clock_stop.sp`` and ``tb/runs_shifter.sp``.

Their benches are listed in ``tb/runs.toml``, which holds the corners of the
specification and the blocks of ``signoff/isecop.toml``, with the drawn bank
extracted, and no row. It is kept out of ``signoff/`` because CI runs every
configuration there whole and signoff fails a models configuration that has no
row. ``make runs-test``, ``make runs-clock``, ``make runs-shifter``, ``make
runs-rate``, ``make runs-power`` and ``make runs-ripple`` run the benches through ``signoff sim`` on one core and keep each run's deck and log
under ``build/runs/``. ``make runs`` makes every recorded run. A target fails
when signoff reports an error or when a run's log lacks one of its figures.
Each whole-macro run is stamped with the commit it starts at, and its figures
go into ``doc/runs.json`` (written by ``python3 -m isecop.runs``), from which
the datasheet takes them.

The decks hold the blocks at their top level as the macro bench does, so the
discharged hold nodes are set by their schematic names and signoff renames
them in the extracted bank. Their copy errors are the transient part alone
(copy_error_transient_pct, measured as in the macro bench), without the
sampled-noise estimate that the macro bench's post step adds. The figures
below name their commits. The test-mode runs and the 1 ms run at ff were made
at commit 1e1b226, on the first phase generator with the keeper released by
the delayed all-clear, and were not made again on the later phase generators.
The slowed-shifter runs and the VDDL runs were made on the phase generator
with pair arms (``doc/design_notes.rst``, output handover after VDDL
returns). The power-up, 300 mV ripple and CLK rate runs were made at the
commits that their sections name, on the first phase generator, and were not
made again. The runs with CLK running take steps of
at most 0.1 us as in the macro bench, and the runs with CLK stopped steps of up
to 1 us. The same runs made before the synchroniser, with every slot 20 us
earlier, gave the same figures within the last digit given here, except the
TEST steering's peak in the stopped gap (23 nV).
Test mode with CLK running
~~~~~~~~~~~~~~~~~~~~~~~~~~

TEST_EN rises 3 us into slot 3 (at 63 us, while A3 samples) and falls 5 us
into slot 7 (at 105 us). The run ends at 210 us, when every output has finished
one hold interval of a cell sampled after test mode. The start and end of test
mode are read from the TEST steering phase (TEST_H, ``xdut.test_h``). The
tester's reading is the TEST pin current averaged over each test slot, against
the master at the end of the slot before test mode. The four cells that drive
through test mode hold for 80 us instead of 40 us, so their error is given
apart from that of the cells sampled after test mode.

Run test_running at tt (27 C, 3.3 V), commit 1e1b226, made by ``make runs-test`` with
``signoff sim tb/runs.toml -j 1 --samples 0 test_mode --corner tt --out build/runs/test_running``.

.. list-table::
   :header-rows: 1
   :widths: 30 44 26

   * - Figure
     - Extracted
     - Verdict
   * - start of test mode
     - TEST_H rises 30.6 ns after the edge at 90 us (slot 6), the third
       rising CLK edge after TEST_EN rose, 26.2 ns after the last BUS
       steering opened
     - at a slot boundary
   * - end of test mode
     - TEST_H falls 3.2 ns after the edge at 130 us (slot 10), the third edge
       after TEST_EN fell, and B2's BUS steering closes 26.1 ns later
     - at a slot boundary, refresh resumes with B2
   * - gate switches during test mode
     - at most 1.2 nV on every gate switch phase
     - no cell samples
   * - tester's reading
     - 0.99129 uA in slot 6 (0.262 % under the master of 0.99390 uA before
       test mode), 0.99384 to 0.99412 uA in slots 7 to 9 (at most 0.022 %)
     - within 0.27 %
   * - copy error, cells driving through test mode (A2, A3, B0, B1)
     - 0.003 to 0.038 % (held_through_test_error_pct 0.038)
     - no cell corrupted
   * - copy error, cells sampled after test mode (B2, B3, A0, A1)
     - 0.024 to 0.072 % (copy_error_transient_pct 0.072)
     - no cell corrupted

The first test slot reads 0.26 % low and the later ones agree with the master
within 0.03 %, so the tester should read from the second test slot on. This
run does not show the cause of the first slot's deficit. It is the same with
steps of 0.1 us and of 1 us (0.262 and 0.264 %), so it is not integration
error.

Test request with CLK stopped
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CLK stops low after its edge at 110 us, with A0 sampling in slot 8 and the
four B cells driving the outputs. TEST_EN is high from 140 us to 220 us, and
CLK gives three more edges from 310 us. The droop is taken between 5 us windows at
the start and the end of the gap.

Run test_stopped at tt (27 C, 3.3 V), commit 1e1b226, made by ``make runs-test`` with
``signoff sim tb/runs.toml -j 1 --samples 0 clock_stop --corner tt --at gap=200u --at test_on=140u --at test_off=220u --out build/runs/test_stopped``.

.. list-table::
   :header-rows: 1
   :widths: 30 44 26

   * - Figure
     - Extracted
     - Verdict
   * - TEST pin current while TEST_EN is high
     - 0.99 pA, averaged and at its peak (test_stopped_ua 9.9e-7)
     - the tester's reading is missing
   * - TEST steering phase
     - at most 26 nV in the gap and 0.71 mV over the three edges after it
     - test mode never starts
   * - output droop in the 200 us gap
     - 0.088 % on every output (0.46 %/ms), with the hold nodes at 1.008 V
       falling 0.98 mV/ms
     - every output within 0.13 % of its copy

Because the synchroniser samples TEST_EN only on CLK edges, a request that
rises and falls while CLK is stopped is never seen, even after CLK restarts.

CLK stopped at ff
~~~~~~~~~~~~~~~~~

The same bench runs at ff with a gap of 1 ms and no test request. At the last
edge the four driving cells were sampled 0 to 30 us before it, as at any slot
boundary. The longest gap is the time from the last edge at which an output
leaves 1.5 % of its copy (the master at the end of the cell's sample). No
output does so within 1 ms, so it is extrapolated from the droop.

Run clock_stop_ff at ff (85 C, 3.6 V, res and cap bcs), commit 1e1b226, made by
``make runs-clock`` with
``signoff sim tb/runs.toml -j 1 --samples 0 clock_stop --corner ff --at gap=1m --out build/runs/clock_stop_ff``.

.. list-table::
   :header-rows: 1
   :widths: 30 44 26

   * - Figure
     - Extracted
     - Verdict
   * - output droop rate
     - 0.413 %/ms on every output (0.408 % over 1 ms), with the hold nodes
       near 1.004 V falling 1.09 mV/ms
     - for the datasheet
   * - largest deviation from the copy in the 1 ms gap
     - 0.47 %
     - within 1.5 %
   * - longest CLK gap with every output within 1.5 % of its copy
     - 3.49 ms, extrapolated (gap_limit_us 3490)
     - for the datasheet

As far as these runs show, both droops are set by the simulator rather than
by the devices. The current into a hold node, C_H times the slope of its
voltage, is 3.0 pA at both corners (0.98 mV/ms on 3.04 pF at tt, 1.09 mV/ms
on 2.73 pF at ff). It is the same at 27 C and 85 C and equals three of the
1 TOhm shunts that the macro bench's options (``rshunt=1e12``) put on every
node, at the hold voltage of 1.0 V. The devices' own leakage is below it and is not resolved by these runs,
so the droop rate is an upper bound and the gap a lower bound.

One level shifter slowed
~~~~~~~~~~~~~~~~~~~~~~~~

The patch ``tests/cases/slow_shifter.patch`` is a deliberate test change. It
writes the SAMPLE1 shifter out in place of its ``level_shifter`` instance and
pulls its inverted output up through two pMOS in series into 0.98 pF of
cap_cmim, so A1's gate switch opens about 200 ns late. ``make runs-shifter`` runs the bench on the working tree, copies
the project to ``build/runs/shifter_copy``, applies the patch there and runs
the bench again. The bench is the macro bench with the phase lines saved. It
prints the macro's copy error, the time from the fall of SAMPLE1 (and SAMPLE2)
to the opening of A1's (and A2's) gate switch, and the BUS gap at every slot
boundary from the envelope of all BUS steering phases.

Runs shifter_unpatched and shifter_patched at tt (27 C, 3.3 V), made by
``make runs-shifter`` with
``signoff sim tb/runs.toml -j 1 --samples 0 shifter --corner tt --out build/runs/shifter_unpatched``
in the working tree and
``signoff sim tb/runs.toml -j 1 --samples 0 shifter --corner tt --out build/runs/shifter_patched``
in the patched copy.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Figure
     - Unpatched, extracted
     - Patched, extracted
     - Verdict
   * - SAMPLE1 fall to A1's gate switch open
     - 2.30 ns
     - 196.8 ns
     - A1 opens late
   * - BUS closings in 16 slots
     - 16
     - 16
     - no closing missed
   * - BUS gap at the 15 slot boundaries
     - 26.09 to 26.14 ns
     - 26.09 to 26.14 ns
     - every gap counts from the last steering open
   * - times two BUS steerings were closed together, and gate switches closed
       on an open BUS steering
     - 0 and 0
     - 0 and 0
     - phase order kept
   * - copy_error_transient_pct, all eight cells
     - 0.067
     - 0.113
     - within 1.5 %

Both runs are of the phase generator with pair arms and the RC hold-down, at
commit 598e57a. A1's BUS steering opened only after its late gate switch, and
the admission RC started from that opening, so the boundary after A1's slot
moved by the shifter's delay and its gap stayed at 26 ns. A2 took BUS about 197 ns late, and the worst copy error moved from
0.067 to 0.113 %, which this run does not trace to a cell or a cause. The
second phase generator gave the same figures within 0.02 ns (runs at
b2d1215: 2.28 and 196.8 ns, copy error 0.067 and 0.113 %), and the first
phase generator stretched the gap at that boundary to 45.4 ns instead (runs
at 1e1b226 and 7b4b22b).

The slowed shifter first pulled its output up through a starved pMOS (L 14.3
um) into 216 fF. With that device the patched macro's operating point failed
in gmin stepping, source stepping and ngspice's transient operating point,
with the reference's nodes at NaN, and raising the operating point's iteration
and step limits did not help. The run was then kept as a failure. The patch
now uses a pMOS of L 2 um and a larger capacitor for the same delay, and the
operating point converges in dynamic gmin stepping.

Power-up under loads
~~~~~~~~~~~~~~~~~~~~

The macro bench's fixture runs with VDDA ramped from 0 V to the corner's
supply in 100 us while every load already stands at 1.5 V behind its 10 kOhm,
and the trim pins follow VDDA. RST_N is released at 105 us. The deck
(``tb/runs_power_up.sp``) prints each output's largest sink current during
the ramp and VDDA when the last output falls under 2 uA for the last time.

Runs power_up_tt, power_up_ss and power_up_ff, made by ``make runs-power`` with
``signoff sim tb/runs.toml -j 1 --samples 0 power_up --corner C --out build/runs/power_up_C``
for C in tt, ss and ff. power_up_tt started at commit 2d8bac1, the others at
eb6ba22, which changes no input of this deck.

.. list-table::
   :header-rows: 1
   :widths: 30 44 26

   * - Run
     - Extracted
     - Verdict
   * - power_up_tt (27 C, 3.3 V)
     - up to 68.9 uA on every output at VDDA 0 V, under 2 uA from VDDA
       0.867 V
     - for the datasheet
   * - power_up_ss (-40 C, 2.7 V, res and cap wcs)
     - up to 64.1 uA, under 2 uA from VDDA 0.799 V
     - for the datasheet
   * - power_up_ff (85 C, 3.6 V, res and cap bcs)
     - up to 75.7 uA, under 2 uA from VDDA 0.943 V
     - for the datasheet

All four outputs give the same current to three figures. At VDDA 0 V each
output stands at 0.81 V at tt, 0.86 V at ss and 0.74 V at ff (1.5 V less the
load's drop), a forward junction drop that falls with temperature, which fits
the pMOS drain of the output steering conducting to its n-well on VDDA. These
runs do not show which junction carries it. The current stops once VDDA is
within about a junction drop of the load, so a load that never stands more
than about 0.6 V above VDDA draws none.

VDDL lost and restored
~~~~~~~~~~~~~~~~~~~~~~

VDDL ramps from 1.2 V to 0 V in 10 us from 205 us, mid-slot with A1 sampling,
stays at 0 V for 1 ms and ramps back to 1.2 V by 1.225 ms, with RST_N high and
CLK running throughout. The deck (``tb/runs_vddl_loss.sp``) co-simulates the
sequencer and multiplies each of its outputs by VDDL over 1.2 V, so the phase
generator sees them fall and return with the supply while Icarus keeps its
state and goes on counting slots. It prints the number of times two of the BUS
and TEST steerings were closed together over the whole run; each output's
glitch charge over each VDDL ramp and 2 us either side of it, and its largest
glitch charge at the slot boundaries from the return to the end of the run
(each against the output's mean over the next 2 us, as the macro bench takes a
handover glitch); the slots after the return in which no steering closed; and
each output against the master over the slot that ends 160 us after VDDL is
back. No time point is forced.

Run vddl_loss at tt (27 C, 3.3 V), commit 1c5c312, made by ``make runs-vddl`` with
``signoff sim tb/runs.toml -j 1 --samples 0 vddl_loss --corner tt --out build/runs/vddl_loss``,
1277 s of analysis.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Output
     - Glitch over the fall of VDDL
     - Glitch over its return
     - Largest glitch at a boundary after the return
     - Error two rounds after the return
   * - OUT0
     - 0.464 fC
     - 0.515 fC
     - 14.0 fC
     - 0.161 %
   * - OUT1
     - 4.70 fC
     - 0.515 fC
     - 14.0 fC
     - 0.165 %
   * - OUT2
     - 0.456 fC
     - 0.516 fC
     - 14.1 fC
     - 0.203 %
   * - OUT3
     - 0.454 fC
     - 0.515 fC
     - 14.0 fC
     - 0.0378 %

Two steerings never held BUS together, the largest glitch an output took was
14.1 fC, at a normal handover after the return, and every output is within
0.21 % of the master two rounds after the return. One slot was passed over,
the one from 1230 us: its cell, B3, still held OUT3 as it had through the
loss, and OUT3 moved to A3 only after A3's own sample. The first run of this
deck, at commit 8adc0e8 on the phase generator with a single arm latch, gave
55.3 fC on OUT0 and 80.3 fC on OUT3 on the return, when every pair's output
moved at once to the cell that the sequencer then named (B0 and A3, idle
through the loss); ``doc/design_notes.rst`` (output handover after VDDL
returns) gives the cause and the change. A run at 88937aa, on the form with a
second pMOS in the RC's charging path, gave the same passed-over slot and
glitches within 0.01 fC.

VDDL powered after VDDA
~~~~~~~~~~~~~~~~~~~~~~~

VDDA ramps from 0 V to 3.3 V over 100 us, the trim pins following it, and VDDL
ramps from 0 V at 200 us to 1.2 V at 210 us, with RST_N high throughout. The
deck (``tb/runs_vddl_late.sp``) co-simulates the sequencer from the image
``build/sequencer/sequencer_powerup.vvp``, whose flops hold a power-up state
until the first CLK edge from 205 us: pointer 5, A0 and B0 sampling, DRIVE
1010 and TEST set, a state that VALID rejects (the Makefile gives it). Its
outputs follow VDDL as in the loss run. The DRIVE latches come up where the
VDDA ramp leaves them. It prints the same figures as the loss run, for its one
VDDL ramp and the boundaries from 210 us. No time point is forced.

Run vddl_late at tt (27 C, 3.3 V), commit 1c5c312, made by ``make runs-vddl-late`` with
``signoff sim tb/runs.toml -j 1 --samples 0 vddl_late --corner tt --out build/runs/vddl_late``,
588 s of analysis.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Output
     - Glitch over the rise of VDDL
     - Largest glitch at a boundary from 210 us
     - Error two rounds after VDDL is up
   * - OUT0
     - 0.0928 fC
     - 14.0 fC
     - 0.0109 %
   * - OUT1
     - 0.926 fC
     - 14.9 fC
     - 0.0442 %
   * - OUT2
     - 0.103 fC
     - 14.9 fC
     - 0.0632 %
   * - OUT3
     - 0.122 fC
     - 14.8 fC
     - 0.214 %

Two steerings never held BUS together, and the largest glitch was 14.9 fC.
One slot was passed over, the one from 240 us, in which A0 was asked to sample
(the fourth slot after B1's, the first that VALID admitted) while the DRIVE
latch of its pair, as the VDDA ramp had left it, still held A0 on OUT0. Every
output is within 0.22 % of the master two rounds after VDDL is up. The run
shows one power-up state of the flops; the logic bench covers all 65536 of the
slot flops in Icarus. An earlier run of this deck at 88937aa, on the form of
the phase generator with a second pMOS in the RC's charging path, gave the
same glitch and passed-over slot.

Supply ripple at 300 mV
~~~~~~~~~~~~~~~~~~~~~~~

The ripple rows hold the outputs with 100 mV on VDDA. These runs use the same
bench (``tb/ripple.sp``: the master path at code 14 from its schematics and
the extracted bank, with the phase lines from sources that swing to VDDA) with
a 300 mV sine at 1 MHz on the 3.3 V of tt, so VDDA stays inside 3.0 to 3.6 V.
Each run samples at one phase of the ripple at every slot boundary, and the
four phases are those of the rows. ripple_master is the master's peak to peak
over slots 8 to 11 against its mean, and ripple_output the worst output over
its first hold interval against that mean.

Runs ripple_300mv_0, ripple_300mv_45, ripple_300mv_90 and ripple_300mv_135 at
tt (27 C), commit eb6ba22, made by ``make runs-ripple`` with
``signoff sim tb/runs.toml -j 1 --samples 0 ripple --corner tt --at amplitude=0.3 --at fripple=1e6 --at phase=P --out build/runs/ripple_300mv_P``.

.. list-table::
   :header-rows: 1
   :widths: 30 44 26

   * - Phase
     - Extracted
     - Verdict
   * - 0 degrees
     - master 1.46 % peak to peak, worst output 0.221 %
     - within 1.5 %
   * - 45 degrees
     - master 1.46 %, worst output 0.642 %
     - within 1.5 %
   * - 90 degrees
     - master 1.46 %, worst output 0.756 %
     - within 1.5 %
   * - 135 degrees
     - master 1.46 %, worst output 0.500 %
     - within 1.5 %

The master moves about three times as much as under 100 mV at tt (0.53 %),
as a linear transfer would, and the worst output stays within half of the
1.5 % limit. No run was made above 300 mV, which would take VDDA out of its
range at tt.

CLK rate
~~~~~~~~

The macro bench's fixture runs with the CLK period as a parameter
(``tb/runs_clock_rate.sp``) from reset through two rounds, 19.5 periods in
all. RST_N is released half a period in, so the first slot starts three
periods from zero. The deck starts the DRIVE latches on the B cells by an
initial condition, so the valid times below hold for that power-up state. Each
output is measured over three hold intervals of four slots: A_k after its
first sample, B_k after its first sample, and A_k after its second. The first
two start from a discharged C_H and make the first round, the third is the
second round. Each is held against the master 20 ns before the interval
starts. The run prints the worst output of each round and the time after RST_N
rises from which every output stays within 1.5 % in every later interval.

Runs clock_200k_tt (27 C, 3.3 V, commit 2d8bac1), clock_200k_ss (-40 C,
2.7 V, res and cap wcs, commit eb6ba22) and clock_50k_ff (85 C, 3.6 V, res and
cap bcs, commit eb6ba22, which changes no input of this deck), made by ``make
runs-rate`` with ``signoff sim tb/runs.toml -j 1 --samples 0 clock_rate --corner C
--at period=P --out build/runs/NAME``.

.. list-table::
   :header-rows: 1
   :widths: 30 44 26

   * - Run
     - Extracted
     - Verdict
   * - clock_200k_tt, 5 us slots
     - first round 3.37 to 3.78 % low, second round 0.0449 % at worst;
       every output within 1.5 % from 72.5 us after RST_N rises
     - valid from the second round
   * - clock_200k_ss, 5 us slots
     - first round 30.3 to 32.4 % low, second round 0.0827 % at worst; valid
       from 72.5 us
     - valid from the second round
   * - clock_50k_ff, 20 us slots
     - first round 0.0617 % at worst, second round 0.107 % at worst; valid from
       130 us, when the last output takes its first copy
     - valid from the first round

At 200 kHz a first sample from a discharged C_H does not settle within its
5 us slot, most at ss, where the memory device's gm over C_H is lowest. The
second sample starts from the first and settles, so the second round holds
at both corners. At 50 kHz every cell holds for 80 us, and the second round's
0.107 % at ff, the corner of the fastest droop, stays far from 1.5 %. The
analysis took 407 s and 429 s at 200 kHz and 550 s at 50 kHz on one ngspice
thread beside other runs.
