# ISECOP

ISECOP is a trimmed bias-current hard macro for IHP SG13G2. It holds one
constant-gm reference, trimmed once at production test, and copies it into four
1 uA sinking outputs. Eight second-generation current memory cells, paired so
that each output always has one charged cell driving it, copy the master in
turn. An output is therefore a copy of the master itself, and its error is set
by charge injection, output conductance, droop, handover and sampled noise
rather than by the matching of mirror devices.

```
                VBP VBPC VBN VBNC                 TRIM[4:0] (VDDA levels)
  reference ───────────────────────► trim_dac ◄───────────
  beta multiplier, rppd, start-up        │ IDAC
                                         ▼
                                   master_mirror ──► TEST pin (test mode)
                                         │ BUS (1.00 uA)
                                         ▼
  CLK RST_N TEST_EN                copier_bank  4 pairs of memory cells ──► OUT[3:0] (sinking)
  ──► sequencer ── SAMPLE[7:0] ──►       ▲
      (1.2 V cells) DRIVE[3:0]    phase_generator ── interlocked phases at VDDA levels
                    TEST VALID    14 level shifters, VDDL monitor
```

The blocks are hand-written SPICE subcircuits in `spice/`, one a file, on the
kit's sg13_hv devices, rppd and cap_cmim, and `spice/isecop.spice` connects
them. The sequencer is SystemVerilog in `rtl/`, synthesised to
`sg13g2_stdcell` at 1.2 V. The whole-macro bench co-simulates its synthesised
netlist in Icarus, and its own bench simulates it as the kit's cell
transistors at every corner. The copier bank is drawn (`layout/`) and every
whole-macro run simulates it as its Magic extraction.

| Block | File | Contents |
|---|---|---|
| reference | `spice/reference.spice` | nMOS pair 1:8 over rppd, cascoded pMOS mirror, low-voltage cascode bias, start-up leg that injects into VBN and VBNC until the core conducts, 2 pF cap_cmim from VBPC to VDDA |
| trim_dac | `spice/trim_dac.spice` | cascoded pMOS legs of 56 + 1, 2, 4, 8, 16 units from VBP, each binary leg steered to IDAC or ground by its TRIM pin |
| master_mirror | `spice/master_mirror.spice` | cascoded nMOS input, fold to a cascoded pMOS output onto BUS, 20 pF cap_cmim from the fold gate to VDDA against supply ripple, transmission-gate steering of BUS to TEST |
| copier_bank | `spice/copier_bank.spice`, `spice/memory_cell.spice` | eight second-generation memory cells, 3 pF cap_cmim hold capacitor, regulated cascode, gate switch with half-size dummy, transmission-gate steering to BUS and to the output |
| phase_generator | `spice/phase_generator.spice` | 14 level shifters from VDDL to VDDA (level_shifter for SAMPLE, TEST and VALID, held low while VDDL is away; drive_shifter for DRIVE, a static latch that moves only inside a BUS gap), one cell_steering subcircuit a cell with the gate switch before its dummy, all-clear interlock with an RC admission delay that waits while the sampling cell still holds its own output, output_pair drivers that make before they break, PARK for the bus keeper, VDDL monitor, and a pair_arm latch for each output pair, so that after reset or a loss of VDDL an output moves only to a cell that has just sampled |
| sequencer | `rtl/sequencer.sv` | slot pointer, registered SAMPLE[7:0], DRIVE[3:0] and TEST, VALID decoded from them (exactly one of SAMPLE and TEST, and DRIVE selecting the sampling cell's twin), two-flop synchronisers on TEST_EN and on the release of RST_N |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 2.7 to 3.6 V | analog supply |
| VDDL | supply | 1.2 V | sequencer supply |
| VSS | ground | | common ground |
| CLK | input | VDDL | 100 kHz refresh clock, one slot a period |
| RST_N | input | VDDL | active-low reset of the sequencer, asserted at once and released on the second CLK edge |
| TEST_EN | input | VDDL | test request, taken at a slot boundary after two flops |
| TRIM[4:0] | input | VDDA | static trim code, 0 gives the least current, 14 is nominal |
| TEST | output | analog | master current in test mode, held at 1.0 V by the tester |
| OUT[3:0] | output | analog | 1 uA sinking outputs, compliance 1.0 to 2.0 V |

## Results

The macro figures come from `tb/macro.sp`, the whole macro from reset through
two refresh rounds with every analog block as transistors, the copier bank
extracted from its layout, and the synthesised sequencer co-simulated in
Icarus through ngspice's `d_cosim`, its outputs reaching the phase generator
with 1 ns edges. The loads are at 1.5 V behind 10 kOhm and 1 pF. The other
blocks are simulated from their schematics with the kit's junction areas and
the estimated wire loads of `spice/isecop.spice`. copy_error_pct adds a
three-sigma estimate of the sampled thermal noise, from `.noise` of a sampling
cell, to the transient error, because ngspice devices are silent in a
transient. The noise step also prints the thermal noise of the reference's
rppd alone (noise_rppd_thermal_pct, 0.021 % at tt) and the estimate without
that resistor.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| function_typical, copy_error_pct | at most 1.5 % | 0.213 (0.067 transient + 0.146 noise estimate) | | |
| function_corners, copy_error_pct | at most 1.5 % | 0.213 | 0.171 | 0.223 |
| copy_accuracy, 4 seeds, vload 1.0 and 2.0 V, 24 runs | at most 1.5 % | 0.226 to 0.253 | 0.208 to 0.251 | 0.202 to 0.264 |
| drawn_copy_accuracy (`signoff/copier_bank.toml`, `tb/bank.sp`), vload 1.0 and 2.0 V | at most 1.5 % | 0.248 to 0.314 | 0.234 to 0.319 | 0.264 to 0.311 |
| supply_current | at most 15 uA | 7.33 | | |
| handover_glitch (stretch) | at most 50 fC | 14.5 | 14.1 | 16.3 |
| trimmed_master, 10 seeds | at most 3 % | 0.02 to 0.74 | 0.02 to 0.55 | 0.04 to 0.85 |
| untrimmed_spread (reported), 10 seeds | | 0.8 to 6.7 | 4.6 to 13.9 | 9.6 to 20.9 |
| trim_lsb, 10 seeds | at most 2 % | 1.41 to 1.56 | 1.26 to 1.39 | 1.60 to 1.77 |
| trim_range, 10 seeds | at least 0 % | 14.2 to 21.4 | 7.5 to 18.1 | 2.8 to 12.7 |
| temperature_drift | at most 35 % | 15.5 | 15.7 | 15.3 |
| line_regulation | at most 2 %/V | 0.93 | 0.99 | 0.84 |
| startup, VDDA 3.6 and 2.7 V | at most 300 us | 173 to 200 | 178 to 212 | 169 to 191 |
| hold_loop_margin | at least 45 deg | 90.1 (4.90 MHz) | 90.1 (4.69 MHz) | 90.1 (5.48 MHz) |
| sample_loop_margin | at least 45 deg | 89.8 (0.238 MHz) | 89.8 (0.200 MHz) | 89.8 (0.279 MHz) |
| sequencer_schedule (own) | none failed | 0 | 0 | 0 |
| bus_gap (own) | 10 to 100 ns | 26.1 to 26.3 | 31.2 to 31.3 | 22.2 to 22.3 |
| output_overlap (own) | 0 to 30 ns | 4.42 | 4.53 to 4.54 | 4.68 to 4.69 |
| bus_park (own) | none failed | 0 | 0 | 0 |
| phase_order (own), the dummy on with its gate switch closed among the faults | none failed | 0 | 0 | 0 |
| shifter_skew (own), 4 seeds | at most 3.3 ns | 1.89 to 2.01 | 2.21 to 2.65 | 1.94 to 1.97 |
| valid_flip_order (own), 4 seeds | at least 0 mV | 60.9 to 92.9 | 54.0 to 86.8 | 55.6 to 84.1 |
| dummy_compensation (own), share of the held error that the dummy removes | at least 0 % | 64.4 | 72.9 | 61.5 |
| headroom (own), 4 seeds, vload 1.0 and 2.0 V | at least 100 mV | 124.6 to 130.7 | 107.5 to 115.6 | 109.3 to 115.8 |
| ripple_master (own), 100 mV on VDDA at 1 MHz and 100 kHz, four phases | at most 1 % | 0.34 to 0.53 | 0.41 to 0.70 | 0.30 to 0.42 |
| ripple_output (own), the same runs | at most 1.5 % | 0.16 to 0.34 | 0.11 to 0.33 | 0.15 to 0.30 |
| model_agreement, model against the macro bench at its own BUS gap and overlap | at most 0.3 pp | 0.0074 | 0.0036 | 0.030 |
| model_trim_yield, 200 draws at 27 C and 3.3 V | at least 95 % | 100 | 100 | 100 |
| logic_bench | none failed | 0 | | |
| logic_reset | none unknown | 0 | | |
| flow_routing | no violation | 0 | | |
| flow_slack_slow, 1.08 V and 125 C, 5 % derate | at least 0 ns | 0.343 (hold) | | |
| flow_slack_fast, 1.32 V and -40 C, 5 % derate | at least 0 ns | 0.112 (hold) | | |

The headroom row is the least saturation margin (vds − vdsat, or vsd − vsdat
for a pMOS, from the PSP operating point) over every device of the reference,
the trim DAC, the master mirror and five memory cells that must stay
saturated. `tb/headroom.sp` holds the master path and eight schematic memory
cells in slot 0, with the phase lines from sources: A0 samples BUS, B0 to B3
drive their outputs through 10 kOhm into `vload`, and A1 to A3 hold. Each
driving cell's hold node is set through 100 MOhm to the voltage that it took
when it sampled. The bench runs at code 14 and at the code that brings the
master nearest 1.03 uA at the corner's own temperature and supply (16 at tt,
31 at ss, where no code reaches it, and 0 at ff), and prints the device with
the least margin. The master path and the regulator were resized for it
(design notes, saturation margins).

The loop rows give the phase margin with the unity-gain frequency in
parentheses. `tb/loop.sp` builds one schematic memory cell from its three parts
(memory_core, gate_switch, cascode_regulator) and opens it with Middlebrook's
double injection, the sampling loop at the memory gate between the gate switch
and C_H, and the regulator loop at the cascode gate. The sampling loop's
unity-gain frequency is within 4 % of gm/C of the memory device over the hold
node (0.244 MHz at tt, printed as sample_unity_estimate_hz), because the
capacitance at the cascode drain and BUS adds a little to C_H.

Every figure in the table comes from `make signoff`, which ran `signoff run`
whole on `signoff/copier_bank.toml`, `signoff/crossed.toml` and
`signoff/isecop.toml` at commit 1059de9, and each configuration ended in
SIGNOFF PASS. Where a row has samples or loads, the range covers all its runs.
The macro rows of `signoff/isecop.toml` simulate the bank extracted and the
other blocks schematic, and signoff labels them schematic because not every
block is drawn. The unity-gain frequencies of the loop rows come from
`signoff sim signoff/isecop.toml loop` at each corner. The model row compares
the model's copy error with the macro bench's, both without the sampled noise.

drawn_copy_accuracy is judged on `tb/bank.sp`, which holds the extracted copier
bank alone, because a row of kind analog needs every block of its bench drawn.
BUS is fed with 1.00 uA from a current source through the master mirror's
output resistance and capacitance, the least resistance and the most
capacitance of the three corners (58 GOhm and 4.96 fF, from `python3 -m
isecop.master_port`), and the mirror's bus keeper is copied at its
sizes and driven by PARK. The 48 phase lines come from sources through 1 kOhm
and 20 fF, with the phase generator's edge order and the macro's slot
schedule. Each run takes the schedule twice, at both ends of the phase
generator's rows: a BUS gap of 10 ns with no output overlap, and a BUS gap of
100 ns with 30 ns of overlap. The loads, the counted hold intervals and the
measurement are those of the macro bench. The noise step feeds a sampling cell
from the same source and adds the master's current noise at BUS, taken from
`.noise` of the master path at each corner and stated in `isecop/noise.py`.
The figures below, and the row's in the table above, come from `signoff run
signoff/copier_bank.toml` at commit 871663e, which ended in SIGNOFF PASS, with
the port values and the master's noise taken from the resized and decoupled
master path. One run took 37 to 39 s of analysis for both timings beside other
runs, and its noise step a few seconds more.

| Corner, vload | gap 10 ns, transient | gap 100 ns, transient | glitch, 10 and 100 ns | noise estimate | copy_error_pct |
|---|---|---|---|---|---|
| tt, 1.0 V | 0.100 | 0.087 | 5.0 and 35.3 fC | 0.148 | 0.248 |
| tt, 2.0 V | 0.092 | 0.166 | 18.7 and 48.6 fC | 0.148 | 0.314 |
| ss, 1.0 V | 0.059 | 0.075 | 3.3 and 33.5 fC | 0.159 | 0.234 |
| ss, 2.0 V | 0.086 | 0.160 | 19.0 and 48.6 fC | 0.159 | 0.319 |
| ff, 1.0 V | 0.127 | 0.096 | 6.4 and 36.8 fC | 0.137 | 0.264 |
| ff, 2.0 V | 0.100 | 0.175 | 19.9 and 49.8 fC | 0.137 | 0.311 |

copy_error_pct adds the noise estimate to the worse of the two transient
errors. Copy errors are in percent. The bench feeds 1.00 uA at every corner,
where code 14 gives 0.754 uA at ss and 1.305 uA at ff.

The ripple rows come from `tb/ripple.sp`, which holds the reference, the trim
DAC at code 14 and the master mirror as schematics with the bias wire loads of
`spice/isecop.spice`, and the extracted bank. Its phase lines come from sources
through 1 kOhm and 20 fF in the phase generator's order and swing to VDDA, as
the generator's drivers do, and its loads are those of the macro bench. VDDA
carries a 100 mV sine at 1 MHz or 100 kHz. At both frequencies every cell of a
run samples at one phase of the ripple, so each row runs the phases 0, 45, 90
and 135 degrees at the slot boundary, eight runs a corner. The schedule is 12
slots from 10 us. ripple_master is the master's peak to peak over slots 8 to 11
against its mean, leaving out 2 us after each slot boundary, and ripple_output
the worst of B0 to B3 averaged over its first hold interval (slots 5 to 11, one
interval on each output) against that mean. Steps are at most a fortieth of the
ripple period. One tt run at 1 MHz took 54 s of analysis beside other runs
(8129 time points, 81 % of it device load), and a 100 kHz run 31 to 39 s.
`tb/ripple_ac.sp` gives the transfer from VDDA to each bias line and to the
master. The start-up and ripple rows come from `signoff sim` at each corner
after the ripple filter was added, and `doc/design_notes.rst` gives the figures
before it.

The logic bench (`isecop/logic.py`) runs three Icarus testbenches. The reset
test (`tb/sequencer_reset_tb.sv`) runs on the RTL and on its gate-level netlist
from `make sequencer`. It counts the SAMPLE, DRIVE, TEST and VALID bits that are X or
Z while RST_N is asserted with CLK running and after each of the three rising
CLK edges that follow the release (two for the reset synchroniser and the first
slot), and reports the sum as logic.reset_unknowns. The self-checking bench
(`tb/logic_tb.sv`) runs the sequencer RTL inside the real-number model with
every copy error set to zero, so that each current it checks is either the
master or nothing. Through reset, two rounds, test mode entered and left
mid-slot, CLK stopped in a normal and in a test slot, and a reset mid-slot, it
checks in every slot that SAMPLE selects the next cell, that each output
carries the master from exactly the cell of its pair that sampled last and
never from a sampling cell, that the TEST pin carries the master only in test
mode, that VALID is high in every normal and test slot and low in reset, and
that no phase changes except on a rising CLK edge or with RST_N. It reports its
failed checks as logic.failures.

The power-up test (`tb/sequencer_powerup_tb.sv`) runs on the RTL and on the
netlist with RST_N high from time zero and no reset applied. It loads each of
the 65536 states of SAMPLE, the slot pointer, TEST and DRIVE into the
flip-flops and clocks each state for two rounds. The synchronisers are loaded as released and idle, since a low reset_n clears
the slot flip-flops at once. A state fails if VALID differs from exactly one of
SAMPLE and TEST, with DRIVE selecting the twin of a sampling cell, at power-up or at either sample point of any slot, if SAMPLE
has more than one bit set after the first CLK edge, or if the rotation (each
cell once per round from A0 to B3, with the DRIVE pattern of its slot) is not
reached by the eighth edge. Icarus cannot set the state of the kit's flip-flop
primitive, so the netlist's state is clocked in through forced data inputs
before the first checked edge. The failing states of both views are added to
logic.failures.

`make flow` takes the sequencer RTL through the stock OpenROAD flow
(`$FLOW_HOME`, platform ihp-sg13g2) on two cores, from scratch in `build/flow`,
with the design configuration, SDC and step scripts of `flow/`. The flow
repairs and reports timing at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) libraries with 5 % derates, and the flow bench (`isecop/flow.py`) reads
the violations left after detailed routing and each corner's worst setup or
hold slack from the flow's reports, in about 2 minutes. Hold sets both slacks,
because the 10 us clock leaves about 8 us of setup slack.

One tt macro run logged 508 s of analysis on one ngspice thread in the
`make signoff` at 1059de9 (KLU, gear, reltol 1e-4, steps of at most 0.1 us,
eight runs side by side with four other runs), 502 s at ss and 456 s at ff,
against 150 s aimed at; the same tt run took 356 s beside fewer runs. The model
bench adds one macro run at each corner. The phase generator holds 462 of the
run's 606 transistors (391 before the pair arms and the admission wait that a
loss of VDDL needs), and most time points fall in the 40 ns after each CLK
edge, where its gates switch in turn. The shortfall stands in
`signoff/pending` (macro_cpu), and `doc/design_notes.rst` gives the profile
and the attempts.

The crossed corners of `doc/crossed_corners.rst` (process against the other
ends of the temperature and supply ranges, against the opposite resistor and
capacitor corners, and the skewed sf and fs corners) ran every block's bench
once outside CI. `signoff/crossed.toml` reruns in CI the two benches that once
stopped there. The master path and the bank ran again at every crossing after
the headroom and ripple changes, with the headroom, bank and ripple benches,
and met every row. The recorded runs outside CI (supply ramps, test mode with
CLK running and stopped, CLK stopped for 1 ms, one slowed level shifter, CLK
at 200 and 50 kHz, a power-up under loads already at 1.5 V, 300 mV of ripple)
are in `doc/runs.rst`.

## Model

`model/` holds a real-number SystemVerilog model of the macro, one module a
block, which Icarus runs around the sequencer RTL. The master is the trim DAC's
unit current times its units (56 plus the legs that TRIM switches on) times
the mirror's ratio, with the reference's temperature and supply terms. A memory
cell holds the BUS current from the end of its sample, changed by its
charge-injection error (a separate one for the first sample into a discharged
C_H), and its output follows the load voltage by the cell's conductance ratio,
falls at its droop rate over the hold, dips while its twin samples, and takes
the glitch charge of each handover over 1 us.

Every parameter comes from transistor block benches that the model's command
benches run themselves at the corner that signoff gives them, and a missing one
stops the model. The master path's operating points at codes 0, 1, 2, 4, 8, 16
and 14, at -40 and 85 C and at 2.7 and 3.6 V give the unit current, each TRIM
leg in units, the mirror's ratio and the temperature and supply terms. One
transient of pair 0 of the extracted bank, driven through 1 kOhm with 0.5 ns
edges and with the BUS gap and output overlap of the macro run at the same
corner, gives the cell's injection, conductance ratio, droop, twin dip and
glitch.

| Bench | Runs | Prints |
|---|---|---|
| model (`isecop/model.py`) | `tb/macro.sp` at the corner, as signoff would run it; the block benches, the cell bench at the macro's BUS gap and output overlap; the model over the macro bench's schedule and 1.5 V loads with the macro's BUS gap | bus_gap_ns and output_overlap_ns of the macro run, model_copy_error_pct and macro_copy_error_pct (the macro's copy_error_transient_pct, without the sampled noise), and agreement_pp |
| model_trim (`isecop/model_trim.py`) | the master path's block benches; 12 seeded mismatch runs of the master path for the spread of the unit leg, the reference and the mirror; 200 seeded draws on the model, each put through `isecop.trim.trim` unchanged, reading the model's TEST current | yield_pct, and every miss with its seed, code and error |

The model bench holds one whole macro run, so at 251ba93 it took 454 to 541 s of
CPU a corner (416 to 496 s of it the macro's ngspice analysis, 27 to 35 s the
cell bench). `make model` builds the model and runs the model bench at tt.

## Set-up

On a fresh machine of the chip kind, two commands do all set-up and run the
macro:

```
make sim      # whole macro at tt; also make sim CORNER=ss T=-40 VDD=2.7
make test     # pytest, signoff run on every configuration, the datasheet generator, the pending list
```

Both build a Python environment in `build/venv` from `requirements.txt`
(numpy, scipy, matplotlib, pytest, gdstk), synthesise the sequencer with Yosys to
`sg13g2_stdcell`, write its transistor netlist and compile its netlist for
Icarus, and draw the copier bank. They need the tools of the
image: ngspice, Yosys, Icarus Verilog, OpenROAD with the OpenROAD flow scripts
under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, `signoff`, and the
Python named by `$PYTHON_EXE`, whose klayout module runs the kit's PCells for
the layout.

| Command | Does |
|---|---|
| `make tables L=1.0` | gm/ID, current density, fT, switch and delay tables in `build/tables/` |
| `make sim CORNER=ss T=-40 VDD=2.7` | the macro bench, the bank extracted and the sequencer co-simulated |
| `make trim SEED=7` | the production trim on the master path at 27 C and 3.3 V |
| `make test` | pytest, `signoff run` on every configuration, the datasheet generator on that run (into `build/datasheet.rst`), `signoff/pending` |
| `make runs-ramp` | VDDA ramps of 1 us and 10 ms at ss and ff on the startup bench, recorded in `doc/runs.rst` |
| `make runs-test`, `make runs-clock`, `make runs-shifter` | whole-macro runs on the extracted bank (TEST_EN toggled mid-slot with CLK running and stopped, CLK stopped for 1 ms at ff, one level shifter slowed by a patch on a copy), recorded in `doc/runs.rst` |
| `make runs-rate`, `make runs-power` | whole-macro runs with CLK at 200 kHz (tt, ss) and 50 kHz (ff), and with VDDA ramped under loads already at 1.5 V (tt, ss, ff), recorded in `doc/runs.rst` |
| `make runs-vddl` | a whole-macro run with VDDL lost for 1 ms mid-round and restored, the sequencer co-simulated with its outputs following VDDL, recorded in `doc/runs.rst` |
| `make runs-vddl-late` | VDDL powered 100 us after VDDA with RST_N high, the sequencer co-simulated from a chosen power-up state that VALID rejects, recorded in `doc/runs.rst` |
| `make runs` | every recorded run, each whole-macro run's figures and start commit entered in `doc/runs.json` |
| `make layout` | draws the copier bank and runs DRC, LVS and extraction on it (`signoff run signoff/copier_bank.toml --only drc,lvs,pex -v`) |
| `make doc/copier_bank_layout.png` | the picture of the drawn bank |
| `make flow` | the sequencer through the stock OpenROAD flow in `build/flow` |
| `make curves` | the datasheet's curves at tt in `doc/` (master against temperature, VDDA and trim code, start-up, a refresh round on the extracted bank), through `tb/curves.toml`, recorded in `doc/curves.json` |
| `make datasheet` | `doc/datasheet.rst` from the last `make signoff` (or `make test`), the recorded runs of `doc/runs.json` and the curves of `doc/curves.json`; it fails when a file or figure is missing |
| `make model` | compiles the model in Icarus and runs the model bench at tt |

## Layout

The copier bank is the one block that is drawn. `layout/copier_bank.py` takes
the kit's own PCells (sg13_hv_nmos, sg13_hv_pmos and cap_cmim at the sizes of
`spice/copier_bank.spice`) from the klayout module and wires them with gdstk
into `build/layout/copier_bank.gds`. Eight identical cells, 58 um apart, are
placed in the order A0 B0 A1 B1 A2 B2 A3 B3, so the two cells of a pair are
neighbours.

In each cell the devices form one row over a substrate tap, with the three
pMOS in one n-well. The gate switch is placed beside its half-size dummy in the
same orientation. The local nets G, D, X and R and the bank's tracks (BUS, OUT0
to OUT3, VBP, VDDA and VSS) run on Metal3 above the row. C_H sits above the
tracks, with its Metal5 bottom plate on VSS and its TopMetal1 top plate on the
hold node. The phase lines leave each cell at the bottom edge on Metal2, so
none passes over a hold capacitor. Every port is labelled in the top cell: the
phases on Metal2 at the bottom edge, the tracks on Metal3 at the left end.

The hold node must see as little of X as possible, because X moves by up to
1.1 V when a held cell starts to drive its output. Its Metal3 track is the
lowest, next to D only, its TopMetal1 strap is shielded from the tracks by
Metal4 on VSS, and the switch's X riser is moved 0.6 um away from its G riser.
The extraction gives 0.30 fF from X to G in each cell, about 0.1 mV on a held
gate (0.05 % of the copy).

BUS falls by up to 1 V when a cell starts to sample, and an output moves with
its load, so no two of BUS, the four outputs and VBP lie side by side. A Metal3
track on VSS runs between each of them and meets the substrate tap's riser in
every cell, and one more runs between R and BUS. Side by side at 0.8 um pitch
two of these tracks shared 38 fF along the bank, so a 1 V/us step on one
output took 38 nA (3.8 %) from its neighbour while it lasted, and VBP carried
VDDA ripple into OUT3. What remains is where the risers of one net cross the
tracks of another. `make layout` prints the table below from the extraction
(`python3 -m isecop.coupling`, capacitance only).

| Tracks | Coupling, fF |
|---|---|
| BUS to OUT0 | 0.437 |
| BUS to OUT1 | 0.430 |
| BUS to OUT2 | 0.428 |
| BUS to OUT3 | 0.428 |
| BUS to VBP | 0.306 |
| OUT0 to OUT1 | 0.291 |
| OUT0 to OUT2 | 0.291 |
| OUT0 to OUT3 | 0.268 |
| OUT0 to VBP | 0.304 |
| OUT1 to OUT2 | 0.291 |
| OUT1 to OUT3 | 0.268 |
| OUT1 to VBP | 0.304 |
| OUT2 to OUT3 | 0.268 |
| OUT2 to VBP | 0.304 |
| OUT3 to VBP | 0.304 |
| Check | Result, extracted |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS, Magic and netgen on the flattened bank | 96 devices and 56 ports match |
| area_um2 | 33130 |
| wiring_fF, capacitance only | 977.0 |

The figures come from `make layout`, which runs
`signoff run signoff/copier_bank.toml --only drc,lvs,pex -v` in about 21 s.
`signoff/copier_bank.toml` also holds drawn_copy_accuracy, the bench of the
extracted bank alone (`tb/bank.sp`), at three corners and loads of 1.0 and
2.0 V (see Results).

![copier bank](doc/copier_bank_layout.png)

## Sign-off

The project needs the `signoff` command of the machine. `make test` runs
`signoff run` whole on `signoff/isecop.toml`, `signoff/copier_bank.toml` and
`signoff/crossed.toml`,
which simulates the project's benches at the corners of the locked limits and
judges each row, and on the drawn bank also checks DRC and LVS. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason, and that list is
printed at the end of `make test`.

Four planted faults, each a patch in `tests/faults/` whose first lines say that
it is a deliberate test bug, show that the checks catch a designer's slip.
signoff applies each to a copy of the project and reruns the row or check
that it names, at every corner and sample. The DAC fault has two entries, one
for the transistor row and one for the model, whose DAC legs are measured on
the transistors.

| Fault | Slip | Caught by |
|---|---|---|
| dac_leg_on_wrong_bit | the trim DAC's 4-unit leg steered by TRIM3 | trim_lsb (a nine-unit step from code 7 to 8) |
| dac_leg_on_wrong_bit_model | the same patch, seen on the model | model_trim_yield (13 % at ss and 0.5 % at ff, 95 % at tt) |
| regulator_cap_on_input | the regulator's compensation capacitor on the memory drain | hold_loop_margin (21 to 24 deg) |
| drive_without_reset | DRIVE left out of the sequencer's reset | logic_reset |
| dummy_on_cascode_drain | the drawn dummy switch with one end on X instead of the hold node | LVS of `signoff/copier_bank.toml` |

The benches of the recorded runs are in
`tb/runs.toml`, which holds no row and lies outside `signoff/`, so CI does not
run it.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, the memory cell's parts, and the macro top |
| `tb/` | ngspice testbenches, one a bench, the sequencer's Icarus testbenches, and the configurations of the recorded runs (`runs.toml`) and the curves (`curves.toml`) |
| `rtl/` | sequencer and its Yosys script |
| `model/` | real-number SystemVerilog model, one module a block, and its Icarus testbenches |
| `flow/` | OpenROAD flow configuration, SDC and step scripts of the sequencer |
| `layout/` | gdstk script of the copier bank and its picture |
| `isecop/` | sizing tables, ngspice and tool runners, trim procedure, standard-cell netlist writer, sampled-noise step, the master port values of the bank bench, track couplings of the drawn bank, model, model_trim, logic and flow benches, curves and datasheet generator |
| `tests/` | pytest, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the specification's limits, `pending` |
| `doc/` | datasheet and its curves, design review, design notes, recorded runs, layout picture |
