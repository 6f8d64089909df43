ISECOP phase generator through a refresh round, a test request and its end

.param vdd=3.3 vddl=1.2
* The truncation error is held tight, and the Newton tolerance, node shunts and
* solver are those of the macro bench. With reltol 1e-4 alone the run at fs,
* -40 C and 3.6 V stopped with timestep too small inside a BUS gap, and with
* reltol 3e-3 the clear delay at ff came out 8 ns short at some boundaries.
* With trtol 1 and reltol 3e-4, and without the shunts and KLU, the phase
* generator with a pair arm for each output stopped at its first admission at
* ff (doc/design_notes.rst, output handover after VDDL returns).
.option method=gear trtol=1 reltol=1e-4 rshunt=1e12 klu

* supplies
vvdda VDDA VSS {vdd}
vvddl VDDL VSS {vddl}
vground VSS 0 0

* sequencer outputs through 1 kOhm with 5 ns edges
* Slots are cut from 10 us to 1 us to keep the run short, since every edge of
* a boundary settles within 100 ns. Slot n starts at 0.5 us + n * 1 us: eight
* slots of rotation, two test slots with DRIVE held, then two slots of resumption.
vsample0 sample0_src VSS pwl(0u 0 0.5u 0 0.505u {vddl} 1.5u {vddl} 1.505u 0 10.5u 0 10.505u {vddl} 11.5u {vddl} 11.505u 0)
vsample1 sample1_src VSS pwl(0u 0 1.5u 0 1.505u {vddl} 2.5u {vddl} 2.505u 0 11.5u 0 11.505u {vddl})
vsample2 sample2_src VSS pwl(0u 0 2.5u 0 2.505u {vddl} 3.5u {vddl} 3.505u 0)
vsample3 sample3_src VSS pwl(0u 0 3.5u 0 3.505u {vddl} 4.5u {vddl} 4.505u 0)
vsample4 sample4_src VSS pwl(0u 0 4.5u 0 4.505u {vddl} 5.5u {vddl} 5.505u 0)
vsample5 sample5_src VSS pwl(0u 0 5.5u 0 5.505u {vddl} 6.5u {vddl} 6.505u 0)
vsample6 sample6_src VSS pwl(0u 0 6.5u 0 6.505u {vddl} 7.5u {vddl} 7.505u 0)
vsample7 sample7_src VSS pwl(0u 0 7.5u 0 7.505u {vddl} 8.5u {vddl} 8.505u 0)
vdrive0 drive0_src VSS pwl(0u 0 1.5u 0 1.505u {vddl} 5.5u {vddl} 5.505u 0 11.5u 0 11.505u {vddl})
vdrive1 drive1_src VSS pwl(0u 0 2.5u 0 2.505u {vddl} 6.5u {vddl} 6.505u 0)
vdrive2 drive2_src VSS pwl(0u 0 3.5u 0 3.505u {vddl} 7.5u {vddl} 7.505u 0)
vdrive3 drive3_src VSS pwl(0u 0 4.5u 0 4.505u {vddl} 8.5u {vddl} 8.505u 0)
vtest test_src VSS pwl(0u 0 8.5u 0 8.505u {vddl} 10.5u {vddl} 10.505u 0)
vvalid valid_src VSS pwl(0u 0 0.5u 0 0.505u {vddl})

rsample0 sample0_src SAMPLE0 1k
rsample1 sample1_src SAMPLE1 1k
rsample2 sample2_src SAMPLE2 1k
rsample3 sample3_src SAMPLE3 1k
rsample4 sample4_src SAMPLE4 1k
rsample5 sample5_src SAMPLE5 1k
rsample6 sample6_src SAMPLE6 1k
rsample7 sample7_src SAMPLE7 1k
rdrive0 drive0_src DRIVE0 1k
rdrive1 drive1_src DRIVE1 1k
rdrive2 drive2_src DRIVE2 1k
rdrive3 drive3_src DRIVE3 1k
rtest test_src TEST 1k
rvalid valid_src VALID 1k

xpg VDDA VDDL VSS SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 SAMPLE4 SAMPLE5 SAMPLE6 SAMPLE7
+ DRIVE0 DRIVE1 DRIVE2 DRIVE3 TEST VALID
+ PG_A0 PG_A0_N PB_A0 PB_A0_N PO_A0 PO_A0_N PG_A1 PG_A1_N PB_A1 PB_A1_N PO_A1 PO_A1_N
+ PG_A2 PG_A2_N PB_A2 PB_A2_N PO_A2 PO_A2_N PG_A3 PG_A3_N PB_A3 PB_A3_N PO_A3 PO_A3_N
+ PG_B0 PG_B0_N PB_B0 PB_B0_N PO_B0 PO_B0_N PG_B1 PG_B1_N PB_B1 PB_B1_N PO_B1 PO_B1_N
+ PG_B2 PG_B2_N PB_B2 PB_B2_N PO_B2 PO_B2_N PG_B3 PG_B3_N PB_B3 PB_B3_N PO_B3 PO_B3_N
+ TEST_H TEST_HB PARK phase_generator

* phase line loads, 20 fF of wire and about 5 fF of switch gate
xload_pg_a0 PG_A0 VSS cparasitic c=25f
xload_pgn_a0 PG_A0_N VSS cparasitic c=25f
xload_pb_a0 PB_A0 VSS cparasitic c=25f
xload_pbn_a0 PB_A0_N VSS cparasitic c=25f
xload_po_a0 PO_A0 VSS cparasitic c=25f
xload_pon_a0 PO_A0_N VSS cparasitic c=25f
xload_pg_a1 PG_A1 VSS cparasitic c=25f
xload_pgn_a1 PG_A1_N VSS cparasitic c=25f
xload_pb_a1 PB_A1 VSS cparasitic c=25f
xload_pbn_a1 PB_A1_N VSS cparasitic c=25f
xload_po_a1 PO_A1 VSS cparasitic c=25f
xload_pon_a1 PO_A1_N VSS cparasitic c=25f
xload_pg_a2 PG_A2 VSS cparasitic c=25f
xload_pgn_a2 PG_A2_N VSS cparasitic c=25f
xload_pb_a2 PB_A2 VSS cparasitic c=25f
xload_pbn_a2 PB_A2_N VSS cparasitic c=25f
xload_po_a2 PO_A2 VSS cparasitic c=25f
xload_pon_a2 PO_A2_N VSS cparasitic c=25f
xload_pg_a3 PG_A3 VSS cparasitic c=25f
xload_pgn_a3 PG_A3_N VSS cparasitic c=25f
xload_pb_a3 PB_A3 VSS cparasitic c=25f
xload_pbn_a3 PB_A3_N VSS cparasitic c=25f
xload_po_a3 PO_A3 VSS cparasitic c=25f
xload_pon_a3 PO_A3_N VSS cparasitic c=25f
xload_pg_b0 PG_B0 VSS cparasitic c=25f
xload_pgn_b0 PG_B0_N VSS cparasitic c=25f
xload_pb_b0 PB_B0 VSS cparasitic c=25f
xload_pbn_b0 PB_B0_N VSS cparasitic c=25f
xload_po_b0 PO_B0 VSS cparasitic c=25f
xload_pon_b0 PO_B0_N VSS cparasitic c=25f
xload_pg_b1 PG_B1 VSS cparasitic c=25f
xload_pgn_b1 PG_B1_N VSS cparasitic c=25f
xload_pb_b1 PB_B1 VSS cparasitic c=25f
xload_pbn_b1 PB_B1_N VSS cparasitic c=25f
xload_po_b1 PO_B1 VSS cparasitic c=25f
xload_pon_b1 PO_B1_N VSS cparasitic c=25f
xload_pg_b2 PG_B2 VSS cparasitic c=25f
xload_pgn_b2 PG_B2_N VSS cparasitic c=25f
xload_pb_b2 PB_B2 VSS cparasitic c=25f
xload_pbn_b2 PB_B2_N VSS cparasitic c=25f
xload_po_b2 PO_B2 VSS cparasitic c=25f
xload_pon_b2 PO_B2_N VSS cparasitic c=25f
xload_pg_b3 PG_B3 VSS cparasitic c=25f
xload_pgn_b3 PG_B3_N VSS cparasitic c=25f
xload_pb_b3 PB_B3 VSS cparasitic c=25f
xload_pbn_b3 PB_B3_N VSS cparasitic c=25f
xload_po_b3 PO_B3 VSS cparasitic c=25f
xload_pon_b3 PO_B3_N VSS cparasitic c=25f
xload_th TEST_H VSS cparasitic c=25f
xload_thb TEST_HB VSS cparasitic c=25f
xload_park PARK VSS cparasitic c=25f

.save v(VDDA) v(VDDL) i(vvdda) v(PARK)
.save v(SAMPLE1) v(TEST) v(xpg.s1) v(xpg.t)
.save v(PG_A0) v(PG_A1) v(PG_A2) v(PG_A3) v(PG_B0) v(PG_B1) v(PG_B2) v(PG_B3)
.save v(PG_A0_N) v(PG_A1_N) v(PG_A2_N) v(PG_A3_N) v(PG_B0_N) v(PG_B1_N) v(PG_B2_N) v(PG_B3_N)
.save v(PB_A0) v(PB_A1) v(PB_A2) v(PB_A3) v(PB_B0) v(PB_B1) v(PB_B2) v(PB_B3)
.save v(PO_A0) v(PO_A1) v(PO_A2) v(PO_A3) v(PO_B0) v(PO_B1) v(PO_B2) v(PO_B3)
.save v(TEST_H)

* The DRIVE latches start on the B cells, which the sequencer names in reset.
* Each is a static latch that the operating point can leave between its states,
* and a pair follows DRIVE only after a sample of one of its own cells.
.ic v(xpg.d0)=0 v(xpg.d1)=0 v(xpg.d2)=0 v(xpg.d3)=0

.tran 50n 12.5u

.control
run
if time[length(time) - 1] < 12.49u
  echo "error: transient stopped early"
  quit 1
end
let half = mean(v(VDDA)) / 2
let halfl = mean(v(VDDL)) / 2
let high = 1.8 * half

* what holds BUS in each slot (8 is TEST) and the slot whose drive pattern holds
compose holder values 0 1 2 3 4 5 6 7 8 8 0 1
compose pattern values 0 1 2 3 4 5 6 7 0 0 0 1
let slots = length(holder)

* level shifter delay, worst edge of two shifters
* A DRIVE shifter flips only inside a BUS gap, so it has no delay of its own here.
let shift = 0
foreach edge rise fall
  let d = -1
  meas tran d trig v(sample1) val=$&halfl $edge=1 targ v(xpg.s1) val=$&half $edge=1
  if d < 0
    let shift = 1
  end
  if d > shift
    let shift = d
  end
  let d = -1
  meas tran d trig v(test) val=$&halfl $edge=1 targ v(xpg.t) val=$&half $edge=1
  if d < 0
    let shift = 1
  end
  if d > shift
    let shift = d
  end
end
let level_shift_delay_ns = shift * 1e9
print level_shift_delay_ns

* BUS steering opened and closed at every boundary
* A time left at -1 marks a measurement that failed, so the gap goes wrong too.
let opened = vector(slots) * 0 - 1
let closed = vector(slots) * 0 - 1
let index = 0
foreach line pb_a0 pb_a1 pb_a2 pb_a3 pb_b0 pb_b1 pb_b2 pb_b3 test_h
  let n = 1
  while n < slots
    let start = 0.4e-6 + n * 1e-6
    if holder[n - 1] = index and holder[n] <> index
      let t = -1
      meas tran t when v($line)=$&half fall=1 from=$&start
      let opened[n] = t
    end
    if holder[n] = index and holder[n - 1] <> index
      let t = -1
      meas tran t when v($line)=$&half rise=1 from=$&start
      let closed[n] = t
    end
    let n = n + 1
  end
  let index = index + 1
end

* gap from the outgoing steering open to the incoming one closed, PARK at its
* full level inside it, and the time by which PARK falls ahead of the closing
let park_errors = 0
let n = 1
while n < slots
  if holder[n] <> holder[n - 1]
    let gap_ns = (closed[n] - opened[n]) * 1e9
    echo "bus_gap_ns = $&gap_ns"
    let from = opened[n]
    let to = closed[n]
    let park_peak = -1
    meas tran park_peak max v(PARK) from=$&from to=$&to
    if park_peak < high
      let park_errors = park_errors + 1
    end
    let park_fall = -1
    meas tran park_fall when v(PARK)=$&half fall=1 from=$&from
    let park_lead_ns = (closed[n] - park_fall) * 1e9
    echo "park_lead_ns = $&park_lead_ns"
    if park_lead_ns < 0
      let park_errors = park_errors + 1
    end
  end
  let n = n + 1
end

* make before break at every DRIVE change, from the incoming output steering
* closed to the outgoing one open
let handovers = 0
foreach pair 0 1 2 3
  let n = 1
  while n < slots
    let age = (pattern[n] - $pair + 8) % 8
    let now = age ge 1 and age le 4
    let age = (pattern[n - 1] - $pair + 8) % 8
    let before = age ge 1 and age le 4
    if now <> before
      let start = 0.4e-6 + n * 1e-6
      let t_a = -1
      let t_b = -1
      if now
        meas tran t_a when v(po_a{$pair})=$&half rise=1 from=$&start
        meas tran t_b when v(po_b{$pair})=$&half fall=1 from=$&start
        let overlap = t_b - t_a
      else
        meas tran t_a when v(po_a{$pair})=$&half fall=1 from=$&start
        meas tran t_b when v(po_b{$pair})=$&half rise=1 from=$&start
        let overlap = t_a - t_b
      end
      if t_a < 0 or t_b < 0
        let overlap = -1
      end
      let overlap_ns = overlap * 1e9
      echo "output_overlap_ns = $&overlap_ns"
      let handovers = handovers + 1
    end
    let n = n + 1
  end
end

* order of the phases, counted as rising edges of a flag
let bus = v(TEST_H)
foreach cell a0 a1 a2 a3 b0 b1 b2 b3
  let bus = (bus + v(pb_{$cell}) + abs(bus - v(pb_{$cell}))) / 2
end
let none = 0 * v(VDDA)
foreach pair 0 1 2 3
  let a = v(po_a{$pair})
  let b = v(po_b{$pair})
  let none = none + 2 * half - (a + b + abs(a - b)) / 2
end
let steps = length(bus)
let flag = (none gt half)
let output_undriven_count = mean(flag[1,steps-1] gt flag[0,steps-2]) * (steps - 1)
let count = v(TEST_H) gt half
let early = 0 * v(VDDA)
let dummy = 0 * v(VDDA)
let mixed = 0 * v(VDDA)
foreach cell a0 a1 a2 a3 b0 b1 b2 b3
  let count = count + (v(pb_{$cell}) gt half)
  let early = early + (v(pg_{$cell}) gt half) * (v(pb_{$cell}) lt half)
  let dummy = dummy + (v(pg_{$cell}) gt half) * (v(pg_{$cell}_n) gt half)
  let mixed = mixed + (v(po_{$cell}) gt half) * (v(pb_{$cell}) gt half)
end
let flag = (count gt 1.5)
let bus_overlap_count = mean(flag[1,steps-1] gt flag[0,steps-2]) * (steps - 1)
let flag = (early gt 0.5)
let gate_order_violations = mean(flag[1,steps-1] gt flag[0,steps-2]) * (steps - 1)
let flag = (dummy gt 0.5)
let dummy_order_violations = mean(flag[1,steps-1] gt flag[0,steps-2]) * (steps - 1)
let flag = (mixed gt 0.5)
let output_bus_violations = mean(flag[1,steps-1] gt flag[0,steps-2]) * (steps - 1)
print output_undriven_count bus_overlap_count gate_order_violations dummy_order_violations output_bus_violations

* every closing of BUS and every handover must be seen once
let flag = (bus gt half)
let closings = mean(flag[1,steps-1] gt flag[0,steps-2]) * (steps - 1)
let sequence_errors = abs(closings - 11) + abs(handovers - 9)
print sequence_errors
let order_errors = output_undriven_count + bus_overlap_count + gate_order_violations + dummy_order_violations + output_bus_violations + sequence_errors
print order_errors

* PARK high with a steering closed
let flag = (bus gt half) * (v(PARK) gt half)
let park_errors = park_errors + mean(flag[1,steps-1] gt flag[0,steps-2]) * (steps - 1)
print park_errors

* supply current over the run and in a quiet window
* The switching charge of a slot is spread over 10 us in the macro, so the run
* average is also given scaled to that slot length.
meas tran iavg avg i(vvdda) from=0.2u to=12.5u
meas tran iquiet avg i(vvdda) from=10u to=10.45u
let supply_ua = -iavg * 1e6
let quiet_ua = -iquiet * 1e6
let supply_10us_slot_ua = quiet_ua + (supply_ua - quiet_ua) / 10
print supply_ua quiet_ua supply_10us_slot_ua
rusage all
.endc

.end
