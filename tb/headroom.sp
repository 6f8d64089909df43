ISECOP saturation headroom of the master path and the memory cells

.param vdd=3.3 vload=1.5
.option method=gear reltol=1e-4 rshunt=1e12

* master path onto the bus, test steering and keeper open
Xref VDDA 0 VBP VBPC VBN VBNC reference
Xdac VDDA 0 VBP VBPC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IDAC trim_dac
Xmir VDDA 0 IDAC VBNC VBPC BUS TEST 0 VDDA 0 master_mirror
VTEST TEST 0 1.0
VDDA VDDA 0 {vdd}

* code pins decoded from one source, as in the dac bench
VCODE CODE 0 14
BT4 TRIM4 0 V = {vdd} * floor((v(CODE) + 0.5) / 16)
BT3 TRIM3 0 V = {vdd} * (floor((v(CODE) + 0.5) / 8) - 2 * floor((v(CODE) + 0.5) / 16))
BT2 TRIM2 0 V = {vdd} * (floor((v(CODE) + 0.5) / 4) - 2 * floor((v(CODE) + 0.5) / 8))
BT1 TRIM1 0 V = {vdd} * (floor((v(CODE) + 0.5) / 2) - 2 * floor((v(CODE) + 0.5) / 4))
BT0 TRIM0 0 V = {vdd} * (floor(v(CODE) + 0.5) - 2 * floor((v(CODE) + 0.5) / 2))

* bank of eight cells in slot 0: A0 samples, B0 to B3 drive, A1 to A3 hold
.subckt phase_pair VDDA ON HIGH LOW
BH HIGH 0 V = v(VDDA) * v(ON)
BL LOW 0 V = v(VDDA) * (1 - v(ON))
.ends phase_pair

XA0 VDDA 0 VBP BUS OUT0 S_A0 SN_A0 S_A0 SN_A0 D_A0 DN_A0 memory_cell
XA1 VDDA 0 VBP BUS OUT1 S_A1 SN_A1 S_A1 SN_A1 D_A1 DN_A1 memory_cell
XA2 VDDA 0 VBP BUS OUT2 S_A2 SN_A2 S_A2 SN_A2 D_A2 DN_A2 memory_cell
XA3 VDDA 0 VBP BUS OUT3 S_A3 SN_A3 S_A3 SN_A3 D_A3 DN_A3 memory_cell
XB0 VDDA 0 VBP BUS OUT0 S_B0 SN_B0 S_B0 SN_B0 D_B0 DN_B0 memory_cell
XB1 VDDA 0 VBP BUS OUT1 S_B1 SN_B1 S_B1 SN_B1 D_B1 DN_B1 memory_cell
XB2 VDDA 0 VBP BUS OUT2 S_B2 SN_B2 S_B2 SN_B2 D_B2 DN_B2 memory_cell
XB3 VDDA 0 VBP BUS OUT3 S_B3 SN_B3 S_B3 SN_B3 D_B3 DN_B3 memory_cell

VSA0 FSA0 0 1
VDA0 FDA0 0 0
XPSA0 VDDA FSA0 S_A0 SN_A0 phase_pair
XPDA0 VDDA FDA0 D_A0 DN_A0 phase_pair
VSA1 FSA1 0 0
VDA1 FDA1 0 0
XPSA1 VDDA FSA1 S_A1 SN_A1 phase_pair
XPDA1 VDDA FDA1 D_A1 DN_A1 phase_pair
VSA2 FSA2 0 0
VDA2 FDA2 0 0
XPSA2 VDDA FSA2 S_A2 SN_A2 phase_pair
XPDA2 VDDA FDA2 D_A2 DN_A2 phase_pair
VSA3 FSA3 0 0
VDA3 FDA3 0 0
XPSA3 VDDA FSA3 S_A3 SN_A3 phase_pair
XPDA3 VDDA FDA3 D_A3 DN_A3 phase_pair
VSB0 FSB0 0 0
VDB0 FDB0 0 1
XPSB0 VDDA FSB0 S_B0 SN_B0 phase_pair
XPDB0 VDDA FDB0 D_B0 DN_B0 phase_pair
VSB1 FSB1 0 0
VDB1 FDB1 0 1
XPSB1 VDDA FSB1 S_B1 SN_B1 phase_pair
XPDB1 VDDA FDB1 D_B1 DN_B1 phase_pair
VSB2 FSB2 0 0
VDB2 FDB2 0 1
XPSB2 VDDA FSB2 S_B2 SN_B2 phase_pair
XPDB2 VDDA FDB2 D_B2 DN_B2 phase_pair
VSB3 FSB3 0 0
VDB3 FDB3 0 1
XPSB3 VDDA FSB3 S_B3 SN_B3 phase_pair
XPDB3 VDDA FDB3 D_B3 DN_B3 phase_pair

* loads behind 10 kOhm
RL0 OUT0 L0 10k
RL1 OUT1 L1 10k
RL2 OUT2 L2 10k
RL3 OUT3 L3 10k
VL0 L0 0 {vload}
VL1 L1 0 {vload}
VL2 L2 0 {vload}
VL3 L3 0 {vload}

* Each hold node is set through 100 MOhm to the voltage that its cell took
* when it sampled, which an operating point cannot keep on C_H. The sampling
* cell's resistor is raised to 1 POhm so that it draws nothing.
RHA0 xa0.g HA0 1e15
RHA1 xa1.g HA1 1e8
RHA2 xa2.g HA2 1e8
RHA3 xa3.g HA3 1e8
RHB0 xb0.g HB0 1e8
RHB1 xb1.g HB1 1e8
RHB2 xb2.g HB2 1e8
RHB3 xb3.g HB3 1e8
VHA0 HA0 0 0
VHA1 HA1 0 0
VHA2 HA2 0 0
VHA3 HA3 0 0
VHB0 HB0 0 0
VHB1 HB1 0 0
VHB2 HB2 0 0
VHB3 HB3 0 0

.control
* Devices that must stay saturated in slot 0. Left out are the start-up leg
* (off or in triode once the core runs), every switch (the DAC's leg steering,
* the test steering, the keeper and each cell's gate switch, dummy and
* steering), the keeper's diode (no current while PARK is low) and the cells
* A1 to A3, whose memory device, cascode and regulator carry no current while
* they hold. PSP reports vds and vdss of a pMOS as source to drain.
set nmos = ( xref.xmn1 xref.xmn8 xref.xmnc1 xref.xmnc8 xref.xmnb xref.xmnb2 )
set nmos = ( $nmos xmir.xmn1 xmir.xmnc1 xmir.xmn2 xmir.xmnc2 )
set pmos = ( xref.xmp1 xref.xmp8 xref.xmpc1 xref.xmpc8 xref.xmpb xref.xmpb2 )
set pmos = ( $pmos xdac.xmp56 xdac.xmc56 xdac.xmp16 xdac.xmc16 xdac.xmp8 xdac.xmc8 )
set pmos = ( $pmos xdac.xmp4 xdac.xmc4 xdac.xmp2 xdac.xmc2 xdac.xmp1 xdac.xmc1 )
set pmos = ( $pmos xmir.xmp1 xmir.xmpc1 xmir.xmp2 xmir.xmpc2 )
set active = ( a0 b0 b1 b2 b3 )
foreach cell $active
  set nmos = ( $nmos x{$cell}.xcore.xmm x{$cell}.xcore.xmc x{$cell}.xreg.xma )
  set pmos = ( $pmos x{$cell}.xreg.xmal )
end

* Vectors live in the plot of the analysis that made them, so every figure
* that outlasts an operating point is kept as a variable.

* code nearest 1.03 uA, the most that a trimmed part carries, from the unit
* current at code 14 and checked against both neighbours
op
let guess = floor(1.03e-6 / (@n.xmir.xmpc2.nsg13_hv_pmos[ids] / 70) - 56 + 0.5)
if guess < 0
  let guess = 0
end
if guess > 31
  let guess = 31
end
set guess = "$&guess"
set high_code = $guess
set best_error = 1
foreach step -1 0 1
  let code = $guess + $step
  if code >= 0 & code <= 31
    alter VCODE dc = $&code
    op
    let error = abs(@n.xmir.xmpc2.nsg13_hv_pmos[ids] - 1.03e-6)
    if error < $best_error
      set high_code = "$&code"
      set best_error = "$&error"
    end
  end
end
echo "high_code = $high_code"
set codes = ( 14 )
if $high_code <> 14
  set codes = ( 14 $high_code )
end

set worst = 1e6
set worst_device = none
foreach code $codes
  alter VCODE dc = $code

  * A0 samples, and its gate voltage is held on every other cell
  alter VSA0 dc = 1
  alter RHA0 = 1e15
  op
  let vgate = v(xa0.g)
  foreach cell a0 a1 a2 a3 b0 b1 b2 b3
    alter vh{$cell} dc = $&vgate
  end

  * each driving cell samples in turn for its own held voltage
  alter VSA0 dc = 0
  alter RHA0 = 1e8
  foreach cell b0 b1 b2 b3
    alter vd{$cell} dc = 0
    alter vs{$cell} dc = 1
    alter rh{$cell} = 1e15
    op
    let vgate = v(x{$cell}.g)
    alter vh{$cell} dc = $&vgate
    alter rh{$cell} = 1e8
    alter vs{$cell} dc = 0
    alter vd{$cell} dc = 1
  end

  * slot 0 state
  alter VSA0 dc = 1
  alter RHA0 = 1e15
  op
  let master = @n.xmir.xmpc2.nsg13_hv_pmos[ids] * 1e6
  echo "master_code{$code}_ua = $&master"
  let code_worst = 1e6
  set code_device = none
  foreach dev $nmos
    let vds = @n.{$dev}.nsg13_hv_nmos[vds]
    let vdsat = @n.{$dev}.nsg13_hv_nmos[vdss]
    let margin = (vds - vdsat) * 1000
    echo "$dev at code $code: $&margin mV over vdsat, vds $&vds V, vdsat $&vdsat V"
    if margin < code_worst
      let code_worst = margin
      set code_device = $dev
    end
  end
  foreach dev $pmos
    let vds = @n.{$dev}.nsg13_hv_pmos[vds]
    let vdsat = @n.{$dev}.nsg13_hv_pmos[vdss]
    let margin = (vds - vdsat) * 1000
    echo "$dev at code $code: $&margin mV over vdsat, vds $&vds V, vdsat $&vdsat V"
    if margin < code_worst
      let code_worst = margin
      set code_device = $dev
    end
  end
  echo "headroom_code{$code}_mv = $&code_worst"
  echo "least headroom at code $code in $code_device"
  if code_worst < $worst
    set worst = "$&code_worst"
    set worst_device = $code_device
  end
end
echo "headroom_mv = $worst"
echo "least headroom in $worst_device"
.endc
.end
