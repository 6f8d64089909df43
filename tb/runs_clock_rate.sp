ISECOP whole macro from reset through two refresh rounds at another CLK rate

* fixture, parameters and options as in tb/macro.sp, with the CLK period a
* parameter. RST_N is released half a period in, so the first slot starts at
* the third rising edge, three periods from zero.

.param vdd=3.3 vddl=1.2 vload=1.5 code=14 period=10u
* reltol stays at 1e-4, because at 1e-3 the Newton tolerance on a held gate
* is worth up to 0.4% of copy error. Trapezoidal integration rings on the
* output handovers and scatters glitch_fc, so gear is kept.
.option method=gear reltol=1e-4 rshunt=1e12

* macro under test, every block of spice/isecop.spice but the sequencer
* The blocks stand at the top of the deck, and Xbank on one line, so that
* signoff renames the hold nodes of the .ic below once the bank is extracted.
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
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer.vvp"]
alevels [sample0_d sample1_d sample2_d sample3_d sample4_d sample5_d sample6_d sample7_d
+ drive0_d drive1_d drive2_d drive3_d test_d valid_d]
+ [SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 SAMPLE4 SAMPLE5 SAMPLE6 SAMPLE7 DRIVE0 DRIVE1 DRIVE2 DRIVE3 TEST_MODE VALID]
+ logic_out
.model logic_out dac_bridge(out_low=0 out_high={vddl} t_rise={edge} t_fall={edge})

* supplies
VDDA VDDA 0 {vdd}
VDDL VDDL 0 {vddl}

* trim code on static pins
VT4 TRIM4 0 {vdd*floor(code/16)}
VT3 TRIM3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT2 TRIM2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1 TRIM1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0 TRIM0 0 {vdd*(code-2*floor(code/2))}

* clock, reset and test request through 1 kOhm with 5 ns edges
VCLK CLKS 0 PULSE(0 {vddl} {period-5n} 5n 5n {period/2-5n} {period})
RCLK CLKS CLK 1k
VRST RSTS 0 PWL(0 0 {period/2} 0 {period/2+5n} {vddl})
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

* The DRIVE latches start on the B cells, which the sequencer names in reset.
* Each is a static latch that the operating point can leave between its states,
* and a pair follows DRIVE only after a sample of one of its own cells.
.ic v(xpg.d0)=0 v(xpg.d1)=0 v(xpg.d2)=0 v(xpg.d3)=0

* master at the BUS terminal of the mirror, outputs at the bank's pins
.probe i(Xmir,6)
.probe i(Xbank,5) i(Xbank,6) i(Xbank,7) i(Xbank,8)

.tran 1u {19.5*period} 0 0.1u

.control
save xmir:bus#branch
save xbank:out0#branch xbank:out1#branch xbank:out2#branch xbank:out3#branch
save clk
option klu
run
let master = abs(xmir:bus#branch)
let halfl = vecmax(clk) / 2
* the period to 10 ns, since an edge found on the waveform is a few ns off
meas tran edge1 when clk=$&halfl rise=1
meas tran edge11 when clk=$&halfl rise=11
let period = floor((edge11 - edge1) / 10 * 1e8 + 0.5) * 1e-8

* Every output's three intervals, each four slots long: A_k after its first
* sample (slot k), B_k after its first sample (slot k + 4) and A_k after its
* second (slot k + 8). Slot s starts at 3 periods + s periods.
let release = period / 2
let round1 = 0
let round2 = 0
let valid = 0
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
  let good_from = -1
  let j = 2
  while j >= 0
    let slot = k + 1 + 4 * j
    let t1 = (3 + slot) * period
    let t2 = t1 + 4 * period
    let tm = t1 - 20e-9
    meas tran im find master at=$&tm
    meas tran ihold avg iout from=$&t1 to=$&t2
    let err = abs(ihold / abs(im) - 1) * 100
    echo "output $&k interval $&j from_us $&t1 error_pct $&err"
    if j < 2
      if err > round1
        let round1 = err
      end
    else
      if err > round2
        let round2 = err
      end
    end
    if err <= 1.5
      if good_from = j + 1
        let good_from = j
      end
      if j = 2
        let good_from = 2
      end
    end
    let j = j - 1
  end
  if good_from < 0
    echo "output $&k is not within 1.5 % in its last interval"
    let valid = -1
  else
    let start = (3 + k + 1 + 4 * good_from) * period - release
    if valid >= 0
      if start > valid
        let valid = start
      end
    end
  end
  let k = k + 1
end

let rate_khz = 1e-3 / period
echo "clock_khz = $&rate_khz"
echo "copy_error_round1_pct = $&round1"
echo "copy_error_round2_pct = $&round2"
if valid >= 0
  let valid_us = valid * 1e6
  echo "valid_after_reset_us = $&valid_us"
end
rusage all
.endc
.end
