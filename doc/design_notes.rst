Design notes
============

Failures met while the macro was built, with their cause and fix.

Start-up leg held on
--------------------

The first reference settled with START at 1.31 V and both injection devices
still conducting, so the core ran 0.96 uA with part of it forced. Two 50 um
pull-up devices in series gave about 0.2 uA at 3.3 V, more than the sense
device (W 5 um, L 2 um on VBN) could sink. The pull-up became four 50 um
devices in series and the sense device was doubled, and START now sits at
12 mV (tt, 27 C, 3.3 V).

Operating point with floating hold nodes
----------------------------------------

A copier bank whose gate switches are all open has eight hold nodes joined to
nothing but their capacitor, a gate and reverse-biased junctions. ngspice
failed gmin and source stepping on it, and at ff the transient operating point
settled into a false state with 2.15 uA of master. The benches that hold the
bank set ``.ic`` on every hold node (the discharged state of power-up) and use
``rshunt=1e12``. The shunt adds at most 1 pA to a node, a 13 uV droop of C_H
over a hold interval, and it errs on the pessimistic side.

Master current inside the macro
-------------------------------

ngspice's ``.probe`` inserts its measure source only at terminals of top-level
instances, and BUS was inside the macro top, so the first macro bench read the
master as the drain current of the mirror's output cascode. The bench now
holds the blocks at its own top level and reads the master at the BUS terminal
of ``master_mirror``, which also takes in the keeper's leakage.

Loop bench and the gate hold
----------------------------

In the loop bench the gate of the memory device was first held through
1 TOhm, which against the 1 TOhm shunt of every node halved the held voltage
and left the cell off in hold. It is now held through 100 MOhm, which puts
the hold pole near 0.5 kHz, well below the loop's unity-gain frequency of
several MHz.

Timestep too small at clock edges
---------------------------------

The first whole-macro transients stopped with "timestep too small" at a
clock edge or at the release of RST_N, always naming ``xdut.xref.n1s``, the
source node of a reference cascode. The waveforms up to that point were
quiet (3 mV on that node, 36 mV on VBPC), so the stop is numerical. Which
edge failed moved with the largest allowed step (100 ns, 200 ns and 500 ns
each failed somewhere, 1 us did not). The macro bench then forced time points
through each CLK edge from a source that drove nothing, and the reference
carries a 5 fF wire load on each cascode node, an estimate of the wiring
that the node will have once drawn. With both, runs of 46 us passed at
every largest step tried. The forced time points left the macro bench with the
kit's flops, once the sequencer was co-simulated.

Step limit of the transient
---------------------------

ngspice takes the print step of ``tran`` as the largest step when no other
is given, so ``tran 10n 170u`` ran in steps of 10 ns and took about three
times as long as needed. The macro bench gives a print step and a largest
step of 1 us. Most of its 12 minutes now go to the 300 ns after each clock
edge.

Noise cell in the supply current
--------------------------------

The sampling cell of the noise estimate and its own master path first shared
VDDA with the macro, and supply_ua read 13.1 uA instead of about 7.8 uA. The
noise circuit now has its own supply source.

Operating point of the noise analysis
-------------------------------------

The sampled-noise estimate first ran in the macro deck on a second master path
and memory cell. ``.ic`` acts only on the transient, so the noise analysis saw
eight floating hold nodes and at ff fell into a pseudo-transient that had not
finished after five minutes. With mismatch, the macro and the noise circuit
together failed their operating point even where each converged alone. The
estimate now runs after the transient in its own small deck, built by
``isecop.noise`` from the run's own models, seed and parameters, and the
macro deck holds the macro alone.

Master without a sink in reset
------------------------------

In reset, and in the gap between two BUS steerings, no cell and no TEST
steering holds BUS. The master then pulled BUS to the rail, its output devices
left saturation, and BUS with every cell's X and D node sat behind picosiemens.
The operating point of the whole macro failed at 7 of 24 mismatch seeds, and at
ss the B cells' first sample started from a BUS at the rail and had not
settled by the end of its slot (0.33 to 0.35% of error against 0.02% for the
A cells). A keeper in ``master_mirror`` now parks the master on a diode the
size of a memory device whenever the phase generator's all-clear is high, so
BUS sits at the voltage that a sampling cell will hold (1.01 V at tt). The
B cells' error at ss fell to at most 0.13% (transient part, macro bench at ss
run by hand from the deck that ``signoff sim`` wrote).

Cost of the macro run
---------------------

One tt macro run with the sequencer as kit transistors took 868 s of CPU.
With the sequencer co-simulated in Icarus through ``d_cosim`` and KLU on the
transient, it took 525 s (gear, reltol 1e-4): 9694 accepted and 3762
rejected time points, 70422 Newton iterations, and 7.2 ms of device load per
iteration, which was 86% of the run. At ss the same deck took 424 s and at ff
493 s. The phase generator holds 404 of the 547 transistors left in the run.

The time points are not spread over the slot. A 30 us window at tt put about
250 points in the 10 ns after each CLK edge (SAMPLE and DRIVE through the
level shifters, the old cell's gate and BUS steering opening, the output
handover) and about 160 in the 7 ns after the all-clear rises (the new cell
reaching BUS), in steps of 10 to 50 ps set by truncation error on the phase
generator's internal nodes, which switch at 10 to 28 V/ns. The edge rate of
the co-simulated logic (0.2, 1 and 5 ns) changed nothing, and the forced time
points that the kit's flops needed are gone. The bridges and ``d_cosim`` cost
about 1.1 ms an iteration (the same window with the logic replaced by
piecewise-linear sources, a measurement only).

Trapezoidal integration gave the copy error of gear within 0.008 percentage
points at tt, ss and ff (0.069, 0.129 and 0.076% against 0.061, 0.128 and
0.068%, transient part, schematic bank) in 394, 370 and 428 s. It rings on the
output handovers, though, and scattered the per-cell glitch from 0.6 to 27 fC
where gear gives 6.3 fC on every cell, so the bench stays on gear.

With the bank extracted, the keeper released by the delayed all-clear and
every cell starting discharged, one tt run took 352 s of CPU in CI, with eight
runs side by side on 8 cores, and CI as a whole took 31 minutes. That stays
far over the 150 s planned (see the pending list).

A profile of that run (tt, three runs side by side) gave 327 s: 10139 accepted
and 4000 rejected time points, 46999 Newton iterations and 5.9 ms of device
load an iteration. Over the 16 slots, 47% of the accepted points lay 5 to 20
ns after a CLK edge and 31% 30 to 40 ns after it, at the all-clear and the
closing of the incoming cell.

Letting the bench keep trtol at 7 (``set xtrtol=7``, see the tolerances
below) took the tt run to 28185 iterations and 5281 accepted points, 1.65
times fewer, and with steps of at most 0.1 us the copy error stayed within
0.001 percentage points of trtol 1 at tt, ss and ff. It was given up because
the transient stopped with "timestep too small". With KLU it stopped at four
of seven hand runs at tt, ss and ff, once 1.2 us into a first sample at ff as
the memory device's gate crossed threshold. Most of these hand runs were made
on a variant of the phase generator in which the clear delay's MOS capacitor
was cmim and the weak pull-up of ``clear_n`` was short, since the long devices
whose gates switch there were suspected. On that variant the Sparse solver
passed the nominal runs at all three corners, but stopped 10 of the first 19
runs of the models configuration (8 stops 27 to 33 ns after a CLK edge, at
the end of the clear delay or at the closing, and 2 failed operating points at
ss). The variant moved the stops without removing them, so the phase
generator keeps its circuit and the bench keeps trtol at 1.

With trtol 1 and steps of at most 0.1 us the tt run took 48925 Newton
iterations, 11212 accepted and 3956 rejected time points, and 365 s in the
``signoff run`` of ``signoff/isecop.toml`` at commit 8ca47a9, with eight runs
side by side. That configuration took 25 minutes and 173 CPU minutes on 8
cores, every one of its 27 macro runs giving a figure. In the fresh-clone
``.ci/run`` at commit eb00a2a the same tt run logged 420 s, the 27 macro runs
187 minutes and the drawn bank's 6 another 40, and CI took 2593 s.

Phase generator with a short edge sequence
------------------------------------------

The phase generator holds most of the macro run's cost: 436 transistors, 332
of them VDDA logic, and about 25 nodes that switch one after another after a
CLK edge. The second design keeps the interlock at VDDA, where it reads the
phase lines themselves, and removes what the sequencer or a passive part can
do instead. Its parts are:

=====================  ==========================================================
Part                   Function
=====================  ==========================================================
level shifters (14)    SAMPLE[7:0], DRIVE[3:0], TEST and VALID from VDDL to VDDA,
                       a latch of two hv nMOS and two cross-coupled hv pMOS
                       behind a VDDL inverter, read at its two latch nodes
cell steering (8)      the BUS steering latch, PB and PB_N, and PG and PG_N of one
                       cell, one subcircuit
all-clear              free, high while every PB_N and TEST_HB is high
admission              ready = free AND VALID, delayed by an RC of rppd and
                       cap_cmim (about 30 ns) on its rising edge only, gives clear
keeper                 PARK = free AND NOT clear
output steering (4)    one DRIVE shifter a pair, enabled only while PARK and the
                       arm latch are high, and four drivers that close fast and
                       open slowly
supply monitor         an hv nMOS with its gate on VDDL against a weak pull-up,
                       giving vddl_ok, and the arm latch
=====================  ==========================================================

VALID is a new sequencer output, high while exactly one of SAMPLE[7:0] and
TEST is high. It is decoded from the output flip-flops, so it is the one
output not taken straight from a flop. Every use below tolerates its
hazards, which last well under a nanosecond.

Normal slot boundary
~~~~~~~~~~~~~~~~~~~~

At a rising CLK edge the old cell's SAMPLE falls and the new cell's rises.
In the old cell PG falls first (PG = s AND NOT PB_N, read from the shifter's
complementary node), then the BUS steering latch opens, because it is held
closed while PG is high. PB falls, then PB_N and PG_N rise together
(PG_N = NOR(PG, PB)), so the dummy turns on only after the gate switch is
open. When the last PB_N rises, free rises and PARK rises two stages later.

ready starts the RC. Its node charges through rppd and a pMOS and is
discharged at once by an nMOS when ready falls, so clear falls without delay
and only a rising clear is late. The RC node is linear and no switching gate
is long, which the starved delay of the first design was not. The BUS gap is
the RC's time to the inverter threshold, about 0.6 RC, plus six gate delays.
With 30 ns of RC it is expected near 20 ns at tt and between 14 and 30 ns over
the corners, against the limits of 10 and 100 ns. The rppd and cap_cmim
spreads (about 10% each) move it by at most 20%.

When clear rises, clear_n falls. PARK falls two stages after clear_n, and the
new cell's latch closes PB three stages after it, so the keeper lets go of BUS
before the cell takes it. PB rises, PG_N falls one stage later and PG rises
one stage after that (through PB_N), so the dummy is off before the gate
switch closes. The closed latch drops free, ready and clear.

The outputs change inside the BUS gap. The DRIVE shifter of a pair can flip
only while its enable (PARK AND armed) is high, so a cell's output steering
closes only once every BUS steering, its own included, is open. The shifter
then switches the four output drivers of the pair. Each driver closes its
steering with a strong device and opens it with a weak one, so the incoming
output steering conducts before the outgoing one stops (make-before-break),
and the overlap is the difference of those two edges. If the enable falls
while a shifter is still flipping, the latch finishes the flip by itself.

The sequence after a CLK edge is about 17 nodes long: the VDDL inverter, two
latch nodes, PG, the BUS latch, PB, PB_N, two gates of the all-clear, ready,
the RC, clear_n, clear, the new BUS latch, PB, PB_N and PG. The output
steering switches in parallel with the RC.

Test mode, CLK stopped and reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

TEST is admitted like a cell: the TEST steering latch closes with clear and
opens when TEST falls, and VALID stays high across the change. With CLK
stopped nothing moves, the sampling cell goes on sampling and the other cells
hold. In reset SAMPLE and TEST are low, so VALID is low, clear stays low and
PARK holds the master on the keeper.

Two cells on BUS
~~~~~~~~~~~~~~~~

Admission needs VALID, so a state of the flip-flops with two or more of
SAMPLE and TEST set admits nothing, and neither does the all-zero state. The
sequencer's next state is always one-hot or zero (SAMPLE follows the pointer),
so a power-up state with two bits set lasts until the first CLK edge. A
hazard on VALID cannot admit a cell either, because a rising clear needs ready
high for the whole RC delay, and a falling hazard only restarts the RC. At a
normal boundary VALID's hazard comes at the CLK edge, before free rises.

VDDL lost and restored
~~~~~~~~~~~~~~~~~~~~~~

With VDDL below the monitor's threshold (an hv nMOS threshold, 0.5 to 0.8 V
over the corners), vddl_ok is low. The SAMPLE, TEST and VALID shifters are
then held at their low state by a reset device on one latch node, so every
gate switch, BUS steering and TEST steering opens through the normal order,
clear stays low and PARK holds the master. The arm latch is cleared, so the
DRIVE shifters cannot flip and each pair keeps the output steering it had.

When VDDL returns, the held shifters leave their low state only when their
input drives them, and the flops' power-up state is whatever it is. Nothing
is admitted until VALID is high. The arm latch is set by VALID, so the output
steering follows DRIVE only from the first state with exactly one bit set, or
after a reset followed by the first sample. Each output therefore stays on its
cell until the sequencer is consistent again, and the first round after the
return refreshes every cell.

Level-shifter skew
~~~~~~~~~~~~~~~~~~

The interlock reads the phase lines at VDDA, so skew between shifters moves
edges but cannot reorder them. A short bench prints the largest delay
difference between any two shifters at each corner with 4 mismatch samples,
which must stay under a third of the smallest BUS gap.

Expected cost
~~~~~~~~~~~~~

About 360 transistors against 436: 102 in the shifters, 160 in the cell
steering, 32 in the output drivers and about 70 in the all-clear, TEST
steering, admission, keeper and monitor. With no starved delay, request chain or long switching
gate, the macro bench is expected to run at ngspice's default truncation
tolerance again, which took about 1.65 times fewer time points on the first
design but stopped in its clear delay.

Phase generator as built
------------------------

The review of the plan (findings 29 to 32) changed four things. The DRIVE
shifter holds its state with weak cross-coupled nMOS as well as its pMOS, so
it is a static latch while its enable is low. VALID is also low while DRIVE
selects a sampling cell for its output. The VALID shifter's input devices are
half as wide as the others, so on a VDDL ramp it flips 54 to 93 mV of VDDL
after the last SAMPLE or TEST shifter (skew bench, 4 mismatch samples at tt,
ss and ff). The output drivers close from the shifter node that falls fast
and open from the one that rises through the latch's weak pMOS, which gives an
overlap of about 4 ns at every corner, well inside the smallest BUS gap.

Two details differ from the plan. PB_N is the BUS latch's own node, so it
rises before PB falls and the all-clear reads PB. PG is a NOR of SAMPLE's
complement, PB_N and PG_N, so it waits for the dummy to turn off.

The block holds 391 transistors against 436 (110 in the fourteen shifters,
28 of them at VDDL, 160 in the eight cell steerings, 48 in the output
drivers). The phase generator bench gives:

=========  ===========  ================  ====================  ==============
Corner     BUS gap      Output overlap    Shifter delay, worst  Quiet current
=========  ===========  ================  ====================  ==============
tt         26.1 ns      4.17 ns           2.87 ns               0.15 uA
ss         31.1 ns      4.27 ns           3.43 ns               0.11 uA
ff         22.1 ns      4.41 ns           2.39 ns               0.17 uA
=========  ===========  ================  ====================  ==============

The figures are from ``signoff sim signoff/isecop.toml phase_generator`` at
each corner, on the phase generator and bench of commit f54a9dd. Both changed
later, with an arm latch for each output pair and an admission wait (output
handover after VDDL returns, below), which gives its own figures.
The quiet current is the VDDL monitor's pull-up.

The VDDL monitor trips at 0.645 V at tt, 0.748 V at ss and 0.531 V at ff, from
a DC sweep of VDDL on the phase generator alone with every input low, run by
hand on the corner headers that ``signoff sim`` writes. That is below the
0.64 to 0.92 V at which the shifters flip (skew bench), so every shifter is
released from its reset before it can follow its input.

Cost of the second phase generator
----------------------------------

The shorter edge sequence did not make the macro run cheaper. On the phase
generator bench the new block took the same number of time points as the old
one (4196 accepted against 4115 over 12 boundaries) at 6.2 against 8.4 ms of
device load an iteration. Around a boundary the points sit where one node
after another switches (7 to 15 ns after the edge: the all-clear, PARK, the
DRIVE latch and the output drivers; 29 to 36 ns: clear, the incoming latch,
PB, PG_N and PG), about 20 points a switching node, as before. The macro
run at tt took 449 s of analysis (51318 iterations, 11985 accepted and 3964
rejected points, 7.4 ms of device load an iteration) against 435 s for the
first design on the same quiet machine, both from ``signoff sim
signoff/isecop.toml macro --corner tt --samples 0``.

Three attempts at the 150 s aim were recorded:

1. The new phase generator at trtol 1, as above: 449 s.
2. The same deck with ``set xtrtol=7``: the run stopped with "timestep too
   small" 25.8 ns after the CLK edge at 70 us, as the admission RC raised
   clear for B0's first sample. Up to the stop it ran about 2.7 times faster
   than at trtol 1, which would still be about 260 s for the whole run.
3. The same with the gap's rppd replaced by an ideal resistor, to see whether
   the kit resistor's model stopped it: it stopped at the same instant.
   reltol 3e-4 instead of 1e-4 stopped it earlier, at 40.027 us.

The phase generator is about 5 ms of the 7.4 ms of device load an iteration
(its own bench loads 5.0 ms an iteration). Each PSP instance brings seven
internal nodes, and the device count barely moved, so the load did not
either. A run near 150 s would need both fewer points (trtol 7 without stops)
and a phase generator of under about 200 transistors, which the 48 phase lines
at VDDA leave little room for. ``macro_cpu`` stays open.

Timestep too small at xref.n1s
------------------------------

Every "timestep too small" of a whole-macro deck has named ``xref.n1s``, the
source of the reference's first cascode, whatever was switching at the time.
ngspice's convergence check walks the node equations in order, records the
first node whose update is over its tolerance and returns. When a step is
lost on a device's own non-convergence flag, no node is recorded and the
message repeats the last one. ``xref.n1s`` is equation 1 of every macro deck, since
Xref is the deck's first instance, so an early iteration of almost any step
records it. At the stop of the trtol 7 run (70.0258 us) the reference's nodes
moved by under 1 uV over the last ten time points, while the admission RC of
the phase generator crossed the clear inverter's threshold. The node is not
the cause, and the stops were found where the circuit switches:

- The first phase generator's level shifters had no reset. On a VDDL ramp
  each one sat undriven until VDDL reached its flip voltage and then
  resolved from a balanced latch, and the first VDDL decks stopped there
  (VDDL near 0.65 V). That cause is read from the netlist and the time of the
  stop, since the first design was not run again. The second phase generator holds every SAMPLE, TEST and
  VALID shifter low while the monitor sees VDDL away, and a shifter leaves
  that state only when its input drives it.
- The ramps of the first VDDL decks came from B sources with ``pwl()``, which
  give ngspice no breakpoint, so the corner of each ramp fell inside a step.
  VDDL's return ended 5 ns after a CLK edge. The decks now use PWL sources.
- With the sequencer as kit transistors at reltol 1e-4, the transient stopped
  at 203.3 us as VDDL passed 0.40 V (the flip-flops of the reset synchroniser
  and the slot register were resolving their power-up state there) and, with
  RST_N held low over the ramp, at a later CLK edge (260.0 us). The VDDL loss
  deck with kit flip-flops stopped at CLK edges at 60.0, 70.0 and 90.0 us
  before any VDDL event (steps of at most 0.1 us, trtol 1 and 7, and 0.5 us),
  as the first macro decks with kit flip-flops did. The sequencer bench holds
  the same cells at reltol 1e-3, which the held gates of the macro do not
  allow.

The VDDL loss run therefore co-simulates the sequencer and scales its outputs
by VDDL, so the phase generator sees them fall and return with the supply
while Icarus keeps its state. The run with VDDL powered after VDDA needs a
power-up state of the flip-flops, which Icarus cannot give a flop without a
reset. Its co-simulation image (``build/sequencer/sequencer_powerup.vvp``,
made by the Makefile) forces one chosen state on the flops' outputs until just
after the first CLK edge with VDDL up, so that edge clocks the next state in
from it, as kit flops that came up in that state would. The state (pointer 5,
A0 and B0 sampling, DRIVE 1010 and TEST set) is one that VALID rejects, with
two cells of one pair and a cell asked to sample its own output. The logic
bench covers every power-up state of the slot flip-flops, and VALID keeps any
state with two cells or a clashing DRIVE off BUS.

Output handover after VDDL returns
----------------------------------

The first VDDL loss run (vddl_loss at commit 8adc0e8) gave 55.3 fC on OUT0 and
80.3 fC on OUT3 as VDDL returned, against about 14 fC at a normal handover.
Icarus had counted 102 slots through the 1 ms, so on the return the
sequencer's DRIVE named B0 for OUT0 and A3 for OUT3, cells that had neither
sampled nor driven since VDDL fell. The single arm latch, set by VALID, let
every DRIVE shifter follow at once, in the PARK window before the first
admission. A cell that holds neither BUS nor an output has its drain left to
its memory device, which pulls it down, so taking the output charged that
node from the output. At a normal handover the incoming cell comes straight
from BUS, where its drain sat near the BUS voltage. The two outputs that did
not change cell took 0.57 fC.

The phase generator now moves an output only to a cell that has just
sampled:

- Each pair has its own arm latch, cleared while VALID is low and set while
  either of its cells holds BUS. VALID is low in reset, in any state that it
  rejects and while VDDL is away (its shifter is then held low), so after any
  of these a pair's output stays on the cell that drove it until one of its
  own cells has sampled. In the gap that ends that sample the pair's DRIVE
  shifter follows the sequencer, which then names the cell that has just left
  BUS. The enable of each pair is NOR(park_b, armed_n), with park_b an
  inverter of PARK of its own.
- The BUS gap runs only while no cell is asked to sample with its own output
  steering closed. Each pair's DRIVE latch picks, through two transmission
  gates, the SAMPLE line of the cell that it holds on the output, and while a
  NOR of the four picks is low an nMOS holds the gap's RC node low (about
  30 uA through the rppd, for that slot only). After a
  return the sequencer can ask for a sample of the cell that still drives its
  output (B3 in the loss run, whose DRIVE had moved OUT3 away from it). That
  slot is passed over: clear stays low, PARK holds the master, and the output
  moves to the partner after the partner's own sample, four slots later.

In normal operation neither changes a slot: a pair's DRIVE changes only in the
gap that ends a sample of one of its cells, and the sampling cell's output
steering has been open since four slots before its SAMPLE rises. The
real-number model (``model/isecop.sv``) still follows DRIVE at once. It matches
the phase generator from the reset at power-up that the macro and model benches
run, but not after a reset in mid-operation or a loss of VDDL, which no row of
the model covers. The block
holds 462 transistors against 391: 56 in the four arm latches and their
enables, 27 in the admission picks, NOR, inverter and the RC's hold-down
nMOS, and two in park_b, less the single arm latch and its enable gate (14).

Four forms were tried before this one, each on the phase generator bench at
tt, ss and ff or at the crossings of ``signoff/crossed.toml``:

1. The arm in series in each DRIVE shifter's enable stack, one enable inverter
   from park_n, and the admission check as two AND-OR-invert gates in ready
   (six in series). The bench stopped with timestep too small at the first
   admission at tt (0.5246 us, as clear_n began to fall) and after the test
   slots at ff (10.52 us). itl4=100 did not help. Leaving out either the arm
   devices or the admission inputs of ready let tt run to the end, and so did
   changing a load capacitor far from either, so those runs do not single out
   a device.
2. The enables as NOR(park_n, armed_n), the shifters as before. tt, ss and ff
   ran, but the enables quadrupled the load on park_n, and PARK fell 1.07 ns
   ahead of the closing steering at tt where it had fallen 1.80 ns ahead
   (park_lead in the bench log). The bench stopped at the first admission at
   ff, -40 C, 3.6 V (0.5193 us, as clear_n began to fall), and the operating
   point failed at fs, -40 C, 3.6 V. Clearing the arm latches with VALID, so
   that the operating point finds them cleared, changed neither.
3. The enables from park_b. The first admission at ff, -40 C, 3.6 V then
   passed, and the operating point at fs, -40 C, 3.6 V still failed. By hand,
   that operating point converged with the admission inputs of ready tied
   high, and did not with the arm latches left out and the check kept.
4. The admission check as the picks and NOR above, still in ready. The first
   admission at ff, -40 C, 3.6 V stopped again (0.5199 us) and the operating
   point at fs, -40 C, 3.6 V failed.

With the check out of ready, as a second pMOS in series with the RC's charging
one, the operating point at fs, -40 C, 3.6 V converged by the same gmin
stepping as before the change.
At sf, -40 C, 2.7 V and ss, -40 C, 3.6 V the operating point then left the
DRIVE latches between their states (1.1 and 1.4 V), which the single arm latch
of the old form had cleared at the first PARK window, so A2's slot was passed
over and the gap measurement missed a closing. Every deck that starts at a
full-supply operating point now starts the DRIVE latches on the B cells, which
the sequencer names in reset, by ``.ic``. At ff the bench still stopped at its
first admission (0.5235 us) with trtol 1 and reltol 3e-4, and ran with the
macro bench's reltol 1e-4, node shunts of 1 TOhm and KLU, which it now uses.

That form ran the phase generator bench at every corner and crossing (at
e3564bd), but ``make signoff`` at 3d3ec1b found the macro's operating point
unsolved at mismatch sample 1 at tt and ff, both loads: gmin stepping, source
stepping and the transient operating point failed, with a singular matrix at
the rppd's internal node. The same decks by hand converged with the old phase
generator, with the series pMOS's gate tied low, and with an nMOS that holds
the RC node low while a slot is passed over in place of the series pMOS, which
the phase generator now uses. With the two pMOS in the other order it failed
as well.

The phase generator bench on the kept form (``signoff sim`` at c07cbd1, the
crossings with ``signoff/crossed.toml``; the ten crossings are in
``doc/crossed_corners.rst``):

=========  ================  ================  ==============  ===============
Corner     BUS gap           Output overlap    PARK lead       Analysis
=========  ================  ================  ==============  ===============
tt         26.1 to 26.3 ns   4.42 ns           1.67 to 1.83 ns 166 s, 6251 pts
ss         31.2 to 31.3 ns   4.53 to 4.54 ns   2.03 to 2.21 ns 163 s, 6335 pts
ff         22.2 to 22.3 ns   4.68 to 4.69 ns   1.54 to 1.69 ns 146 s, 5998 pts
=========  ================  ================  ==============  ===============

park_errors and order_errors are 0. The gap is that of the second phase
generator within 0.2 ns, and the overlap about 0.25 ns longer. PARK falls 1.5
to 2.2 ns ahead of the closing steering, as before the arms. The analysis times
are of runs side by side on 8 cores; at reltol 1e-4 the bench takes about 45%
more iterations than at 3e-4.

Hold nodes at the start
-----------------------

The bench sets ``.ic`` on the eight hold nodes (discharged C_H). Once the bank
is extracted its nets are flattened (``xa0_g``), and signoff renames a probed
net only below a cell that the deck instantiates at its own top level, with the
cell's name on the instance's first line. With the macro top instantiated, the
``.ic`` was dropped with a warning and every run gave no figure. Without it the
operating point failed at ff and 85 C (the crossed corners ff_85c_2v7 and
ff_rc_wcs). The bench now instantiates the blocks of ``spice/isecop.spice``
itself, less the sequencer, and a test checks that its instances match the
top.

Even with the hold nodes set, the operating point failed at four of the 24
copy_accuracy runs in CI (tt, ss and ff, gmin and source stepping and then
ngspice's transient operating point, naming ``xref.n1s``). In reset every
cell's cascode drain X and memory drain D sit behind open steering, an open
gate switch and a memory device that is off, so only junction leakage and the
1 TOhm shunts set them. With X and D set to 0 V as well, as at power-up, the
operating point of all four converged at the first dynamic gmin stepping, and
the ff operating point, which had needed the transient fallback, did too.

Tolerances of the macro bench
-----------------------------

reltol 1e-3 halved the Newton iterations, but the Newton tolerance on a held
gate near 1 V is then 1 mV, which is 0.5% of copy. At ss two cells erred by
0.39% where reltol 1e-4 gave 0.03%, and several runs stopped with "timestep
too small". chgtol 1e-13 and 3e-14 cut the iterations by 1.6 and 1.3 times
and stopped at ff or ss. Both tolerances stay at their values.

ngspice sets trtol to 1 in any deck that holds an XSPICE device ("Reducing
trtol to 1 for xspice 'A' devices" in the log), unless the control variable
``xtrtol`` says otherwise. The co-simulated sequencer therefore moved the
macro bench from the default trtol of 7, which the all-analog first cut had
run at, to 1. Hand runs at ss with trtol 7, 1 and 0.3 (transient part, bank
extracted, reltol 1e-4, steps of up to 1 us, on the phase generator variant of
the cost section) then showed that the counted B cells' first intervals carry
an integration error: their copy error was 0.410, 0.116 and 0.035%, while the
A cells' second intervals gave 0.02% in all three. A B cell's first sample
starts from a discharged C_H, which the master charges for about 4 us before
the sampling loop (0.2 MHz at ss) settles. In steps of 1 us the slow tail of
that settling is integrated coarsely, and the error stays in the held value.
With steps of at most 0.1 us the same variant gave 0.038, 0.039 and 0.040% at
ss for trtol 7, 1 and 0.3, 0.071 and 0.072% at tt and 0.090 and 0.091% at ff
for trtol 7 and 1. On the kept circuit at trtol 1, ss gave 0.117% with 1 us
steps (a hand run of the deck that ``signoff sim`` wrote at commit 8a19330) and
0.039% with 0.1 us steps (``signoff run`` at commit 8ca47a9), and trtol 0.3
gave 0.039% too (hand run). The macro bench now limits its step to 0.1 us
and keeps trtol at 1, which costs about 4% more Newton iterations. The earlier
figures of the B cells at ss (0.11 to 0.13% in the models configuration, 0.33
to 0.35% in the first cut) were mostly this error.

Timestep too small in the clear delay
-------------------------------------

Every stop of the macro transient names ``xdut.xref.n1s``, a quiet node of
the reference (it moved by less than 10 uV before one stop at ss). The
waveforms at that stop show the phase generator's clear delay in mid-edge:
``ready_slow`` falling through the threshold of the next inverter while
``ready_late`` rises through its long pull-up. The stop depends on the step
history, so a longer or shorter run, or any change of tolerance, moves it or
removes it. At trtol 7 it came back at about one run in three (cost of the
macro run, above), always 27 to 33 ns after a CLK edge, while ``ready_slow``
fell or ``ready_late`` rose, once as the outgoing cell's cascode and memory
drains collapsed at the same moment.

Loop bench outside signoff
--------------------------

The first loop bench instantiated ``memory_core`` and ``cascode_regulator``,
which lived inside ``spice/copier_bank.spice``. signoff supplies only the
cells that a deck instantiates, so under signoff the bench stopped with an
unknown subcircuit and its figures came from hand runs. The memory cell and its
parts now live in ``spice/memory_cell.spice`` and are cells of the
configurations, so every bench that needs them is given their schematics, also
once the bank is drawn. The bench also tied the gate to 0 V through 100 MOhm
while sampling, which drew about 6 nA off the sampling cell. That resistor is
1 POhm while sampling and 100 MOhm, at the sampled voltage, in hold.

Coupling from BUS onto OUT0 in the drawn bank
---------------------------------------------

In the first drawn bank BUS and OUT0 ran side by side on Metal3 along the
whole bank and coupled 38 fF. BUS falls by up to 1 V when a cell with a
discharged C_H starts to sample, and each fall kicked OUT0, so the handover
glitch on OUT0 read about 40 fC against 11 fC on the other outputs (macro
bench at tt, extracted, gear). A Metal3 track on VSS between BUS and the
outputs brought the coupling to 0.34 fF. Adjacent outputs still couple about
38 fF to each other and OUT3 to VBP, which showed no effect in the macro runs.

Keeper and cells on BUS at once
-------------------------------

The keeper first followed the all-clear alone, so it released BUS only after
the incoming cell's steering had closed, and for a few nanoseconds the master
was split between the keeper and the sampling cell. The phase generator's own
bench counts that as a keeper left on while a steering holds BUS. PARK now also
falls with the delayed clear, two stages before a steering closes, and clear
rises only while a cell or TEST asks for BUS, so with no request (in reset) the
keeper keeps BUS.

Release of RST_N
----------------

RST_N cleared the slot registers directly, so a release that landed within
the flops' removal time of a rising CLK edge could leave the pointer and
SAMPLE out of step and make the first round skip a cell. RST_N now asserts
at once and is released through two flip-flops, so the slot registers leave
reset just after a CLK edge. The first SAMPLE comes at the third rising CLK
edge after RST_N rises, 20 us later than before at 100 kHz, and the macro
bench, the sequencer bench and the recorded-run decks place their slots from
30 us on.

Twin sample in the model
------------------------

The first memory cell model held each copy with its injection, conductance
ratio, droop and glitch alone, and its eight hold intervals all came out at
the same error. The transistor copy run instead showed the A cells about
0.1 % below the B cells, and every output falling 1 nA in the last slot of
its hold. In that slot the twin samples, and the twin's phase lines kick the
held gate by about 0.2 mV through the extracted bank's coupling (0.09 % of
the copy). The cell's first sample, from a discharged C_H, also ends up
differently from the later ones. The model now takes a twin kick, applied
while the twin's SAMPLE bit is set, and a separate injection for the first
sample, and the block bench measures both on pair 0 in the same order as
the macro's schedule.

Unknown concatenation in Icarus
-------------------------------

Icarus 13 returns true for ``$isunknown`` of any concatenation, so the
memory cell's output stayed NaN after reset. The cell tests each steering bit
on its own.

Parameters of the real-number model
-----------------------------------

Icarus 13 refused an element of a real array as the target of
``$value$plusargs`` ("must be a variable, found a vpiMemoryWord"), and it
could not evaluate ``$bitstoreal`` in a real localparam. Each DAC leg of
``model/trim_dac.sv`` therefore has its own real variable, and the NaN that an
unknown TRIM or test bit gives is written as ``0.0 / 0.0``.

The model_trim bench first took the DAC legs from one DC sweep of a code
source decoded to the TRIM pins, as the dac bench does. On the master path
that sweep took 9 s for 17 codes, while an operating point a code, with the
TRIM sources changed by ``alter``, takes about 0.5 s. The bench now runs one
operating point for each code that it needs.

Sample at the entry to test mode
--------------------------------

The first memory cell model took its sample from BUS at the instant its SAMPLE
bit fell. At the edge that starts test mode, TEST rises at the same instant and
the master mirror model moves the master to the TEST pin, so the cell sampled
in the slot before test mode held nothing, and the logic bench counted its
output as driven by no cell. In the circuit the gate switch opens a BUS gap
before any BUS steering moves. The cell model now holds the BUS current of one
BUS gap before the edge.

Operating point of the slowed shifter
-------------------------------------

The test change that slows the SAMPLE1 shifter first pulled its output up
through a starved pMOS (W 0.3 um, L 14.3 um) into 216 fF. With it the patched
macro's operating point failed in every stepping method, with NaN on the
reference's nodes, although the shifter alone found its operating point at
once. A pMOS of L 2 um into 0.98 pF gives the same 200 ns delay, and the
patched macro then starts from dynamic gmin stepping.

Open points of the first cut
----------------------------

These were seen while the blocks were built and are not yet fixed:

- Test mode starts at the third rising CLK edge after TEST_EN rises, and
  refresh resumes at the third edge after it falls, because TEST_EN passes two
  synchronising flops before the slot register takes it.
- PG_x_N, which drives the dummy switch, changes about one inverter delay
  before PG_x, so the dummy does not switch exactly with the gate switch.
- With VDDA below about 1 V on a slow supply ramp, the TEST pin, held at 1.0 V
  by the tester, feeds current into the macro through the test steering
  (1.46 uA at 1 ms of a 10 ms ramp at ss, from a hand run of the startup
  bench's circuit).
- The tester's reading in the first test slot is 0.26% under the master, and
  the later slots agree within 0.03% (``make runs-test``). The cause is not
  known yet, but it is not integration error, since a 0.1 us step limit leaves
  it as it was. The trim procedure should read from the second test slot on.
- PARK leads the incoming steering by one gate stage, 0.51 ns at worst
  (ff, -40 C, 3.6 V, phase generator bench), and drawn wiring on PARK could
  use that margin up.
- The kit's flops need time points through each clock edge in ngspice. Without
  them some runs stopped with "timestep too small" or left a flop in the wrong
  state. The macro bench no longer simulates them, and the sequencer's own
  bench keeps the forced time points.

Master path in the drawn bank's noise estimate
----------------------------------------------

The first run of the bank's own bench (``tb/bank.sp``) with the macro's noise
step stopped with "unknown subckt" at the reference. That step builds its
sampling cell with reference, trim DAC and master mirror as transistors, and
signoff gives a step only the cells that its bench holds, here the extracted
bank. Reading those blocks from their schematics inside the step would put
undrawn blocks into the figure of a kind analog row, where every block must be
drawn, so it was not done.

The bank's step (``python3 -m isecop.noise bank``) feeds the sampling cell from
the bench's own master source and output impedance, and takes the master's
noise from a table in ``isecop/noise.py``. The table is the short-circuit
current noise at BUS from ``.noise`` of the master path at code 14 at each
corner, with BUS held at 1.01 V through a noiseless 100 kOhm, scaled to the
cell's current. ngspice gives the transfer from BUS current to the hold node in
the same noise run. At tt the estimate was 0.192 % (0.064 % from the cell, 0.181
% from the master), against 0.188 % from the macro bench with the master path
as transistors. The table was first typed in from hand runs. It now comes from
``python3 -m isecop.master_port``, which also gives the bench its port values,
and was taken again once the fold capacitor of the ripple fix had filtered the
master's noise. With the new table the estimate at tt is 0.148 % (0.064 % from
the cell, 0.133 % from the master), against 0.146 % from the macro bench in the
same state.

Saturation margins at hot ff
----------------------------

The first run of the headroom bench (``tb/headroom.sp``) gave 31 to 38 mV of
margin over vdsat in the reference's XMN8 at all three corners, and 24 to
40 mV over 4 seeds and both loads. At ff (85 C, 3.6 V, code 14) the memory
device kept 63 mV and the mirror's input device 74 mV. There were three
causes:

- Both core cascodes had the same size, so the drain of XMN8 sat the 62 mV of
  the rppd drop below the drain of XMN1.
- In the cascoded diode of the reference, XMN1 and XMNC1 share VBN, the VGS of
  XMN1, which is only 0.48 V at hot ff against 0.27 V for the two vdsat. The
  drain of XMN1 (VBNC less the VGS of XMNC1) rises with temperature, because
  VBNC is the VGS of a strongly inverted device and XMNC1 is in weak
  inversion. A raise of VBNC alone that gave XMN1 100 mV at ss left XMNC1
  under 100 mV at ff. The mirror's cascoded input has the same shape.
- The memory drain is the VGS of the regulator device XMA at 0.2 uA, 0.47 V
  at hot ff, while the memory device needs 0.41 V at 1.3 uA.

The devices were resized as below, from the gm/ID tables named in each
netlist. The core keeps its gate area, and XMN1 moves from gm/ID 21 to 15,
which lifts VBN and widens the room of the diode stack at ff from 216 to
about 265 mV. Since that raises the delta VGS of the pair, rppd grew to keep
1.00 uA at code 14.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
     - Reason
   * - reference XMN1, XMN8
     - W 20 and 160 um, L 2 um
     - W 10 and 80 um, L 4 um
     - VBN up for the diode stack at hot ff
   * - reference XRS
     - 246 squares
     - 322 squares
     - master at code 14 back to 1.00 uA at tt
   * - reference XMNC8
     - W 10 um
     - W 40 um
     - drain of XMN8 level with that of XMN1
   * - reference XMNB
     - L 6 um
     - L 10.5 um
     - VBNC up by 0.1 V
   * - reference XMNB2, XMSS
     - W 5 and 10 um, L 2 um
     - W 2.5 and 5 um, L 4 um
     - a quarter and a half of XMN1, as before
   * - reference XMPB2
     - L 8 um
     - L 12 um
     - VBPC down for the pMOS devices at ss
   * - master_mirror XMN1, XMN2
     - W 4 um
     - W 3 um
     - higher VGS leaves the cascode room at hot ff
   * - master_mirror XMNC1, XMNC2
     - W 40 um
     - W 80 um
     - more drain voltage for XMN1 at ss
   * - memory cell XMA
     - W 4 um
     - W 0.6 um
     - memory drain up by 56 mV at hot ff (``PCELLS`` of the drawn bank too)

When XMN1 was first narrowed, XMNB2, which mirrors it, carried twice its
current, VBPC fell and the output cascode of the master mirror kept 0.7 mV at
ff. XMNB2 and the start-up sense device XMSS now scale with XMN1.

The bench searches its second code at the corner's own temperature and
supply, from the unit current at code 14 and both neighbours of the guess, so
at ss it runs code 31 (0.91 to 0.98 uA over the seeds), more than the code 25
that the dac bench gives at 27 C and 3.3 V, and at ff code 0 (1.03 to 1.08 uA)
where the trim conditions give code 7. A higher code is the harder case for
the mirror's input device and a lower one for its cascode. The first version
of the search did not clamp its guess to 0..31 and decoded code 44 at ss.

The rows that the resizing bears on were rerun with ``signoff sim
signoff/isecop.toml BENCH --corner C --samples 0`` (dac and trim with
``--at temp=27 --at vdd=3.3``, as their rows), and the macro bench once at
tt. The earlier figures are those of the README at commit 5815215 (dac and
trim: the same command at c22adcf).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before, after
     - ss before, after
     - ff before, after
   * - headroom_mv, 4 seeds, 1.0 and 2.0 V
     - 24.2 to 34.0, 124.6 to 130.7
     - 24.7 to 34.4, 106.7 to 115.6
     - 30.2 to 40.1, 109.3 to 115.8
   * - hold_phase_margin_deg (unity gain)
     - 88.3 (6.19 MHz), 90.1 (4.90 MHz)
     - 88.5 (5.31 MHz), 90.1 (4.69 MHz)
     - 87.9 (7.30 MHz), 90.1 (5.48 MHz)
   * - sample_phase_margin_deg (unity gain)
     - 89.8 (0.236 MHz), 89.8 (0.237 MHz)
     - 89.8 (0.195 MHz), 89.8 (0.200 MHz)
     - 89.7 (0.275 MHz), 89.8 (0.279 MHz)
   * - settle_us, 2.7 and 3.6 V
     - 181 to 222, 169 to 197
     - 186 to 233, 173 to 208
     - 177 to 212, 166 to 188
   * - drift_pct
     - 19.0, 15.5
     - 19.1, 15.7
     - 18.9, 15.3
   * - regulation_pct_per_v
     - 1.42, 0.93
     - 1.44, 0.99
     - 1.37, 0.84
   * - range_margin_pct
     - 20.5, 19.8
     - 11.4, 11.2 (10 seeds 8.8 to 16.0, 8.8 to 15.8)
     - 10.8, 9.0 (10 seeds 6.8 to 13.0, 4.9 to 11.3)
   * - lsb_pct
     - 1.42, 1.43
     - 1.28, 1.28 (10 seeds 1.28 to 1.38, 1.27 to 1.38)
     - 1.60, 1.62 (10 seeds 1.59 to 1.72, 1.62 to 1.75)
   * - untrimmed_error_pct
     - 0.59, 0.20
     - 10.4, 10.5
     - 11.5, 13.7
   * - trimmed_error_pct
     - 0.59, 0.20
     - 0.10, 0.29
     - 0.36, 0.70
   * - copy_error_pct (transient and noise estimate)
     - 0.260 (0.072, 0.188), 0.256 (0.069, 0.187)
     -
     -
   * - supply_ua, glitch_fc
     - 7.01 and 11.1, 7.04 and 11.2
     -
     -

The ff master at 27 C rose from 1.115 to 1.137 uA, because XMN1 now sits in
moderate inversion, and that takes 1.7 points off the ff trim range. The
planted fault regulator_cap_on_input, applied to a copy, still fails
hold_loop_margin (22.7, 21.2 and 24.1 deg at tt, ss and ff). The model bench
at tt gives agreement_pp 0.017 (0.046 against 0.063, before 0.049 against
0.066), and model_trim at ff a yield of 100 %, as before. The phase generator
and sequencer benches, which no change bears on, were not rerun.

Supply ripple on the master
---------------------------

With a 100 mV sine on VDDA the master moved 3.29 % peak to peak at 1 MHz
(tt), 4.70 % at ss and 2.49 % at ff, and 0.46 to 0.82 % at 100 kHz, in
``tb/ripple.sp`` (master path and extracted bank, phase lines from sources
that swing to VDDA). Each memory cell holds the master at the phase of the
ripple where its sample ends, so its copy is off by up to half of that swing.

``tb/ripple_ac.sp`` gives the transfer from VDDA to each bias line and to the
master with BUS held at 1.0 V. The pMOS lines are given as their ripple against
VDDA, the nMOS lines against VSS.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Node, tt
     - 100 kHz
     - 1 MHz
   * - VBP (reference, DAC, bank regulators)
     - 1.2 mV/V
     - 1.3 mV/V
   * - VBPC
     - 42 mV/V
     - 112 mV/V
   * - FOLD (mirror pMOS gate)
     - 3.2 mV/V
     - 25 mV/V
   * - VBN
     - 0.4 mV/V
     - 0.6 mV/V
   * - VBNC
     - 6.5 mV/V
     - 51 mV/V
   * - IDAC (mirror nMOS gate)
     - 1.1 mV/V
     - 8.7 mV/V
   * - master
     - 2.5 %/V
     - 20.0 %/V

An ideal 100 pF placed on one node at a time (analysis only, tt, 1 MHz) took
the master to 3.2 %/V on FOLD, 19.0 %/V on VBPC, 20.0 %/V on VBN or VBNC and
22.4 %/V on VBP. FOLD is the entry. It follows VDDA only through the gates of
the two fold pMOS (0.6 pF), against its junctions and overlaps to VSS and the
ripple that the DAC's n-well junctions put on IDAC. VBP is held to VDDA by the
gates of the 70 um long reference, DAC and regulator devices, so the bank's
VBP is not an entry and gets no capacitor.

With every line held, 3.0 %/V was left at tt and 4.4 %/V at ss (where the
master is 0.72 uA). That is current from VDDA through the n-well junctions on
BUS itself. Taking out the drain junction of the output cascode XMPC2 (analysis
only) lowered ss to 2.3 %/V, and taking out the test switch XTP a further
0.74 %/V.

The fix is 20 pF of cap_cmim from FOLD to VDDA in ``master_mirror``, which puts
the gate's pole near 50 kHz, and two fingers for XMPC2 and XTP, so that each
drain is shared and its junction halved. VBPC got 2 pF to VDDA in
``reference``, which is worth 0.24 %/V at ss. The master's transfer at 1 MHz
is now 2.4 %/V at tt, 3.3 %/V at ss and 1.8 %/V at ff.

At both ripple frequencies the ripple repeats in every 10 us slot, so every
cell of a run samples at one phase. The ripple rows therefore run four phases
(0, 45, 90 and 135 degrees at the slot boundary). The master's swing is taken
over slots 8 to 11, in which every sampling cell starts charged, because the
first samples of the B cells into a discharged C_H moved the master by 0.27 %
at ss without any ripple.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure, worst of four phases
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - master peak to peak, 1 MHz
     - 3.29 %
     - 0.50 %
     - 4.70 %
     - 0.68 %
     - 2.49 %
     - 0.38 %
   * - master peak to peak, 100 kHz
     - 0.60 %
     - 0.28 %
     - 0.82 %
     - 0.33 %
     - 0.49 %
     - 0.26 %
   * - worst output, 1 MHz
     - 0.63 %
     - 0.33 %
     - 0.66 %
     - 0.31 %
     - 0.55 %
     - 0.28 %
   * - worst output, 100 kHz
     - 0.44 %
     - 0.23 %
     - 0.48 %
     - 0.18 %
     - 0.36 %
     - 0.20 %

The capacitors add 3 to 5 us to start-up (225 us at tt and 2.7 V against
222 us, 237 us at ss against 233 us) and leave the line, temperature, DAC,
trim and loop benches as they were.

The macro bench, run once at tt and once at ss after the fix, gives
copy_error_pct 0.217 % at tt (0.072 % transient and 0.146 % noise estimate)
against 0.260 % (0.072 % and 0.188 %), and 0.195 % at ss against 0.242 %. The
fold capacitor also filters the noise of the reference, DAC and mirror input
above about 50 kHz, which lowers the noise estimate. The supply current
(7.01 uA at tt) and the glitch charge (11.1 fC at tt, 11.8 fC at ss) are as
they were.

CLK period read from the waveform
---------------------------------

The first run of the clock-rate deck (``tb/runs_clock_rate.sp``) at 200 kHz
gave copy errors of 480 to 660 % in the last round. The deck takes the CLK
period from the waveform, because a ``.control`` block cannot read a
``.param``, and two neighbouring edges found on a 0.1 us time grid gave
5.0025 us for 5 us. Twelve slots later the master's sample point, 20 ns before
a slot boundary, had moved 30 ns into the BUS gap, where the master reads
0.14 uA. The deck now takes the period over ten edges and rounds it to 10 ns,
and the same run gives 3.8 % in the first round and 0.045 % in the second.

Dummy switch
------------

The gate switch of every memory cell (W 0.6 um, L 0.45 um) has a dummy of
half its width whose drain and source are both on G and whose gate is PG_N.
At the end of a sample PG falls first and PG_N rises 2 ns after it, so the
dummy turns on only once the switch is open and takes charge from the hold
node. Its two overlaps on G equal the switch's one, so the clock feedthrough
cancels to first order, and its channel charge is half that of the switch.
The compensation would be complete only if the switch left exactly half of its
channel charge on G.

``tb/dummy.sp`` holds one memory cell with the master port, keeper and phase
lines of ``tb/bank.sp``. The cell samples for one slot from a discharged C_H,
then PG falls, PG_N rises, PB and PB_N open and PO and PO_N close into the
load with the order and delays given in the deck, all with 1 ns edges. The
held error is the output current averaged from 2 us to 40 us after the
handover against the BUS current 20 ns before PG falls, and it is negative
when the held current is below the sampled one. The deck runs twice, once
with PG_N driven and once with the dummy's gate at VSS, and
``dummy_compensation`` is the error removed by the dummy as a share of the
error without it. The output handover, the BUS steering and the droop over the
hold act alike in both runs and are left in both errors. The step of the gate
voltage, read after PG_N has risen and before PB opens, is printed as well.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error, dummy driven
     - Error, dummy at VSS
     - Gate step, dummy driven
     - Gate step, dummy at VSS
     - Compensation
   * - tt
     - -0.117 %
     - -0.329 %
     - -0.22 mV
     - -0.67 mV
     - 64.4 %
   * - ss
     - -0.049 %
     - -0.182 %
     - -0.07 mV
     - -0.32 mV
     - 72.9 %
   * - ff
     - -0.168 %
     - -0.435 %
     - -0.37 mV
     - -0.99 mV
     - 61.5 %

The figures come from ``signoff sim signoff/isecop.toml dummy --corner tt``
(and ``ss``, ``ff``) at 375fc1a, on the schematic cell without mismatch. The
dummy lowers the error at every corner. The gate still steps down with the
dummy driven, so the switch leaves more than half of its channel charge on G,
the side that holds 3 pF, when PG falls in 1 ns. The cell's sizes are
unchanged.

A run takes 6 to 8 s of CPU on one thread, of which each transient takes 2.0
to 2.7 s of analysis (about 5500 accepted time points, 86 to 88% of it device
load). The deck uses reltol 1e-5 and a step limit of 10 ns. With reltol 1e-4
and a limit of 0.1 us, the error with the dummy at ss read -0.044 % instead of
-0.049 % and the share 74.9 % instead of 72.9 %. Against reltol 1e-6 and a
limit of 1 ns the shares move by at most 0.2 points (64.2 %, 72.7 % and
61.4 %).

Model against the macro bench
-----------------------------

The model bench runs ``tb/macro.sp`` itself at the corner that signoff gives
it, with the same header, cells and extracted bank, and compares the model
with that run. From the macro it reads the copy error without the sampled-noise
estimate (``copy_error_transient_pct`` and the line of each cell) and the BUS
gap and output overlap that the macro's own phase generator made. The macro
bench prints ``bus_gap_ns`` as the mean over the 15 slot boundaries after
30 us, from the outgoing BUS steering open to the incoming one closed (PB_* and
TEST_H at half VDDA), with ``bus_gap_min_ns`` and ``bus_gap_max_ns``, and
``output_overlap_ns`` as the mean over the 15 output handovers of the time that
both output steerings of a pair are closed. The cell bench on pair 0 is driven
with that gap and overlap, and the model takes the gap as
``+memory_cell_bus_gap_ns``. The model has no overlap of its own, so the
overlap reaches it only through the glitch charge that the cell bench
measures. ``agreement_pp`` is the difference between the worst counted interval
of the model and that of the macro.

.. list-table::
   :header-rows: 1

   * - Corner
     - BUS gap (min to max)
     - Output overlap
     - Macro
     - Model
     - agreement_pp
   * - tt
     - 26.01 ns (25.99 to 26.03)
     - 4.09 ns
     - 0.0669 %
     - 0.0540 %
     - 0.013
   * - ss
     - 30.99 ns (30.96 to 31.00)
     - 4.14 ns
     - 0.0147 %
     - 0.0125 %
     - 0.002
   * - ff
     - 22.10 ns (22.07 to 22.11)
     - 4.35 ns
     - 0.0894 %
     - 0.0541 %
     - 0.035

The figures come from ``signoff sim signoff/isecop.toml model --corner tt``
(and ``ss``, ``ff``) at 251ba93. A run takes 454 to 541 s of CPU, of which the
macro takes 416 to 496 s of analysis and the cell bench 27 to 35 s. The macro's
output overlap is about 4 ns against the 1.6 ns that the copy run used before,
and the cell bench's glitch charge at tt rose from 10.8 to 13.0 fC with it.
The worst interval agrees better than the cells do. At tt and ff the macro's
A1 to A3 hold 0.066 % and 0.089 %, while A0 holds 0.022 % and 0.038 % and the
model gives every A cell the same error, so single cells differ by up to
0.037 pp at tt and 0.041 pp at ff.

Sample pulse in the model
-------------------------

SAMPLE and DRIVE leave the sequencer in separate delta cycles in Icarus, so
the VALID gating in ``model/isecop.sv`` can drop and raise a cell's sample bit
within one time step. At the end of B0's first sample, where DRIVE0 falls
too, the cell model counted the second fall as a later sample, and B0 held the
injection of a charged cell instead of its first one. A fall now counts only
when the bit has been high for a nonzero time.
