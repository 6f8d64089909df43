ISECOP whole macro with TEST_EN toggled mid-slot while CLK runs

* fixture, parameters and options as in tb/macro.sp
.param vdd=3.3 vddl=1.2 vload=1.5 code=14
.option method=gear reltol=1e-4 rshunt=1e12

* TEST_EN rises 3 us into slot 3 and falls 5 us into slot 7
.param test_on=63u test_off=105u

.include spice/isecop.spice
Xref VDDA 0 VBP VBPC VBN VBNC reference
Xdac VDDA 0 VBP VBPC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IDAC trim_dac
Xmir VDDA 0 IDAC VBNC VBPC BUS TEST TEST_H TEST_HB PARK master_mirror
Xbank VDDA 0 VBP BUS OUT0 OUT1 OUT2 OUT3 PG_A0 PG_A0_N PB_A0 PB_A0_N PO_A0 PO_A0_N PG_A1 PG_A1_N PB_A1 PB_A1_N PO_A1 PO_A1_N PG_A2 PG_A2_N PB_A2 PB_A2_N PO_A2 PO_A2_N PG_A3 PG_A3_N PB_A3 PB_A3_N PO_A3 PO_A3_N PG_B0 PG_B0_N PB_B0 PB_B0_N PO_B0 PO_B0_N PG_B1 PG_B1_N PB_B1 PB_B1_N PO_B1 PO_B1_N PG_B2 PG_B2_N PB_B2 PB_B2_N PO_B2 PO_B2_N PG_B3 PG_B3_N PB_B3 PB_B3_N PO_B3 PO_B3_N copier_bank
Xpg VDDA VDDL 0
+ SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 SAMPLE4 SAMPLE5 SAMPLE6 SAMPLE7 DRIVE0 DRIVE1 DRIVE2 DRIVE3
+ TEST_MODE VALID
+ PG_A0 PG_A0_N PB_A0 PB_A0_N PO_A0 PO_A0_N PG_A1 PG_A1_N PB_A1 PB_A1_N PO_A1 PO_A1_N PG_A2 PG_A2_N
+ PB_A2 PB_A2_N PO_A2 PO_A2_N PG_A3 PG_A3_N PB_A3 PB_A3_N PO_A3 PO_A3_N PG_B0 PG_B0_N PB_B0 PB_B0_N
+ PO_B0 PO_B0_N PG_B1 PG_B1_N PB_B1 PB_B1_N PO_B1 PO_B1_N PG_B2 PG_B2_N PB_B2 PB_B2_N PO_B2 PO_B2_N
+ PG_B3 PG_B3_N PB_B3 PB_B3_N PO_B3 PO_B3_N TEST_H TEST_HB PARK
+ phase_generator
Xwire 0 VBP VBPC VBN VBNC PG_A0 PG_A0_N PB_A0 PB_A0_N PO_A0 PO_A0_N PG_A1 PG_A1_N PB_A1 PB_A1_N
+ PO_A1 PO_A1_N PG_A2 PG_A2_N PB_A2 PB_A2_N PO_A2 PO_A2_N PG_A3 PG_A3_N PB_A3 PB_A3_N PO_A3 PO_A3_N
+ PG_B0 PG_B0_N PB_B0 PB_B0_N PO_B0 PO_B0_N PG_B1 PG_B1_N PB_B1 PB_B1_N PO_B1 PO_B1_N PG_B2 PG_B2_N
+ PB_B2 PB_B2_N PO_B2 PO_B2_N PG_B3 PG_B3_N PB_B3 PB_B3_N PO_B3 PO_B3_N TEST_H TEST_HB PARK
+ wire_loads

* sequencer in Icarus
.param edge=1n
aclock [CLK RST_N TEST_EN] [clock_d reset_d test_request_d] logic_in
.model logic_in adc_bridge(in_low={vddl/2} in_high={vddl/2})
alogic [clock_d reset_d test_request_d]
+ [sample0_d sample1_d sample2_d sample3_d sample4_d sample5_d sample6_d sample7_d
+ drive0_d drive1_d drive2_d drive3_d test_d valid_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer.vvp"]
alevels [sample0_d sample1_d sample2_d sample3_d sample4_d sample5_d sample6_d sample7_d
+ drive0_d drive1_d drive2_d drive3_d test_d valid_d]
+ [SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 SAMPLE4 SAMPLE5 SAMPLE6 SAMPLE7 DRIVE0 DRIVE1 DRIVE2 DRIVE3 TEST_MODE VALID]
+ logic_out
.model logic_out dac_bridge(out_low=0 out_high={vddl} t_rise={edge} t_fall={edge})

* supplies
VDDA VDDA 0 {vdd}
VDDL VDDL 0 {vddl}

* trim code
VT4 TRIM4 0 {vdd*floor(code/16)}
VT3 TRIM3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT2 TRIM2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1 TRIM1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0 TRIM0 0 {vdd*(code-2*floor(code/2))}

* clock, reset and test request through 1 kOhm with 5 ns edges
VCLK CLKS 0 PULSE(0 {vddl} 9.995u 5n 5n 4.995u 10u)
RCLK CLKS CLK 1k
VRST RSTS 0 PWL(0 0 5u 0 5.005u {vddl})
RRST RSTS RST_N 1k
VTEN TENS 0 PWL(0 0 {test_on} 0 {test_on+5n} {vddl} {test_off} {vddl} {test_off+5n} 0)
RTEN TENS TEST_EN 1k

* tester holds TEST at 1.0 V
VTEST TEST 0 1.0

* loads
RL0 OUT0 L0 10k
CL0 OUT0 0 1p
VL0 L0 0 {vload}
RL1 OUT1 L1 10k
CL1 OUT1 0 1p
VL1 L1 0 {vload}
RL2 OUT2 L2 10k
CL2 OUT2 0 1p
VL2 L2 0 {vload}
RL3 OUT3 L3 10k
CL3 OUT3 0 1p
VL3 L3 0 {vload}

* hold nodes start discharged, named as in the extracted bank
.ic v(xbank.xa0.g)=0 v(xbank.xa1.g)=0 v(xbank.xa2.g)=0 v(xbank.xa3.g)=0
+ v(xbank.xb0.g)=0 v(xbank.xb1.g)=0 v(xbank.xb2.g)=0 v(xbank.xb3.g)=0
+ v(xbank.xa0.x)=0 v(xbank.xa1.x)=0 v(xbank.xa2.x)=0 v(xbank.xa3.x)=0
+ v(xbank.xb0.x)=0 v(xbank.xb1.x)=0 v(xbank.xb2.x)=0 v(xbank.xb3.x)=0
+ v(xbank.xa0.d)=0 v(xbank.xa1.d)=0 v(xbank.xa2.d)=0 v(xbank.xa3.d)=0
+ v(xbank.xb0.d)=0 v(xbank.xb1.d)=0 v(xbank.xb2.d)=0 v(xbank.xb3.d)=0

* The DRIVE latches start on the B cells, which the sequencer names in reset.
* Each is a static latch that the operating point can leave between its states,
* and a pair follows DRIVE only after a sample of one of its own cells.
.ic v(xpg.d0)=0 v(xpg.d1)=0 v(xpg.d2)=0 v(xpg.d3)=0

.probe i(Xmir,6)
.probe i(Xbank,5) i(Xbank,6) i(Xbank,7) i(Xbank,8)

.control
save xmir:bus#branch vtest#branch
save xbank:out0#branch xbank:out1#branch xbank:out2#branch xbank:out3#branch
save vdda test_en test_h
save pg_a0 pg_a1 pg_a2 pg_a3 pg_b0 pg_b1 pg_b2 pg_b3
save pb_a0 pb_a1 pb_a2 pb_a3 pb_b0 pb_b1 pb_b2 pb_b3
option klu
tran 1u 210u 0 0.1u
let master = abs(xmir:bus#branch)
let half = mean(vdda) / 2
let halfl = vecmax(test_en) / 2

* phase envelopes
let gates = 0 * vdda
let buses = 0 * vdda
foreach cell a0 a1 a2 a3 b0 b1 b2 b3
  let gates = (gates + v(pg_{$cell}) + abs(gates - v(pg_{$cell}))) / 2
  let buses = (buses + v(pb_{$cell}) + abs(buses - v(pb_{$cell}))) / 2
end

* test mode entry and exit, slot s starting at 30 us + s * 10 us, after the
* two CLK edges of the reset synchroniser
let origin = 30e-6
meas tran request_rise when test_en=$&halfl rise=1
meas tran request_fall when test_en=$&halfl fall=1
meas tran steering_rise when v(test_h)=$&half rise=1
meas tran steering_fall when v(test_h)=$&half fall=1
let test_start_slot = floor((steering_rise - origin) / 10e-6)
let test_end_slot = floor((steering_fall - origin) / 10e-6)
let test_start_delay_ns = (steering_rise - origin - test_start_slot * 10e-6) * 1e9
let test_end_delay_ns = (steering_fall - origin - test_end_slot * 10e-6) * 1e9
let test_start_edges = test_start_slot - floor((request_rise - origin) / 10e-6)
let test_end_edges = test_end_slot - floor((request_fall - origin) / 10e-6)
echo "test_start_slot = $&test_start_slot"
echo "test_start_delay_ns = $&test_start_delay_ns"
echo "test_start_edges = $&test_start_edges"
echo "test_end_slot = $&test_end_slot"
echo "test_end_delay_ns = $&test_end_delay_ns"
echo "test_end_edges = $&test_end_edges"

* BUS gap on either side of test mode
let entry_search = steering_rise - 1e-6
meas tran bus_open when buses=$&half fall=1 td=$&entry_search
meas tran bus_close when buses=$&half rise=1 td=$&steering_fall
let test_entry_gap_ns = (steering_rise - bus_open) * 1e9
let test_exit_gap_ns = (bus_close - steering_fall) * 1e9
echo "test_entry_gap_ns = $&test_entry_gap_ns"
echo "test_exit_gap_ns = $&test_exit_gap_ns"

* gate switches during test mode
let inside_from = steering_rise + 1e-6
let inside_to = steering_fall - 1e-6
meas tran gate_peak max gates from=$&inside_from to=$&inside_to
let gate_in_test_v = gate_peak
echo "gate_in_test_v = $&gate_in_test_v"

* tester's reading in each test slot against the master before test mode
let t0 = origin + test_start_slot * 10e-6 - 20e-9
meas tran master_before find master at=$&t0
let itest = abs(vtest#branch)
let reading_worst = 0
let s = test_start_slot
while s < test_end_slot
  let ta = origin + s * 10e-6
  let tb = ta + 10e-6
  meas tran reading avg itest from=$&ta to=$&tb
  let reading_err = abs(reading / abs(master_before) - 1) * 100
  echo "test slot $&s test_ua $&reading master_ua $&master_before error_pct $&reading_err"
  if reading_err > reading_worst
    let reading_worst = reading_err
  end
  let s = s + 1
end
let test_reading_ua = reading * 1e6
let test_reading_error_pct = reading_worst
echo "test_reading_ua = $&test_reading_ua"
echo "test_reading_error_pct = $&test_reading_error_pct"

* hold intervals
* Pass 0 takes the four cells that drove through test mode, from the slot after
* their sample to the handover after exit. Pass 1 takes the four cells sampled
* after exit, over their whole interval. The slot pointer stands still in test
* mode, so the cell sampled i slots after exit is the one that was due at entry.
let held_worst = 0
let resumed_worst = 0
let pass = 0
while pass < 2
  let i = 0
  while i < 4
    if pass = 0
      let sampled = test_start_slot - 4 + i
      let due = sampled
      let until = test_end_slot + i + 1
    else
      let sampled = test_end_slot + i
      let due = test_start_slot + i
      let until = sampled + 5
    end
    let c = due - 8 * floor(due / 8)
    let k = c - 4 * floor(c / 4)
    let t1 = origin + (sampled + 1) * 10e-6
    let t2 = origin + until * 10e-6
    let tm = t1 - 20e-9
    meas tran im find master at=$&tm
    if k = 0
      let iout = abs(xbank:out0#branch)
    end
    if k = 1
      let iout = abs(xbank:out1#branch)
    end
    if k = 2
      let iout = abs(xbank:out2#branch)
    end
    if k = 3
      let iout = abs(xbank:out3#branch)
    end
    meas tran ihold avg iout from=$&t1 to=$&t2
    let err = abs(ihold / abs(im) - 1) * 100
    echo "pass $&pass cell $&c output $&k from_slot $&sampled to_slot $&until hold_ua $&ihold master_ua $&im error_pct $&err"
    if pass = 0
      if err > held_worst
        let held_worst = err
      end
    else
      if err > resumed_worst
        let resumed_worst = err
      end
    end
    let i = i + 1
  end
  let pass = pass + 1
end

echo "held_through_test_error_pct = $&held_worst"
echo "copy_error_transient_pct = $&resumed_worst"
rusage all
.endc
.end
