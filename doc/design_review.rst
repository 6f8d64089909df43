Design review
=============

The architecture was reviewed before design work by reading it against the
specification and working concrete cases through it. Each finding below was
shown with a failing case, and the architecture was changed to fix it. The last
column names the run or test that covers the case, or says that it has not run
yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A break-before-make output handover leaves an output without a sink for
       up to 200 ns at ss. The loss is 0.3 to 0.43% of a 40 us interval and
       the glitch is 2 to 4 times the 50 fC stretch goal.
     - breaks copy accuracy at ss
     - Only BUS is break-before-make. The two output steerings of a pair cross
       make-before-break with 0 to 30 ns of overlap, after the incoming cell's
       BUS steering has opened. Hold intervals run from slot boundary to slot
       boundary, so the handover loss is counted.
     - macro bench (copy_error_pct, glitch_fc) at tt, ss and ff;
       phase_generator bench (output_overlap)
   * - 2
     - Cell order on BUS depended on two level shifters whose delays were
       bounded but whose skew was not. A fast rise against a slow fall puts an
       idle cell on BUS while the previous cell still samples.
     - breaks copy accuracy
     - An all-clear at VDDA levels, after the shifters, lets a gate switch,
       BUS steering or TEST steering close only while all of them are open.
     - phase_generator bench (bus_gap, phase_order, bus_park); the
       whole-macro run with A1's shifter slowed by 201 ns
       (``make runs-shifter``)
   * - 3
     - TEST_EN wired straight to the TEST steering ties BUS to the 1.0 V test
       pin in the middle of a sampling slot, corrupts the sampling cell and
       makes the tester read about 0.44 uA.
     - breaks trimmed master and copy accuracy after test
     - The sequencer synchronises TEST_EN. TEST is a registered output with
       its own level shifter and goes through the all-clear, so test mode
       starts and ends at slot boundaries and refresh resumes in order.
     - sequencer testbench in Icarus (TEST_EN mid-slot, CLK stopped);
       sequencer bench on the kit transistors (sequencer_schedule); trim
       tests for a missing reading; the whole-macro runs with TEST_EN toggled
       mid-slot, with CLK running and stopped (``make runs-test``)
   * - 4
     - In the zero-current state of the reference the cascode bias branch is
       off too, so a start-up leg that lifts only one bias line cannot start
       the core before leakage does, about 30 ms later.
     - breaks start-up
     - The start-up leg injects into VBN and VBNC together, and VBN pulls
       VBPC down through its own branch. A sense device on VBN releases the
       leg once the core conducts.
     - startup bench at every corner and at 2.7 and 3.6 V; the 1 us and
       10 ms ramps at ss and ff in the recorded runs (``make runs-ramp``)
   * - 5
     - A base leg of 58 units did not reach the high side of the untrimmed
       spread, and units with 1% sigma gave a 2.02% step at three sigma.
     - breaks trim range and LSB
     - Base leg of 56 units, nominal code 14, units sized near 0.5% sigma.
       The procedure clamps the code to 0..31 and judges the part on its
       second reading alone.
     - dac bench (trim_lsb, trim_range) and trim bench (trimmed_master),
       10 seeds at tt, ss and ff; trim tests with readings beyond both ends;
       the model yield has not run yet
   * - 6
     - The bench list did not fit the 30-minute CI target once the extracted
       configuration and the planted faults were added.
     - misses the CI time target
     - The macro run is limited to what the rows need, the drawn-bank
       configuration runs without samples, and planted faults go on short
       rows.
     - ``.ci/run`` prints its elapsed time
   * - 7
     - A 300 MOhm output resistance gave 0.33 to 0.37% of conductance error
       and a 1 pF hold capacitor is only 0.9 pF at the cap's bcs corner.
     - breaks copy accuracy at its floor
     - The regulated cascode must give at least 1 GOhm at ff, 85 C and
       2.0 V. C_H is sized at its bcs value.
     - macro bench at ff with vload 2.0 V (copy_accuracy); the model's
       conductance bench has not run yet
   * - 8
     - Sampled thermal noise was missing from the copy budget. About 1 nA rms
       is frozen on C_H for a whole hold interval, and a transient cannot
       show it.
     - degrades margin
     - C_H is about 3 pF. The three-sigma noise from ``.noise`` of a sampling
       cell is added to the transient error in copy_error_pct and printed on
       its own as an estimate.
     - macro bench and its post step ``isecop.noise``
       (copy_error_noise_estimate_pct, and noise_rppd_thermal_pct for the
       reference resistor's share)
   * - 9
     - A stopped CLK, or VDDL lost with VDDA up, freezes every phase and the
       outputs droop with nothing reporting it.
     - degrades margin, no binding row
     - No circuit change. The datasheet states the droop rate and the longest
       CLK gap that still meets 1.5%.
     - the whole-macro run with CLK stopped for 1 ms at ff and 85 C
       (``make runs-clock``)
   * - 10
     - At VDDA 3.6 V full-swing phases put 3.6 V across hv devices rated for
       3.3 V, which ngspice does not flag.
     - reliability, not simulated
     - The supply range stands. Devices that see the full supply use the
       rated lengths (nMOS 0.6 um, pMOS 0.5 um) and the datasheet states the
       excess.
     - largest device voltages from the macro run at ff have not been
       extracted yet
   * - 11
     - A macro run of one round and one slot ends before cells B1, B2 and B3
       finish a hold interval, and the A cells are only seen taking over from
       a twin that was never sampled, so a B cell with excess droop passes.
     - hides a copy error
     - The macro bench runs two rounds after reset and counts, for each of
       the eight cells, one complete four-slot interval that starts after
       both cells of its pair have been sampled.
     - macro bench, one line per cell in its log
   * - 12
     - copy_error_pct came from the transient alone, so a bank at 1.40% passed
       although the sampled noise frozen on C_H takes its intervals to 1.65%.
     - hides a copy error
     - copy_error_pct is the transient error plus the three-sigma noise
       estimate for the same corner, and both parts are printed.
     - macro bench (copy_error_transient_pct, copy_error_noise_estimate_pct)

Review of the first cut
-----------------------

The first landed macro was read against the specification and the plan,
with its netlists, benches, sign-off configuration and the run folders of one
CI run. The circuit held its headroom wherever it was worked through, and the
faults were in verification and in the cost of the whole-macro run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - One tt macro run cost 868 s of CPU against 2 minutes planned, so the
       27 macro runs of the models configuration alone took about 390 CPU
       minutes, about 4 hours of CI on a 2-core machine.
     - breaks the CI limit on a small machine
     - The macro bench co-simulates the synthesised sequencer in Icarus and
       solves with KLU, and the sequencer's transistor netlist has a bench of
       its own at every corner. One tt run now logs about 365 s with eight
       runs side by side, still over the 150 s aimed at (design notes, cost of
       the macro run), and CI took 43 minutes on 8 cores (fresh-clone
       ``.ci/run`` at commit eb00a2a).
     - the CPU time in the log of each macro run; ``.ci/run``'s elapsed time;
       sequencer bench (sequencer_schedule)
   * - 14
     - 11 of 24 copy_accuracy runs gave no figure. Seven failed the operating
       point, four stopped at ss with "timestep too small" at the reference's
       ``n1s``. In reset nothing held BUS, so the master's output devices left
       saturation and BUS sat behind picosiemens.
     - leaves copy_accuracy open
     - A keeper in ``master_mirror`` parks the master on a memory-sized diode
       while the phase generator's all-clear shows that nothing holds BUS.
     - copy_accuracy, every run
   * - 15
     - The loop bench opened only the regulated-cascode loop, in hold and
       while sampling, so both loop rows printed the same margin. The
       diode-connected loop through the gate switch and C_H was never opened.
     - the row's evidence is missing
     - The gate switch is a subcircuit of its own, and the sampling loop is
       opened between it and the hold node. The regulator loop is printed in
       both states.
     - loop bench (sample_loop_margin, hold_loop_margin) at tt, ss and ff
   * - 16
     - At ss the B cells' first hold intervals erred by 0.33 to 0.35%,
       because their first sample started from a BUS at the rail and did not
       settle within the slot.
     - degrades margin
     - The keeper of finding 14 holds BUS at a memory device's gate voltage
       between samples. Most of what remained (0.11 to 0.13%) was integration
       error in the slow tail of a first sample from a discharged C_H; the
       macro bench now limits its step to 0.1 us, and the B cells' first
       intervals at ss give 0.04% (design notes, tolerances of the macro
       bench).
     - copy_accuracy at ss, per-cell lines of the macro bench
   * - 17
     - The noise estimate did not show that the reference's rppd makes
       thermal noise in ``.noise``, and a comment gave 946 squares for a
       246-square resistor.
     - weakens the noise estimate's evidence
     - The noise step prints the rppd's thermal part and the estimate without
       it, and the comment is corrected.
     - macro bench post step (noise_rppd_thermal_pct), tests/test_noise.py

Review of the drawn bank and the model
--------------------------------------

The macro with its drawn bank and its model was read again against the
specification, with runs of real use at tt (code 14, schematic blocks,
extracted bank, no mismatch) changed only as each case needs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The drawn bank's row was judged on the whole macro bench, whose
       reference, trim DAC, master mirror and phase generator have no layout,
       so a row of kind analog could never pass, and its pending reason blamed
       the tool for doing what its help says.
     - blocks the release
     - ``tb/bank.sp`` holds the extracted bank alone. BUS is fed from a source
       through the mirror's output resistance and capacitance, the phase lines
       from sources through 1 kOhm at both ends of the phase generator's rows
       (BUS gap 10 and 100 ns, output overlap 0 and 30 ns), and the worse
       timing is printed.
     - drawn_copy_accuracy at tt, ss and ff, loads at 1.0 and 2.0 V
       (``signoff/copier_bank.toml``)
   * - 19
     - ``make sim`` in a fresh clone stopped after 45 s because the bank's GDS,
       which the models configuration names, was not among its
       prerequisites. CI ran only ``make test``, which builds it.
     - the first command a user types fails
     - ``make sim`` builds the Python environment, the sequencer and the GDS,
       and says what it runs and how long it takes before it starts.
     - ``tests/test_readme_commands.py``, which clones the project and
       checks in make's own trace that each README command builds every
       file that signoff reads for it
   * - 20
     - The output tracks ran side by side at 0.8 um pitch, and OUT3 beside
       VBP, with 38 fF between neighbours. A 1 V/us load step on OUT1 took
       about 38 nA from each neighbour while it lasted.
     - degrades copy accuracy under load steps and ripple
     - A VSS track runs between BUS, each output and VBP, and between R and
       BUS. The extraction gives at most 0.44 fF between any two of them,
       where risers cross tracks.
     - the coupling table that ``make layout`` prints
       (``python3 -m isecop.coupling``), given in the README
   * - 21
     - 100 mV of 1 MHz on VDDA moved the master 2.76 % peak to peak (27.6 %/V
       against 1.44 %/V at DC) and the copy error to 1.12 %, because each
       cell freezes the master at its own phase of the ripple.
     - degrades copy accuracy beside a switching regulator
     - The ripple entered at FOLD, the gate of the mirror's pMOS pair, which
       follows VDDA only through those gates (20 %/V at 1 MHz), and through
       the n-well junctions on BUS. FOLD and VBPC are decoupled to VDDA with
       cap_cmim (20 pF and 2 pF), and the mirror's output cascode and TEST
       pMOS share their BUS drain between two fingers.
     - ripple_master and ripple_output at tt, ss and ff, 1 MHz and 100 kHz,
       four phases each; ``tb/ripple_ac.sp`` for the transfer
   * - 22
     - At ff, 85 C, 3.6 V and code 14 the reference core device had 38 mV
       over vdsat, the memory device 63 mV and the mirror input 74 mV. No run
       had looked at margins with mismatch.
     - thin margin at a corner edge
     - The core pair moves to L 4 um with XMNC8 four times wider and VBNC
       raised, the mirror input is narrower with wider cascodes, and the
       regulator device narrows to 0.6 um so that the memory drain clears
       the memory device's vdsat at hot ff.
     - headroom at tt, ss and ff, four seeds, loads at 1.0 and 2.0 V, codes
       14 and the one nearest 1.03 uA
   * - 23
     - At 200 kHz a first sample into a discharged C_H was still moving at the
       end of its 5 us slot, so the first round of copies was 3.4 to 4.0 %
       low. With loads at 1.5 V while VDDA ramps from 0 V the outputs sank up
       to 49 uA. The datasheet stated neither.
     - a user is not told the limits
     - The datasheet gives the CLK range with the time after reset from which
       the copies hold at each end, the power-up order with the sink current
       that results, and the supply ripple that the outputs hold under.
     - recorded runs ``make runs-rate``, ``make runs-power`` and ``make
       runs-ripple`` (``doc/runs.rst``)
   * - 24
     - The phase generator and the co-simulated sequencer cost about 90 % of
       each macro run (319 s of CPU at tt against 29 to 33 s with the phase
       lines from sources). The block held 436 transistors, 332 of them VDDA
       logic, and about 25 nodes switched one after another after each CLK
       edge.
     - breaks the CI aim
     - A second phase generator (design notes): 391 transistors, an RC
       admission delay in place of the starved delay, VALID from the
       sequencer in place of the request chain. It took as many time points as
       the first, and the 150 s aim is not met (macro_cpu in the pending
       list).
     - the macro bench's rusage at tt; the attempts in the design notes
   * - 25
     - PG_N was made before PG, so the dummy turned on before its gate switch
       opened and the compensation was left to edge timing.
     - the named technique is not shown
     - PG waits for PG_N low, and PG_N for PB low, so the dummy is on only
       while its gate switch is open. The phase generator bench counts any
       instant with both on. A bench of one cell shows the compensation.
     - phase_order (dummy_order_violations) at three corners and the crossed
       corners; dummy_compensation at tt, ss and ff
   * - 26
     - The model was compared with a copy run at the tt phase timing at every
       corner, and fixed the BUS gap at 26 ns.
     - agreement shown against the wrong circuit at two corners
     - The model bench runs the macro bench itself at each corner and gives
       the model that run's BUS gap and overlap.
     - model_agreement at tt, ss and ff
   * - 27
     - With VDDL lost and restored the outputs lost 157 to 160 fC each, and
       the all-clear admitted every cell whose SAMPLE was high, so a power-up
       state with two bits set would put two cells on BUS.
     - output error at a mode change, possible BUS fight
     - A VDDL monitor holds the SAMPLE, TEST and VALID shifters low, every
       steering opens and the DRIVE latches hold. Admission needs VALID
       (exactly one of SAMPLE and TEST, DRIVE on the twin), which the
       sequencer decodes from its flops.
     - the recorded run vddl_loss; the logic bench from every power-up state;
       the VDDL-after-VDDA run is still open (vddl_late)
   * - 28
     - Every deck with a VDDL edge stopped with timestep too small at
       ``xref.n1s``.
     - a run that cannot be made
     - The node is the matrix's first equation, named when a device's own
       convergence flag loses the step. The causes found were the unreset
       shifters and B-source ramps, both removed, and the kit flip-flops of the
       sequencer at reltol 1e-4, which still stop the run with VDDL after VDDA.
     - the recorded runs vddl_loss and vddl_late (design notes, timestep too
       small at xref.n1s)

Review of the second phase generator
------------------------------------

The plan of the phase generator with a short edge sequence (design notes) was
read by one reviewer who had only the specification and that plan. The
reviewer worked the cases through with small kit decks of their own sizing
(a shifter, the admission RC, a DRIVE latch) at the corners and with six
mismatch seeds. The gap, the shifter delays at nominal VDDL, the gate, dummy
and keeper order, two-hot and empty states, and TEST entry and exit held.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The admission RC gives clear 17 to 28 ns after ready over the
       corners, and nothing ties the outgoing output steering's slow opening
       to it. An output overlap near 20 ns would leave the incoming cell on
       its own output when its BUS steering closes. A weak opening device
       (0.3/8 um) took 4.9 to 11.5 ns over temperature.
     - thin margin
     - The opening devices are sized for an overlap under 10 ns at every
       corner, well inside the smallest gap, and the phase generator bench
       counts every instant at which a cell's output steering and its BUS
       steering are closed together.
     - output_bus_violations in phase_order, three corners and the crossed
       corners
   * - 30
     - Power-up with RST_N high and the flops at SAMPLE[A0] alone with
       DRIVE[0] selecting A0: VALID is high, so the arm latch sets, pair 0
       moves onto A0 and clear then puts A0 on BUS while it drives OUT0,
       until the first CLK edge or for good with CLK stopped.
     - degrades a figure after power-up or VDDL return
     - VALID also requires DRIVE to select the twin of the sampling cell.
     - the logic bench from every power-up state of the slot register
   * - 31
     - VDDL ramping at ss: the monitor trips at 0.68 V but a shifter flips
       only near 0.92 V. With mismatch the SAMPLE shifter flipped up to
       0.87 us after the VALID shifter, so clear rose with no SAMPLE line high,
       PARK fell and BUS had no sink.
     - degrades a figure on a VDDL ramp
     - The VALID shifter's input devices are half the width of the others,
       so it needs more VDDL to flip than any SAMPLE, TEST or DRIVE shifter.
     - the skew bench's VDDL ramp with 4 mismatch samples at each corner;
       the recorded VDDL runs
   * - 32
     - With its enable low the DRIVE shifter is a dynamic latch, since only
       its cross-coupled pMOS regenerate. With VDDL lost at ff, 85 C the low
       node leaked to 2.9 V in 1 ms with short pMOS, both drivers of a pair
       then took the same state, and a half-level node drew 42 uA through its
       reader. A flip cut short by the enable does not finish.
     - blocks the release with short pMOS
     - Weak cross-coupled nMOS make the DRIVE shifter a static latch.
     - the recorded VDDL loss run at tt; a 100 ms hold of the DRIVE latch at
       ff, 85 C in the skew bench
   * - 33
     - VDDA rising with or before VDDL left DRIVE latches on A cells, passed
       over: outputs valid four CLK periods after the stated seventh edge.
     - misleads a user
     - The datasheet states both power-up orders.
     - recorded run vddl_late (A0 passed over)
