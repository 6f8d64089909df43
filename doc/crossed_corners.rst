Crossed corners
===============

The three locked corners tie each process corner to one end of the
temperature and supply ranges: ss at -40 C and 2.7 V with rppd and cap_cmim
at wcs, ff at 85 C and 3.6 V with both at bcs. The crossings below pair the
process corners with the other ends of those ranges, with the opposite
resistor and capacitor corners, and add the skewed sf and fs corners at the
cold end. They are the corners of ``signoff/crossed.toml``. Each block's
shortest bench ran once at every crossing, on the schematic and without
mismatch.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 12

   * - Crossing
     - MOS
     - Temperature
     - VDDA
     - VDDL
     - rppd, cap_cmim
   * - ff_85c_2v7
     - ff
     - 85 C
     - 2.7 V
     - 1.08 V
     - bcs
   * - ss_85c_2v7
     - ss
     - 85 C
     - 2.7 V
     - 1.08 V
     - wcs
   * - ss_m40c_3v6
     - ss
     - -40 C
     - 3.6 V
     - 1.32 V
     - wcs
   * - ff_m40c_3v6
     - ff
     - -40 C
     - 3.6 V
     - 1.32 V
     - bcs
   * - ss_rc_bcs
     - ss
     - -40 C
     - 2.7 V
     - 1.08 V
     - bcs
   * - ff_rc_wcs
     - ff
     - 85 C
     - 3.6 V
     - 1.32 V
     - wcs
   * - sf_m40c_2v7
     - sf
     - -40 C
     - 2.7 V
     - 1.08 V
     - typ
   * - sf_m40c_3v6
     - sf
     - -40 C
     - 3.6 V
     - 1.08 V
     - typ
   * - fs_m40c_2v7
     - fs
     - -40 C
     - 2.7 V
     - 1.08 V
     - typ
   * - fs_m40c_3v6
     - fs
     - -40 C
     - 3.6 V
     - 1.08 V
     - typ

sf is slow nMOS and fast pMOS, fs the reverse, for both the hv and the lv
devices. The temp bench sweeps temperature and the line bench sweeps VDDA
themselves, so only the process, resistor and capacitor corners of a crossing
act on them. The dac and trim benches run at 27 C and 3.3 V, where their rows
are specified, so they see the crossing's process, resistor and capacitor
corners only. For the first four crossings those equal a locked corner.

Limits
------

Each figure is held to the limit of its bench's row in
``signoff/isecop.toml``.

.. list-table::
   :header-rows: 1
   :widths: 16 28 16 20

   * - Bench
     - Figure
     - Limit
     - Row
   * - startup
     - settle_us
     - at most 300 us
     - startup
   * - temp
     - drift_pct
     - at most 35 %
     - temperature_drift
   * - line
     - regulation_pct_per_v
     - at most 2 %/V
     - line_regulation
   * - dac
     - lsb_pct, range_margin_pct
     - at most 2 %, at least 0 %
     - trim_lsb, trim_range
   * - trim
     - trimmed_error_pct
     - at most 3 %
     - trimmed_master
   * - loop
     - sample_phase_margin_deg, hold_phase_margin_deg
     - at least 45 deg
     - sample_loop_margin, hold_loop_margin
   * - macro
     - copy_error_pct, supply_ua, glitch_fc
     - at most 1.5 %, 15 uA (typical only), 50 fC (stretch)
     - function_corners, supply_current, handover_glitch
   * - phase_generator
     - bus_gap_ns, output_overlap_ns, park_errors, order_errors
     - 10 to 100 ns, 0 to 30 ns, 0, 0
     - bus_gap, output_overlap, bus_park, phase_order
   * - sequencer
     - schedule_errors
     - 0
     - sequencer_schedule

Results
-------

A range gives the smallest and largest value over the boundaries of one run,
and the phase generator's errors are park_errors and order_errors. Every
figure but the macro bench's is from the schematic. The sequencer has no VDDA, so at the sf and fs
crossings its 3.6 V run is the 2.7 V one. PARK fell at least 0.51 ns ahead of
the incoming steering (ff_m40c_3v6). The copier bank column gives the sampling and
hold loop margins, then the macro bench's copy_error_pct with its transient
part and its noise estimate, supply_ua and glitch_fc, on the extracted bank
with vload 1.5 V.

.. list-table::
   :header-rows: 1
   :widths: 13 9 8 9 11 9 26 11 8

   * - Crossing
     - startup settle_us
     - temp drift_pct
     - line regulation_pct_per_v
     - dac lsb_pct / range_margin_pct
     - trim trimmed_error_pct
     - phase_generator (ns)
     - sequencer schedule_errors
     - copier bank loop, macro
   * - ff_85c_2v7
     - 212 pass
     - 18.9 pass
     - 1.37 pass
     - 1.60 / 10.8 pass
     - 0.36 pass
     - gap 36.5 to 36.7, overlap 1.87 to 1.88, errors 0 and 0 pass
     - 0 pass
     - loop 89.7 / 88.0 deg pass, macro 0.223 % (0.050 + 0.173), 8.96 uA, 12.2 fC pass
   * - ss_85c_2v7
     - 247 pass
     - 19.1 pass
     - 1.17 pass
     - 1.28 / 11.4 pass
     - 0.10 pass
     - gap 37.5 to 37.7, overlap 2.98 to 2.98, errors 0 and 0 pass
     - 0 pass
     - loop 89.8 / 88.6 deg pass, macro 0.202 % (0.027 + 0.175), 7.23 uA, 13.4 fC pass
   * - ss_m40c_3v6
     - 186 pass
     - 19.1 pass
     - 1.44 pass
     - 1.28 / 11.4 pass
     - 0.10 pass
     - gap 19.8 to 19.9, overlap 1.65 to 1.66, errors 0 and 0 pass
     - 0 pass
     - loop 89.8 / 88.5 deg pass, macro 0.302 % (0.099 + 0.203), 5.29 uA, 10.5 fC pass
   * - ff_m40c_3v6
     - 165 pass
     - 18.9 pass
     - 1.78 pass
     - 1.60 / 10.8 pass
     - 0.36 pass
     - gap 18.3 to 18.4, overlap 0.98 to 0.99, errors 0 and 0 pass
     - 0 pass
     - loop 89.8 / 87.8 deg pass, macro 0.343 % (0.140 + 0.202), 6.54 uA, 10.7 fC pass
   * - ss_rc_bcs
     - 221 pass
     - 18.8 pass
     - 1.23 pass
     - 1.61 / 9.8 pass
     - 0.14 pass
     - gap 22.6 to 22.8, overlap 1.92 to 1.94, errors 0 and 0 pass
     - 0 pass
     - loop 89.8 / 87.9 deg pass, macro 0.252 % (0.053 + 0.199), 6.37 uA, 11.3 fC pass
   * - ff_rc_wcs
     - 185 pass
     - 19.2 pass
     - 1.71 pass
     - 1.27 / 10.4 pass
     - 0.25 pass
     - gap 31.9 to 32.1, overlap 1.58 to 1.58, errors 0 and 0 pass
     - 0 pass
     - loop 89.8 / 88.5 deg pass, macro 0.256 % (0.079 + 0.176), 7.38 uA, 11.5 fC pass
   * - sf_m40c_2v7
     - 212 pass
     - 19.0 pass
     - 1.73 pass
     - 1.43 / 20.3 pass
     - 0.31 pass
     - gap 21.8 to 22.0, overlap 1.67 to 1.69, errors 0 and 0 pass
     - 0 pass
     - loop 89.8 / 88.2 deg pass, macro 0.253 % (0.050 + 0.202), 5.67 uA, 11.7 fC pass
   * - sf_m40c_3v6
     - 173 pass
     - 18.9 pass
     - 1.73 pass
     - 1.43 / 20.3 pass
     - 0.31 pass
     - gap 19.0 to 19.1, overlap 1.21 to 1.22, errors 0 and 0 pass
     - 0 pass (same run as 2.7 V)
     - loop 89.8 / 88.2 deg pass, macro 0.313 % (0.111 + 0.202), 5.88 uA, 10.3 fC pass
   * - fs_m40c_2v7
     - 217 pass
     - 19.1 pass
     - 1.49 pass
     - 1.42 / 20.7 pass
     - 0.54 pass
     - gap 22.1 to 22.3, overlap 1.78 to 1.80, errors 0 and 0 pass
     - 0 pass
     - loop 89.8 / 88.2 deg pass, macro 0.258 % (0.055 + 0.203), 5.62 uA, 11.8 fC pass
   * - fs_m40c_3v6
     - 176 pass
     - 19.0 pass
     - 1.49 pass
     - 1.42 / 20.7 pass
     - 0.54 pass
     - gap 19.1 to 19.2, overlap 1.30 to 1.31, errors 0 and 0 pass
     - 0 pass (same run as 2.7 V)
     - loop 89.8 / 88.2 deg pass, macro 0.329 % (0.126 + 0.203), 5.82 uA, 10.6 fC pass

Failures
--------

No circuit failed at a crossing. The macro bench first gave no figure at
ff_85c_2v7 and ff_rc_wcs, where its operating point failed with the hold
nodes left floating (the bench had dropped its ``.ic``, which could not name
the extracted bank's nets). The bench now instantiates the blocks at its own
top, so signoff renames the hold nodes and the ``.ic`` holds them discharged,
and both crossings converge. The ten macro runs were remade at commit
9c4852a, with every cell's cascode and memory drains also set to 0 V at the
start and the bench's steps limited to 0.1 us. Against the earlier runs, made
with steps of up to 1 us, the transient part fell at five crossings
(ss_85c_2v7 from 0.089 to 0.027 %, sf_m40c_2v7 from 0.098 to 0.050 %,
fs_m40c_2v7 from 0.091 to 0.055 %, ss_rc_bcs from 0.065 to 0.053 % and
ff_rc_wcs from 0.087 to 0.079 %) and moved by at most 0.002 percentage points
at the other five.
These runs were made before RST_N was released through its synchroniser,
which moves the macro's schedule 20 us later. The macro runs at tt, ss and ff
of signoff gave the same figures after that change, and the crossings were not
remade.
Two block benches stopped with timestep too small
and gave no figure until their numerics were changed:

- The phase generator bench stopped at sf_m40c_2v7 as the inputs switched and
  at fs_m40c_3v6 inside a BUS gap. It now puts time points 1 ns apart through
  every input edge and runs with trtol 1 and reltol 3e-4.
- The sequencer bench, then at reltol 3e-3, stopped at a clock edge at
  ff_m40c_3v6 and at ff_rc_wcs. It now runs with the default reltol.

``signoff/crossed.toml`` keeps the rows of both benches at those four
crossings, so CI runs them again.

The master path and copier bank after the headroom and ripple changes
---------------------------------------------------------------------

The reference's core pair, its cascode bias, the master mirror's input and the
regulator device of every memory cell were resized for 100 mV of saturation
margin, and the mirror's fold gate and VBPC were decoupled against supply
ripple. The benches of those blocks, and the three benches added with the
changes (headroom, the drawn bank's own bench and ripple), ran again at every
crossing at commit 5172f61, on the schematic but for the extracted bank, and
without mismatch. The phase generator and the sequencer did not change, and
their figures above stand. The macro bench was not run again at the crossings.
The bank column gives the drawn bank's bench (``tb/bank.sp``), its transient
copy error alone and the worse of its two phase timings, since its noise step
holds the master's noise for the three locked corners only. The ripple column
is one run at 1 MHz and phase 90 degrees, the worst phase at tt.

.. list-table::
   :header-rows: 1
   :widths: 13 8 8 8 11 8 10 9 16 9

   * - Crossing
     - startup settle_us
     - temp drift_pct
     - line regulation_pct_per_v
     - dac lsb_pct / range_margin_pct
     - trim trimmed_error_pct
     - loop sample / hold (deg)
     - headroom_mv
     - bank transient at 1.0 / 2.0 V (%), largest glitch (fC)
     - ripple master_pp / output (%)
   * - ff_85c_2v7
     - 191 pass
     - 15.3 pass
     - 0.837 pass
     - 1.62 / 9.05 pass
     - 0.696 pass
     - 89.7 / 90.1 pass
     - 110 pass
     - 0.0937 / 0.183 pass, glitch 50.5
     - 0.444 / 0.317 pass
   * - ss_85c_2v7
     - 216 pass
     - 15.7 pass
     - 0.709 pass
     - 1.28 / 11.2 pass
     - 0.293 pass
     - 89.8 / 90.2 pass
     - 130 pass
     - 0.0535 / 0.131 pass, glitch 49.2
     - 0.528 / 0.293 pass
   * - ss_m40c_3v6
     - 178 pass
     - 15.7 pass
     - 0.994 pass
     - 1.28 / 11.2 pass
     - 0.293 pass
     - 89.8 / 90.1 pass
     - 112 pass
     - 0.113 / 0.150 pass, glitch 46.8
     - 0.664 / 0.306 pass
   * - ff_m40c_3v6
     - 158 pass
     - 15.3 pass
     - 1.24 pass
     - 1.62 / 9.05 pass
     - 0.696 pass
     - 89.8 / 90.0 pass
     - 130 pass
     - 0.171 / 0.169 pass, glitch 50.2
     - 0.564 / 0.366 pass
   * - ss_rc_bcs
     - 199 pass
     - 15.1 pass
     - 0.786 pass
     - 1.67 / 6.62 pass
     - 0.0453 pass
     - 89.8 / 90.0 pass
     - 137 pass
     - 0.0801 / 0.174 pass, glitch 48.0
     - 0.593 / 0.384 pass
   * - ff_rc_wcs
     - 178 pass
     - 15.8 pass
     - 1.13 pass
     - 1.25 / 8.70 pass
     - 0.0430 pass
     - 89.8 / 90.2 pass
     - 125 pass
     - 0.101 / 0.153 pass, glitch 49.8
     - 0.495 / 0.301 pass
   * - sf_m40c_2v7
     - 196 pass
     - 15.5 pass
     - 1.21 pass
     - 1.44 / 19.3 pass
     - 0.611 pass
     - 89.8 / 90.1 pass
     - 119 pass
     - 0.0805 / 0.172 pass, glitch 49.6
     - 0.637 / 0.383 pass
   * - sf_m40c_3v6
     - 166 pass
     - 15.4 pass
     - 1.21 pass
     - 1.44 / 19.3 pass
     - 0.611 pass
     - 89.8 / 90.1 pass
     - 120 pass
     - 0.132 / 0.163 pass, glitch 48.8
     - 0.605 / 0.360 pass
   * - fs_m40c_2v7
     - 199 pass
     - 15.6 pass
     - 1.03 pass
     - 1.42 / 20.3 pass
     - 0.435 pass
     - 89.8 / 90.1 pass
     - 115 pass
     - 0.0834 / 0.175 pass, glitch 49.2
     - 0.645 / 0.399 pass
   * - fs_m40c_3v6
     - 169 pass
     - 15.5 pass
     - 1.03 pass
     - 1.42 / 20.3 pass
     - 0.435 pass
     - 89.8 / 90.1 pass
     - 116 pass
     - 0.144 / 0.159 pass, glitch 47.1
     - 0.614 / 0.377 pass

Every figure meets its row. Only the largest glitch of the drawn bank's bench
goes past the 50 fC of the stretch row, by 0.5 fC at ff_85c_2v7 and 0.2 fC at
ff_m40c_3v6, with the loads at 2.0 V and the phase generator's largest
allowed output overlap of 30 ns. The stretch row is held on the macro bench,
where the phase generator gives an overlap of 1 to 3 ns, so nothing gates on
it, and it is listed here as found. trim_range keeps 6.6 % at ss_rc_bcs, the
least of the crossings, and the headroom 110 mV at ff_85c_2v7.

The second phase generator
--------------------------

The phase generator with the RC admission delay, VALID and the VDDL monitor
ran at every crossing with the skew bench, on the schematic and without
mismatch, at commit b2d1215. Errors are park_errors and order_errors, the
latter now counting the dummy on while its gate switch is closed.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 12 14 10

   * - Crossing
     - BUS gap, ns
     - Overlap, ns
     - Skew, ns
     - VALID flip margin, mV
     - Errors
   * - ff_85c_2v7
     - 24.0 to 24.2
     - 5.86 to 5.87
     - 2.62
     - 68.6
     - 0 and 0
   * - ss_85c_2v7
     - 35.4 to 35.6
     - 6.91 to 6.93
     - 3.41
     - 76.8
     - 0 and 0
   * - ss_m40c_3v6
     - 29.4 to 29.5
     - 3.17
     - 1.41
     - 89.7
     - 0 and 0
   * - ff_m40c_3v6
     - 19.8 to 19.9
     - 2.70 to 2.71
     - 1.24
     - 80.8
     - 0 and 0
   * - ss_rc_bcs
     - 22.7 to 22.8
     - 4.12 to 4.13
     - 2.38
     - 77.5
     - 0 and 0
   * - ff_rc_wcs
     - 30.8 to 30.9
     - 4.57
     - 1.91
     - 77.4
     - 0 and 0
   * - sf_m40c_2v7
     - 26.4 to 26.5
     - 3.91 to 3.92
     - 2.16
     - 76.3
     - 0 and 0
   * - sf_m40c_3v6
     - 25.0 to 25.1
     - 3.31 to 3.33
     - 3.10
     - 87.9
     - 0 and 0
   * - fs_m40c_2v7
     - 24.9 to 25.0
     - 3.89 to 3.90
     - 1.79
     - 73.5
     - 0 and 0
   * - fs_m40c_3v6
     - 23.4 to 23.5
     - 3.04 to 3.06
     - 1.82
     - 83.5
     - 0 and 0

Nothing failed at a crossing. The shifter skew at ss_85c_2v7 (hot, 2.7 V)
is 3.41 ns, over the 3.3 ns that the skew row holds at the three corners,
which is a third of the specification's smallest BUS gap of 10 ns. It is a
tenth of the 35.4 ns gap that the same crossing gives, and a third of that
gap is 11.8 ns, so the order of the phases is not at risk. It is listed here
as found, since ``signoff/crossed.toml`` holds no skew row. The BUS gap is
least at ff_m40c_3v6 (19.8 ns) and the overlap greatest at ss_85c_2v7
(6.9 ns).

The phase generator with pair arms
----------------------------------

The phase generator with an arm latch for each output pair and the admission
wait that holds the RC node low (``doc/design_notes.rst``, output handover
after VDDL returns) ran at every crossing on the schematic and without
mismatch, at commits c07cbd1 (ff_m40c_3v6, fs_m40c_3v6, sf_m40c_2v7,
ss_m40c_3v6) and 1c5c312 (the others), which do not differ in the phase
generator or its bench. The bench runs at the macro bench's reltol, node
shunts and solver. The level shifters did not change, so the skew figures
above stand. The PARK lead is the least time by which PARK fell ahead of the
incoming steering.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 12

   * - Crossing
     - BUS gap, ns
     - Overlap, ns
     - PARK lead, ns
     - Errors
   * - ff_85c_2v7
     - 24.1 to 24.3
     - 6.23
     - 1.96
     - 0 and 0
   * - ss_85c_2v7
     - 35.4 to 35.7
     - 7.33 to 7.35
     - 2.82
     - 0 and 0
   * - ss_m40c_3v6
     - 29.5 to 29.6
     - 3.35 to 3.36
     - 1.58
     - 0 and 0
   * - ff_m40c_3v6
     - 19.8 to 19.9
     - 2.87
     - 1.09
     - 0 and 0
   * - ss_rc_bcs
     - 22.7 to 22.9
     - 4.37 to 4.39
     - 1.74
     - 0 and 0
   * - ff_rc_wcs
     - 30.8 to 31.0
     - 4.84 to 4.85
     - 1.81
     - 0 and 0
   * - sf_m40c_2v7
     - 26.5 to 26.7
     - 4.14 to 4.15
     - 1.68
     - 0 and 0
   * - sf_m40c_3v6
     - 25.1 to 25.2
     - 3.51 to 3.54
     - 1.31
     - 0 and 0
   * - fs_m40c_2v7
     - 24.9 to 25.1
     - 4.14
     - 1.68
     - 0 and 0
   * - fs_m40c_3v6
     - 23.5 to 23.6
     - 3.23 to 3.25
     - 1.31
     - 0 and 0

What failed at the crossings on the way to this form: the first forms stopped
with timestep too small at the first admission at ff_m40c_3v6 (0.5193 us) and
failed their operating point at fs_m40c_3v6, and with the admission check out
of ready the operating point left the DRIVE latches between their states at
sf_m40c_2v7 and ss_m40c_3v6, so one slot was passed over at sf_m40c_2v7 and
its gap went unmeasured. The design notes give each step. With the form and
bench above nothing failed. The BUS gap is least at ff_m40c_3v6 (19.8 ns, as
on the second phase generator), the overlap greatest at ss_85c_2v7 (7.3 ns)
and the PARK lead least at ff_m40c_3v6 (1.09 ns, where the first form of the
arms had stopped).

Runs
----

The figures were made with these commands, where ``X`` is the list of the ten
crossings, separated by commas, and ``C`` is one crossing::

   signoff sim signoff/crossed.toml startup temp line --corner X --samples 0
   signoff sim signoff/crossed.toml dac trim --corner X --samples 0 --at temp=27 --at vdd=3.3
   signoff sim signoff/crossed.toml phase_generator --corner X --samples 0
   signoff sim signoff/crossed.toml sequencer --corner C --samples 0
   signoff sim signoff/crossed.toml loop --corner X --samples 0
   signoff sim signoff/crossed.toml macro --corner X --samples 0 -j 8

and, for the master path and the copier bank after the headroom and ripple
changes::

   signoff sim signoff/crossed.toml startup temp line loop --corner X --samples 0
   signoff sim signoff/crossed.toml dac trim --corner X --samples 0 --at temp=27 --at vdd=3.3
   signoff sim signoff/crossed.toml headroom bank --corner X --samples 0 --at vload=1.0,2.0
   signoff sim signoff/crossed.toml ripple --corner X --samples 0 --at fripple=1e6 --at phase=90

and, for the second phase generator, once for each crossing ``C``::

   signoff sim signoff/crossed.toml phase_generator skew --corner C --samples 0

and, for the phase generator with pair arms, once for each crossing ``C``::

   signoff sim signoff/crossed.toml phase_generator --corner C --out build/pge/C

The loop runs were made from a copy of this configuration with the same
corners and cells, before the bench was added to it.

The sequencer ran once for each crossing but sf_m40c_3v6 and fs_m40c_3v6,
because signoff refuses a deck that never reads ``{vdd}`` over corners whose
VDDA differs.
