ISECOP whole macro with CLK stopped after the first round

* fixture, parameters and options as in tb/macro.sp, but with steps of up to
* 1 us, since the run holds CLK stopped for 1 ms and measures droop
.param vdd=3.3 vddl=1.2 vload=1.5 code=14
.option method=gear reltol=1e-4 rshunt=1e12

* CLK stops after its edge at 110 us, the first round's last, and gives three
* more edges after the gap.
* TEST_EN is high from test_on to test_off, by default never.
.param gap=1m test_on=1 test_off=1.1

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
VCLK CLKA 0 PULSE(0 {vddl} 9.995u 5n 5n 4.995u 10u 11)
VRESTART CLKS CLKA PULSE(0 {vddl} {109.995u+gap} 5n 5n 4.995u 10u 3)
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

.tran 1u {gap+140u} 0 1u

.control
save xmir:bus#branch vtest#branch
save xbank:out0#branch xbank:out1#branch xbank:out2#branch xbank:out3#branch
save vdda clk test_en test_h
save xbank.xa0.g xbank.xa1.g xbank.xa2.g xbank.xa3.g
save xbank.xb0.g xbank.xb1.g xbank.xb2.g xbank.xb3.g
option klu
run
let master = abs(xmir:bus#branch)
let half = mean(vdda) / 2
let halfl = vecmax(clk) / 2

* the gap, slot s starting at 30 us + s * 10 us, after the two CLK edges of
* the reset synchroniser
let origin = 30e-6
meas tran last_edge when clk=$&halfl rise=11
meas tran restart_edge when clk=$&halfl rise=12
let stop_slot = floor((last_edge - origin) / 10e-6 + 0.5)
let gap_us = (restart_edge - last_edge) * 1e6
echo "gap_us = $&gap_us"

* outputs at the start and the end of the gap
* The start window leaves 5 us for the handover at the last edge to settle. The
* windows are 5 us long because the quiet gap is stepped at 1 us.
let start_from = last_edge + 5e-6
let start_to = start_from + 5e-6
let end_to = restart_edge - 1e-6
let end_from = end_to - 5e-6
let window_ms = (end_to - start_to) * 1e3
* The gap limit is the time from the last edge at which an output leaves 1.5 %
* of its copy, measured when it does so within the gap and else extrapolated
* from the droop.
let droop_worst = 0
let rate_worst = 0
let hold_worst = 0
let gap_limit = 1
let extrapolated = 0
let i = 0
while i < 4
  let sampled = stop_slot - 4 + i
  let c = sampled - 8 * floor(sampled / 8)
  let k = c - 4 * floor(c / 4)
  let tm = origin + (sampled + 1) * 10e-6 - 20e-9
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
  meas tran istart avg iout from=$&start_from to=$&start_to
  meas tran iend avg iout from=$&end_from to=$&end_to
  let droop = (iend - istart) / abs(im) * 100
  let rate = droop / window_ms
  if c < 4
    set bank = a
  else
    set bank = b
  end
  set pair = $&k
  * the extracted bank's name of the hold node, which signoff cannot rename in a
  * name built from variables
  let hold = v(xbank.x{$bank}{$pair}_g)
  meas tran vstart avg hold from=$&start_from to=$&start_to
  meas tran vend avg hold from=$&end_from to=$&end_to
  let hold_rate = (vend - vstart) * 1e3 / window_ms
  let deviation = abs(iout / abs(im) - 1) * 100
  meas tran deviation_peak max deviation from=$&start_from to=$&end_to
  if deviation_peak >= 1.5
    meas tran crossing when deviation=1.5 cross=1 td=$&start_from
    let limit = crossing - last_edge
    let estimated = 0
  else
    let slope = (iend - istart) / (end_to - start_to)
    let target = abs(im) * (1 + 0.015 * slope / abs(slope))
    let limit = (start_to - 2.5e-6) + (target - istart) / slope - last_edge
    let estimated = 1
  end
  let limit_us = limit * 1e6
  echo "cell $&c output $&k copy_ua $&im start_ua $&istart end_ua $&iend droop_pct $&droop rate_pct_per_ms $&rate limit_us $&limit_us extrapolated $&estimated hold_v $&vstart hold_mv_per_ms $&hold_rate"
  if abs(hold_rate) > hold_worst
    let hold_worst = abs(hold_rate)
  end
  if abs(droop) > droop_worst
    let droop_worst = abs(droop)
  end
  if abs(rate) > rate_worst
    let rate_worst = abs(rate)
  end
  if limit < gap_limit
    let gap_limit = limit
    let extrapolated = estimated
  end
  let i = i + 1
end
let gap_limit_us = gap_limit * 1e6
echo "droop_pct = $&droop_worst"
echo "droop_rate_pct_per_ms = $&rate_worst"
echo "hold_droop_mv_per_ms = $&hold_worst"
echo "gap_limit_us = $&gap_limit_us"
echo "gap_limit_extrapolated = $&extrapolated"

* TEST pin and TEST steering while the clock is stopped and after it restarts
let after_stop = last_edge + 1e-6
meas tran steering_peak max v(test_h) from=$&after_stop to=$&restart_edge
let test_steering_peak_v = steering_peak
echo "test_steering_peak_v = $&test_steering_peak_v"
if vecmax(test_en) > halfl
  meas tran request_rise when test_en=$&halfl rise=1
  meas tran request_fall when test_en=$&halfl fall=1
  let itest = abs(vtest#branch)
  meas tran itest_avg avg itest from=$&request_rise to=$&request_fall
  meas tran itest_peak max itest from=$&request_rise to=$&request_fall
  let test_stopped_ua = itest_avg * 1e6
  let test_stopped_peak_ua = itest_peak * 1e6
  echo "test_stopped_ua = $&test_stopped_ua"
  echo "test_stopped_peak_ua = $&test_stopped_peak_ua"
end
meas tran restart_peak max v(test_h) from=$&restart_edge
let test_steering_restart_v = restart_peak
echo "test_steering_restart_v = $&test_steering_restart_v"
rusage all
.endc
.end
