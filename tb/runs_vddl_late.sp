ISECOP whole macro with VDDL powered 100 us after VDDA and RST_N high

* fixture as in tb/macro.sp. VDDA ramps over 100 us from 0 V and VDDL 100 us
* after that, with RST_N high throughout. No time point is forced.
* The sequencer is co-simulated from an image in which its flops come up in a
* chosen state (build/sequencer/sequencer_powerup.vvp, state in the Makefile)
* and keep it until the first CLK edge with VDDL up, since in Icarus flops
* without a reset hold X. Its outputs follow VDDL as the flops' outputs do.
* d_cosim warns once of an output "scheduled with impossible delay" at 10 ns:
* the forced state leaves Icarus at its time zero and reaches the bridges at the
* first event call, while VDDL and so every output are still at 0 V.
.param vdd=3.3 vddl=1.2 vload=1.5 code=14
.param t_back=210u
.option method=gear reltol=1e-4 rshunt=1e12 klu
.tran 1u {t_back + 170u} 0 0.1u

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

* sequencer co-simulated from its synthesised netlist in Icarus
* Its outputs reach the phase generator's VDDL inverters with 1 ns edges, slower
* than the kit's flops give into that load at any corner.
.param edge=1n
aclock [CLK RST_N TEST_EN] [clock_d reset_d test_request_d] logic_in
.model logic_in adc_bridge(in_low={vddl/2} in_high={vddl/2})
alogic [clock_d reset_d test_request_d]
+ [sample0_d sample1_d sample2_d sample3_d sample4_d sample5_d sample6_d sample7_d
+ drive0_d drive1_d drive2_d drive3_d test_d valid_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer_powerup.vvp"]
alevels [sample0_d sample1_d sample2_d sample3_d sample4_d sample5_d sample6_d sample7_d
+ drive0_d drive1_d drive2_d drive3_d test_d valid_d]
+ [sample0_r sample1_r sample2_r sample3_r sample4_r sample5_r sample6_r sample7_r
+ drive0_r drive1_r drive2_r drive3_r test_r valid_r]
+ logic_out
.model logic_out dac_bridge(out_low=0 out_high={vddl} t_rise={edge} t_fall={edge})

* The outputs follow VDDL, as the flops' outputs do.
BSAMPLE0 SAMPLE0 0 V = v(sample0_r) * v(VDDL) / {vddl}
BSAMPLE1 SAMPLE1 0 V = v(sample1_r) * v(VDDL) / {vddl}
BSAMPLE2 SAMPLE2 0 V = v(sample2_r) * v(VDDL) / {vddl}
BSAMPLE3 SAMPLE3 0 V = v(sample3_r) * v(VDDL) / {vddl}
BSAMPLE4 SAMPLE4 0 V = v(sample4_r) * v(VDDL) / {vddl}
BSAMPLE5 SAMPLE5 0 V = v(sample5_r) * v(VDDL) / {vddl}
BSAMPLE6 SAMPLE6 0 V = v(sample6_r) * v(VDDL) / {vddl}
BSAMPLE7 SAMPLE7 0 V = v(sample7_r) * v(VDDL) / {vddl}
BDRIVE0 DRIVE0 0 V = v(drive0_r) * v(VDDL) / {vddl}
BDRIVE1 DRIVE1 0 V = v(drive1_r) * v(VDDL) / {vddl}
BDRIVE2 DRIVE2 0 V = v(drive2_r) * v(VDDL) / {vddl}
BDRIVE3 DRIVE3 0 V = v(drive3_r) * v(VDDL) / {vddl}
BTEST_MODE TEST_MODE 0 V = v(test_r) * v(VDDL) / {vddl}
BVALID VALID 0 V = v(valid_r) * v(VDDL) / {vddl}

* supplies
VDDA VDDA 0 PWL(0 0 100u {vdd})
VDDL VDDL 0 PWL(0 0 200u 0 {t_back} {vddl})

* trim code on static pins, which follow VDDA
ET4 TRIM4 0 VDDA 0 {floor(code/16)}
ET3 TRIM3 0 VDDA 0 {(floor(code/8)-2*floor(code/16))}
ET2 TRIM2 0 VDDA 0 {(floor(code/4)-2*floor(code/8))}
ET1 TRIM1 0 VDDA 0 {(floor(code/2)-2*floor(code/4))}
ET0 TRIM0 0 VDDA 0 {(code-2*floor(code/2))}

* clock, reset and test request through 1 kOhm with 5 ns edges
VCLK CLKS 0 PULSE(0 {vddl} 9.995u 5n 5n 4.995u 10u)
RCLK CLKS CLK 1k
VRST RSTS 0 {vddl}
RRST RSTS RST_N 1k
VTEN TENS 0 0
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

* Every cell starts discharged, as after power-up: hold node, cascode drain X
* and memory drain D. In reset X and D sit behind open switches and an off
* memory device, and left to leakage they failed the operating point at four
* of 24 mismatch seeds; the hold nodes left floating failed it at ff and 85 C.
.ic v(xbank.xa0.g)=0 v(xbank.xa1.g)=0 v(xbank.xa2.g)=0 v(xbank.xa3.g)=0
+ v(xbank.xb0.g)=0 v(xbank.xb1.g)=0 v(xbank.xb2.g)=0 v(xbank.xb3.g)=0
+ v(xbank.xa0.x)=0 v(xbank.xa1.x)=0 v(xbank.xa2.x)=0 v(xbank.xa3.x)=0
+ v(xbank.xb0.x)=0 v(xbank.xb1.x)=0 v(xbank.xb2.x)=0 v(xbank.xb3.x)=0
+ v(xbank.xa0.d)=0 v(xbank.xa1.d)=0 v(xbank.xa2.d)=0 v(xbank.xa3.d)=0
+ v(xbank.xb0.d)=0 v(xbank.xb1.d)=0 v(xbank.xb2.d)=0 v(xbank.xb3.d)=0

* master at the BUS terminal of the mirror, outputs at the bank's pins
.probe i(Xmir,6)
.probe i(Xbank,5) i(Xbank,6) i(Xbank,7) i(Xbank,8)

.control
save VDDA VDDL xmir:bus#branch TEST_H PARK
save PB_A0 PB_A1 PB_A2 PB_A3 PB_B0 PB_B1 PB_B2 PB_B3
save xbank:out0#branch xbank:out1#branch xbank:out2#branch xbank:out3#branch
run
let master = abs(xmir:bus#branch)
let half = vecmax(VDDA) / 2
let t_back = time[length(time) - 1] - 170e-6

* two or more of the BUS and TEST steerings closed at once
let count = v(TEST_H) gt half
foreach cell a0 a1 a2 a3 b0 b1 b2 b3
  let count = count + (v(pb_{$cell}) gt half)
end
let steps = length(count)
let flag = count gt 1.5
let bus_pairs = mean(flag[1,steps-1] gt flag[0,steps-2]) * (steps - 1)
echo "bus_pairs = $&bus_pairs"

* slots after VDDL is up in which no BUS or TEST steering closed, passed over
* because the cell asked to sample still held its own output, read from 0.2 us
* into the slot, after the outgoing steering has opened and the incoming one
* has closed
let bus = v(TEST_H)
foreach line pb_a0 pb_a1 pb_a2 pb_a3 pb_b0 pb_b1 pb_b2 pb_b3
  let bus = (bus + v($line) + abs(bus - v($line))) / 2
end
let passed_over = 0
let tb = 10e-6 * ceil(t_back / 10e-6)
while tb < t_back + 160e-6
  let from = tb + 0.2e-6
  let to = tb + 1.2e-6
  meas tran peak max bus from=$&from to=$&to
  if peak < half
    let passed_over = passed_over + 1
    let slot_us = tb * 1e6
    echo "slot from $&slot_us us passed over"
  end
  let tb = tb + 10e-6
end
echo "passed_over_slots = $&passed_over"

* glitch charge of each output over the VDDL ramp and 2 us either side of
* it, against the output's mean over the 2 us that follow, as the macro bench
* takes a handover glitch
let worst_fc = 0
* one ramp, given twice because ngspice cannot index a vector of one
compose edges values 200e-6 200e-6
let k = 0
while k < 4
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
  let e = 0
  while e < 1
    let from = edges[e] - 2e-6
    let to = edges[e] + 12e-6
    let settled = to + 2e-6
    meas tran after avg iout from=$&to to=$&settled
    let excess = iout - after
    meas tran q integ excess from=$&from to=$&to
    let q_fc = abs(q) * 1e15
    echo "output $&k edge $&e charge_fc $&q_fc"
    if q_fc > worst_fc
      let worst_fc = q_fc
    end
    let e = e + 1
  end

  * every slot boundary from VDDL's rise to the end of the run, as the
  * macro bench takes a handover glitch
  let tb = 10e-6 * ceil(t_back / 10e-6)
  let slot_worst = 0
  while tb < t_back + 160e-6
    let tg = tb + 2e-6
    let tq = tb + 4e-6
    meas tran after avg iout from=$&tg to=$&tq
    let excess = iout - after
    meas tran q integ excess from=$&tb to=$&tg
    let q_fc = abs(q) * 1e15
    if q_fc > slot_worst
      let slot_worst = q_fc
    end
    let tb = tb + 10e-6
  end
  echo "output $&k boundary_charge_fc $&slot_worst"
  if slot_worst > worst_fc
    let worst_fc = slot_worst
  end

  * every output against the master two rounds after VDDL is up
  let from = t_back + 150e-6
  let to = t_back + 160e-6
  meas tran ihold avg iout from=$&from to=$&to
  meas tran im avg master from=$&from to=$&to
  let err = abs(ihold / im - 1) * 100
  echo "output $&k recovered_error_pct $&err"
  if k = 0
    let worst_err = err
  end
  if err > worst_err
    let worst_err = err
  end
  let k = k + 1
end
echo "vddl_glitch_fc = $&worst_fc"
echo "recovered_error_pct = $&worst_err"
rusage all
.endc
.end
