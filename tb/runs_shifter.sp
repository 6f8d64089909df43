ISECOP whole macro from reset through two refresh rounds, with the phase order

* fixture, parameters and options as in tb/macro.sp
.param vdd=3.3 vddl=1.2 vload=1.5 code=14
.option method=gear reltol=1e-4 rshunt=1e12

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
save VDDA#branch xmir:bus#branch
save xbank:out0#branch xbank:out1#branch xbank:out2#branch xbank:out3#branch
save vdda sample1 sample2 test_h bus vbp vbn idac
save pg_a0 pg_a1 pg_a2 pg_a3 pg_b0 pg_b1 pg_b2 pg_b3
save pb_a0 pb_a1 pb_a2 pb_a3 pb_b0 pb_b1 pb_b2 pb_b3
option klu
tran 1u 190u 0 0.1u
let master = abs(xmir:bus#branch)

* counted hold intervals: B_k from slot k+5, A_k again from slot k+9, slot s
* starting at 30 us + s * 10 us, after the two CLK edges of the reset synchroniser
let worst = 0
let glitch = 0
let c = 0
while c < 8
  let k = c - 4 * floor(c / 4)
  if c < 4
    let first = c + 9
  else
    let first = c + 1
  end
  let t1 = 30e-6 + first * 10e-6
  let t2 = t1 + 40e-6
  let tm = t1 - 20e-9
  let tg = t1 + 2e-6
  let tq = t1 + 4e-6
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
  meas tran iafter avg iout from=$&tg to=$&tq
  let excess = iout - iafter
  meas tran qg integ excess from=$&t1 to=$&tg
  let err = abs(ihold / abs(im) - 1) * 100
  let qfc = abs(qg) * 1e15
  echo "cell $&c output $&k hold_ua $&ihold master_ua $&im error_pct $&err glitch_fc $&qfc"
  if err > worst
    let worst = err
  end
  if qfc > glitch
    let glitch = qfc
  end
  let c = c + 1
end

* analog supply over the last round
meas tran iavdd avg VDDA#branch from=110u to=190u
let supply = abs(iavdd) * 1e6

echo "copy_error_transient_pct = $&worst"
echo "supply_ua = $&supply"
echo "glitch_fc = $&glitch"

* master, BUS and bias at the end of every slot
let s = 0
while s < 16
  let ts = 40e-6 + s * 10e-6 - 20e-9
  meas tran trace_master find master at=$&ts
  meas tran trace_bus find v(bus) at=$&ts
  meas tran trace_vbp find v(vbp) at=$&ts
  meas tran trace_vbn find v(vbn) at=$&ts
  echo "slot $&s master_ua $&trace_master bus_v $&trace_bus vbp_v $&trace_vbp vbn_v $&trace_vbn"
  let s = s + 1
end

* phase order, from the same run
let half = mean(vdda) / 2
let halfl = vecmax(sample1) / 2

* sample phase end to gate switch open, on the shifters of A1 and A2
meas tran a1_open trig sample1 val=$&halfl fall=1 targ v(pg_a1) val=$&half fall=1
meas tran a2_open trig sample2 val=$&halfl fall=1 targ v(pg_a2) val=$&half fall=1
let a1_gate_open_ns = a1_open * 1e9
let a2_gate_open_ns = a2_open * 1e9
echo "a1_gate_open_ns = $&a1_gate_open_ns"
echo "a2_gate_open_ns = $&a2_gate_open_ns"

* BUS gap at every slot boundary, from the envelope of the BUS and TEST steerings
let bus = v(test_h)
let count = 0 * vdda
let early = 0 * vdda
foreach cell a0 a1 a2 a3 b0 b1 b2 b3
  let bus = (bus + v(pb_{$cell}) + abs(bus - v(pb_{$cell}))) / 2
  let count = count + (v(pb_{$cell}) gt half)
  let early = early + (v(pg_{$cell}) gt half) * (v(pb_{$cell}) lt half)
end
let steps = length(bus)
let flag = bus gt half
let bus_closings = mean(flag[1,steps-1] gt flag[0,steps-2]) * (steps - 1)
let gap_min = 1
let gap_max = 0
let n = 1
while n < bus_closings
  let m = n + 1
  meas tran g trig bus val=$&half fall=$&n targ bus val=$&half rise=$&m
  if g < gap_min
    let gap_min = g
  end
  if g > gap_max
    let gap_max = g
  end
  let n = n + 1
end
let bus_gap_min_ns = gap_min * 1e9
let bus_gap_max_ns = gap_max * 1e9
let flag = count gt 1.5
let bus_overlap_count = mean(flag[1,steps-1] gt flag[0,steps-2]) * (steps - 1)
let flag = early gt 0.5
let gate_order_violations = mean(flag[1,steps-1] gt flag[0,steps-2]) * (steps - 1)
echo "bus_closings = $&bus_closings"
echo "bus_gap_min_ns = $&bus_gap_min_ns"
echo "bus_gap_max_ns = $&bus_gap_max_ns"
echo "bus_overlap_count = $&bus_overlap_count"
echo "gate_order_violations = $&gate_order_violations"
rusage all
.endc
.end
