ISECOP sequencer as kit transistors through one round, its wrap and a test request

.param vddl=1.2
* The kit's flops settle in the wrong state, or the run stops with timestep too
* small, when a time step spans their switching. The truncation error is held
* tight and VSTEPS and VINPUTS put time points 1 ns apart through every input
* edge. trtol 2 and time points 2 ns apart each failed at tt, and reltol 3e-3
* failed at ff, -40 C and 3.6 V. Sparse's pivot order at ss filled the matrix
* ten times over and doubled the run, so KLU solves it.
.option method=gear trtol=1 klu

* input of one level shifter in phase_generator and its wire
.subckt shifter_input IN VDDL VSS
XLP INN IN VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u
XLN INN IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN1 VSS IN VSS VSS sg13_hv_nmos w=2u l=0.6u
XN2 VSS INN VSS VSS sg13_hv_nmos w=2u l=0.6u
XW IN VSS cparasitic c=20f
.ends shifter_input

Xseq VDDL 0 CLK RST_N TEST_EN
+ SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 SAMPLE4 SAMPLE5 SAMPLE6 SAMPLE7
+ DRIVE0 DRIVE1 DRIVE2 DRIVE3 TEST VALID sequencer

* supply
VDDL VDDL 0 {vddl}

* clock, reset and test request through 1 kOhm with 5 ns edges
* rising CLK edges at n * 10 us, RST_N released at 2.5 us, TEST_EN high for
* one period from 57.5 us, so that test takes the sixth slot after reset alone
VCLK CLKS 0 PULSE(0 {vddl} 9.995u 5n 5n 4.995u 10u)
RCLK CLKS CLK 1k
VRST RSTS 0 PWL(0 0 2.5u 0 2.505u {vddl})
RRST RSTS RST_N 1k
VTEN TENS 0 PWL(0 0 57.5u 0 57.505u {vddl} 67.5u {vddl} 67.505u 0)
RTEN TENS TEST_EN 1k

* time points through every input edge, drive nothing
VSTEPS STEPS 0 PWL(0 0 1n 0 2n 0 3n 0 4996n 0 4997n 0 4998n 0 4999n 0 5000n 0 5001n 0 5002n 0 5003n 0
+ 9996n 0 9997n 0 9998n 0 9999n 0 10u 0) r=0
VINPUTS INPUTS 0 PWL(0 0 2499n 0 2500n 0 2501n 0 2502n 0 2503n 0 2504n 0 2505n 0 2506n 0 2507n 0
+ 57499n 0 57500n 0 57501n 0 57502n 0 57503n 0 57504n 0 57505n 0 57506n 0 57507n 0
+ 67499n 0 67500n 0 67501n 0 67502n 0 67503n 0 67504n 0 67505n 0 67506n 0 67507n 0)

* loads, the next stage
XLS0 SAMPLE0 VDDL 0 shifter_input
XLS1 SAMPLE1 VDDL 0 shifter_input
XLS2 SAMPLE2 VDDL 0 shifter_input
XLS3 SAMPLE3 VDDL 0 shifter_input
XLS4 SAMPLE4 VDDL 0 shifter_input
XLS5 SAMPLE5 VDDL 0 shifter_input
XLS6 SAMPLE6 VDDL 0 shifter_input
XLS7 SAMPLE7 VDDL 0 shifter_input
XLD0 DRIVE0 VDDL 0 shifter_input
XLD1 DRIVE1 VDDL 0 shifter_input
XLD2 DRIVE2 VDDL 0 shifter_input
XLD3 DRIVE3 VDDL 0 shifter_input
XLT TEST VDDL 0 shifter_input
XLV VALID VDDL 0 shifter_input

.control
save v(VDDL) v(CLK) v(TEST_EN) v(TEST) v(VALID) VDDL#branch
save v(SAMPLE0) v(SAMPLE1) v(SAMPLE2) v(SAMPLE3) v(SAMPLE4) v(SAMPLE5) v(SAMPLE6) v(SAMPLE7)
save v(DRIVE0) v(DRIVE1) v(DRIVE2) v(DRIVE3)
tran 100n 124u 0 1u
rusage all

* expected slots: the cell sampled (8 for none), the slot whose drive pattern
* holds and test; slot 0 is reset, slots 1 and 2 are the reset synchroniser,
* slot 8 is test and slot 12 is the wrap, which the run ends 4 us into; VALID
* is expected high where exactly one of SAMPLE and TEST is
compose sampled values 8 8 8 0 1 2 3 4 8 5 6 7 0
compose pattern values 0 0 0 0 1 2 3 4 5 5 6 7 0
compose testing values 0 0 0 0 0 0 0 0 1 0 0 0 0
let slots = length(sampled)
let supply = v(VDDL)[0]
let half = supply / 2

* passes are counted, so a failed measurement is an error
let checks = 1
let passes = 0
let stop = 124e-6
if time[length(time) - 1] > stop - 1e-9
  let passes = 1
end

let index = 0
foreach line SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 SAMPLE4 SAMPLE5 SAMPLE6 SAMPLE7 DRIVE0 DRIVE1 DRIVE2 DRIVE3 TEST VALID
  let before = 0
  let rises = 0
  let falls = 0
  let dips = 0
  let flag = v($line) gt half
  let low = 1 - flag
  let steps = length(flag)
  let n = 0
  while n < slots
    * expected level in slot n
    if index < 8
      let want = sampled[n] eq index
    end
    if index > 7 and index < 12
      let age = (pattern[n] - index + 16) % 8
      let want = (age ge 1) and (age le 4)
    end
    if index = 12
      let want = testing[n]
    end
    if index = 13
      let want = ((sampled[n] lt 8) + testing[n]) eq 1
    end

    * level just after the slot's edge and at its end
    let early = n * 10e-6 + 0.5e-6
    let late = (n + 1) * 10e-6 - 200e-9
    if late > stop
      let late = stop - 100e-9
    end
    let level = -1
    meas tran level find v($line) at=$&early
    let good = (want and (level gt 0.9 * supply)) or (not want and (level gt -0.5) and (level lt 0.1 * supply))
    let checks = checks + 1
    let passes = passes + good
    let level = -1
    meas tran level find v($line) at=$&late
    let good = (want and (level gt 0.9 * supply)) or (not want and (level gt -0.5) and (level lt 0.1 * supply))
    let checks = checks + 1
    let passes = passes + good

    * a change must follow its clock edge within 20 ns
    if n > 0 and want <> before
      let edge = n * 10e-6 - 2.5e-9
      let start = edge - 0.5e-6
      let crossing = -1
      meas tran crossing when v($line)=$&half cross=1 from=$&start
      let delay = crossing - edge
      let checks = checks + 1
      if delay > 0 and delay < 20e-9
        let passes = passes + 1
      end
      let rises = rises + want
      let falls = falls + before
    end

    * VALID is decoded from several flops, so it may dip at a boundary where
    * it stays high, for under 1 ns
    if index = 13 and n > 0 and want and before
      let start = n * 10e-6 - 0.5e-6
      let finish = n * 10e-6 + 0.5e-6
      let dip = -1
      meas tran dip integ low from=$&start to=$&finish
      let checks = checks + 1
      if dip ge 0 and dip lt 1e-9
        let passes = passes + 1
      end
      let inside = (time[1,steps-1] gt start) * (time[1,steps-1] lt finish)
      let dips = dips + mean((flag[1,steps-1] lt flag[0,steps-2]) * inside) * (steps - 1)
    end
    let before = want
    let n = n + 1
  end

  * no other edges on the line but those dips
  let up = mean(flag[1,steps-1] gt flag[0,steps-2]) * (steps - 1)
  let down = mean(flag[1,steps-1] lt flag[0,steps-2]) * (steps - 1)
  let checks = checks + 1
  if abs(up - rises - dips) < 0.5 and abs(down - falls - dips) < 0.5
    let passes = passes + 1
  end
  let index = index + 1
end

let schedule_errors = checks - passes
echo "schedule_checks = $&checks"
echo "schedule_errors = $&schedule_errors"

meas tran supply_average avg VDDL#branch from=10u to=124u
let supply_ua = abs(supply_average) * 1e6
echo "supply_ua = $&supply_ua"
.endc

.end
