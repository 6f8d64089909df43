ISECOP level shifters: skew between all fourteen, and their order on a VDDL ramp

.param vdd=3.3 vddl=1.2
.option method=gear reltol=1e-4
.include spice/phase_generator.spice

* supplies
vvdda VDDA 0 {vdd}
vvddl VDDL 0 pwl(0 {vddl} 300n {vddl} 310n 0 1u 0 101u {vddl})

* one input for every shifter, through 1 kOhm as from the sequencer
* The input follows VDDL, as a flop output would, and is high through the ramp.
vin in_src 0 pwl(0 0 20n 0 21n 1 120n 1 121n 0 250n 0 251n 1)
bin in_line 0 v = v(in_src) * v(VDDL)
vreset reset 0 pwl(0 0 400n 0 401n {vdd} 900n {vdd} 901n 0)
venable enable 0 {vdd}

xs0 VDDA VDDL 0 in0 s0 s0_n reset level_shifter
xs1 VDDA VDDL 0 in1 s1 s1_n reset level_shifter
xs2 VDDA VDDL 0 in2 s2 s2_n reset level_shifter
xs3 VDDA VDDL 0 in3 s3 s3_n reset level_shifter
xs4 VDDA VDDL 0 in4 s4 s4_n reset level_shifter
xs5 VDDA VDDL 0 in5 s5 s5_n reset level_shifter
xs6 VDDA VDDL 0 in6 s6 s6_n reset level_shifter
xs7 VDDA VDDL 0 in7 s7 s7_n reset level_shifter
xs8 VDDA VDDL 0 in8 s8 s8_n reset level_shifter
xs9 VDDA VDDL 0 in9 s9 s9_n reset level_shifter win=1u
xs10 VDDA VDDL 0 in10 s10 s10_n enable drive_shifter
xs11 VDDA VDDL 0 in11 s11 s11_n enable drive_shifter
xs12 VDDA VDDL 0 in12 s12 s12_n enable drive_shifter
xs13 VDDA VDDL 0 in13 s13 s13_n enable drive_shifter

r0 in_line in0 1k
r1 in_line in1 1k
r2 in_line in2 1k
r3 in_line in3 1k
r4 in_line in4 1k
r5 in_line in5 1k
r6 in_line in6 1k
r7 in_line in7 1k
r8 in_line in8 1k
r9 in_line in9 1k
r10 in_line in10 1k
r11 in_line in11 1k
r12 in_line in12 1k
r13 in_line in13 1k

* loads as in the phase generator: two or three gates and a short track
c0 s0 0 5f
c1 s1 0 5f
c2 s2 0 5f
c3 s3 0 5f
c4 s4 0 5f
c5 s5 0 5f
c6 s6 0 5f
c7 s7 0 5f
c8 s8 0 5f
c9 s9 0 5f
c10 s10 0 5f
c11 s11 0 5f
c12 s12 0 5f
c13 s13 0 5f
c0n s0_n 0 5f
c1n s1_n 0 5f
c2n s2_n 0 5f
c3n s3_n 0 5f
c4n s4_n 0 5f
c5n s5_n 0 5f
c6n s6_n 0 5f
c7n s7_n 0 5f
c8n s8_n 0 5f
c9n s9_n 0 5f
c10n s10_n 0 5f
c11n s11_n 0 5f
c12n s12_n 0 5f
c13n s13_n 0 5f

.ic v(s0)=0 v(s1)=0 v(s2)=0 v(s3)=0 v(s4)=0 v(s5)=0 v(s6)=0 v(s7)=0 v(s8)=0
+ v(s9)=0 v(s10)=0 v(s11)=0 v(s12)=0 v(s13)=0
+ v(s0_n)={vdd} v(s1_n)={vdd} v(s2_n)={vdd} v(s3_n)={vdd} v(s4_n)={vdd}
+ v(s5_n)={vdd} v(s6_n)={vdd} v(s7_n)={vdd} v(s8_n)={vdd} v(s9_n)={vdd}
+ v(s10_n)={vdd} v(s11_n)={vdd} v(s12_n)={vdd} v(s13_n)={vdd}

.control
save VDDA VDDL in0 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13
tran 1n 101u 0 100n uic
let half = mean(v(VDDA)) / 2
let halfl = v(VDDL)[0] / 2

* delay of every shifter at its rising and falling input edge
let slowest = 0
let fastest = 1
let k = 0
while k < 14
  foreach edge rise fall
    let d = -1
    meas tran d trig v(in0) val=$&halfl $edge=1 targ v(s$&k) val=$&half $edge=1
    if d < 0
      let slowest = 1
    end
    if d > slowest
      let slowest = d
    end
    if d < fastest
      let fastest = d
    end
  end
  let k = k + 1
end
let skew_ns = (slowest - fastest) * 1e9
let slowest_ns = slowest * 1e9
echo "shifter_skew_ns = $&skew_ns"
echo "shifter_delay_max_ns = $&slowest_ns"

* VDDL at which each shifter leaves its reset state on the ramp
* The DRIVE shifters have no reset and keep their state. VALID (xs9) must flip
* last, so that it admits nothing before the line of
* the sampling cell is up.
let others = 0
let k = 0
while k < 10
  let t = -1
  meas tran t when v(s$&k)=$&half rise=1 from=1u
  let v_flip = -1
  if t > 0
    meas tran v_flip find v(VDDL) at=$&t
  end
  if k = 9
    let valid_flip = v_flip
  else
    if v_flip < 0
      let others = 10
    end
    if v_flip > others
      let others = v_flip
    end
  end
  echo "flip $&k vddl_v $&v_flip"
  let k = k + 1
end
let valid_margin_mv = (valid_flip - others) * 1e3
if valid_flip < 0
  let valid_margin_mv = -1e3
end
echo "valid_flip_margin_mv = $&valid_margin_mv"
rusage all
.endc
.end
