ISECOP copier bank alone through two refresh rounds, at both ends of the phase timing

.param vdd=3.3 vload=1.5
* reltol stays at 1e-4 as in the macro bench, because the Newton tolerance on a
* held gate is copy error, and gear is kept against ringing at the handovers.
.option method=gear reltol=1e-4 rshunt=1e12

* bank under test, Xbank on one line so that signoff renames the hold nodes of
* the .ic below once the bank is extracted
.include spice/copier_bank.spice
.include spice/memory_cell.spice
Xbank VDDA 0 VBP BUS OUT0 OUT1 OUT2 OUT3 PG_A0 PG_A0_N PB_A0 PB_A0_N PO_A0 PO_A0_N PG_A1 PG_A1_N PB_A1 PB_A1_N PO_A1 PO_A1_N PG_A2 PG_A2_N PB_A2 PB_A2_N PO_A2 PO_A2_N PG_A3 PG_A3_N PB_A3 PB_A3_N PO_A3 PO_A3_N PG_B0 PG_B0_N PB_B0 PB_B0_N PO_B0 PO_B0_N PG_B1 PG_B1_N PB_B1 PB_B1_N PO_B1 PO_B1_N PG_B2 PG_B2_N PB_B2 PB_B2_N PO_B2 PO_B2_N PG_B3 PG_B3_N PB_B3 PB_B3_N PO_B3 PO_B3_N copier_bank

* supply
VDDA VDDA 0 {vdd}

* VBP from the reference's core pMOS, fed with the core current
* gmid pmos L=70.0 table, gm/ID 7, as XMP8 of spice/reference.spice
IBP VBP 0 1u
XMBP VBP VBP VDDA VDDA sg13_hv_pmos w=70u l=70u ng=70
XWVBP VBP 0 cparasitic c=50f

* master at BUS
* 1.00 uA is the trim target, which code 14 gives at tt (1.002 uA into a
* sampling cell, BUS at 1.013 V). The same point gives 0.754 uA at ss and
* 1.305 uA at ff, whose temperatures are not the trim's 27 C. The output
* resistance and capacitance at BUS, with the keeper open and BUS held where a
* sampling cell holds it, come from python3 -m isecop.master_port:
*   tt 135 GOhm 4.79 fF, ss 142 GOhm 4.96 fF, ff 58 GOhm 4.69 fF.
* The least resistance and the most capacitance stand at every corner. 58 GOhm
* at 1 V takes 17 pA, 0.002 % of the master, so the spread moves no figure.
.param imaster=1u rbus=58e9 cbus=4.96f
IMASTER VDDA BUS {imaster}
RMASTER VDDA BUS {rbus}
XCMASTER BUS 0 cparasitic c={cbus}

* bus keeper
* The source has no compliance limit, so BUS needs a sink whenever no cell
* holds it, in reset and in every BUS gap, or it runs away. The mirror's own
* keeper is copied here at its sizes and driven by PARK, so BUS parks on a
* memory-sized diode as in the macro.
* switch table, nmos L 0.6
XKS BUS PARK KD 0 sg13_hv_nmos w=1u l=0.6u
* gmid nmos L=7.5 table, gm/ID 4.8 at 1 uA, as the memory device
XKD KD KD 0 0 sg13_hv_nmos w=1u l=7.5u

* phase lines
* Edges follow the phase generator's order at tt (isecop/model.py, phase_edges),
* one gate delay of 0.5 ns a step. Slot s starts at 30 us + s * 10 us, as after
* the macro's reset synchroniser, and its phases move 5 ns later. gap is the
* BUS gap from the outgoing steering open to the incoming one closed, overlap
* the make-before-break overlap of a pair's output steerings.
.param slot=10u first=30u lead=5n step=0.5n edge=0.5n park_lead=0.8n
.param gap=10n overlap=0

* keeper on from reset, off from just before each closing to the next boundary
VPARK PARK_S 0 PULSE({vdd} 0 {first+lead+2*step+gap-park_lead} {edge} {edge} {slot+3*step+park_lead-gap-edge} {slot})

* A0, samples in slot 0 of each round
VPB_A0 PB_A0_S 0 PULSE(0 {vdd} {first+lead+2*step+gap} {edge} {edge} {slot-gap-edge} {8*slot})
VPB_A0_N PB_A0_N_S 0 PULSE({vdd} 0 {first+lead+3*step+gap} {edge} {edge} {slot-gap-edge} {8*slot})
VPG_A0_N PG_A0_N_S 0 PULSE({vdd} 0 {first+lead+3*step+gap} {edge} {edge} {slot-3*step-gap-edge} {8*slot})
VPG_A0 PG_A0_S 0 PULSE(0 {vdd} {first+lead+4*step+gap} {edge} {edge} {slot-3*step-gap-edge} {8*slot})

* A1, samples in slot 1 of each round
VPB_A1 PB_A1_S 0 PULSE(0 {vdd} {first+1*slot+lead+2*step+gap} {edge} {edge} {slot-gap-edge} {8*slot})
VPB_A1_N PB_A1_N_S 0 PULSE({vdd} 0 {first+1*slot+lead+3*step+gap} {edge} {edge} {slot-gap-edge} {8*slot})
VPG_A1_N PG_A1_N_S 0 PULSE({vdd} 0 {first+1*slot+lead+3*step+gap} {edge} {edge} {slot-3*step-gap-edge} {8*slot})
VPG_A1 PG_A1_S 0 PULSE(0 {vdd} {first+1*slot+lead+4*step+gap} {edge} {edge} {slot-3*step-gap-edge} {8*slot})

* A2, samples in slot 2 of each round
VPB_A2 PB_A2_S 0 PULSE(0 {vdd} {first+2*slot+lead+2*step+gap} {edge} {edge} {slot-gap-edge} {8*slot})
VPB_A2_N PB_A2_N_S 0 PULSE({vdd} 0 {first+2*slot+lead+3*step+gap} {edge} {edge} {slot-gap-edge} {8*slot})
VPG_A2_N PG_A2_N_S 0 PULSE({vdd} 0 {first+2*slot+lead+3*step+gap} {edge} {edge} {slot-3*step-gap-edge} {8*slot})
VPG_A2 PG_A2_S 0 PULSE(0 {vdd} {first+2*slot+lead+4*step+gap} {edge} {edge} {slot-3*step-gap-edge} {8*slot})

* A3, samples in slot 3 of each round
VPB_A3 PB_A3_S 0 PULSE(0 {vdd} {first+3*slot+lead+2*step+gap} {edge} {edge} {slot-gap-edge} {8*slot})
VPB_A3_N PB_A3_N_S 0 PULSE({vdd} 0 {first+3*slot+lead+3*step+gap} {edge} {edge} {slot-gap-edge} {8*slot})
VPG_A3_N PG_A3_N_S 0 PULSE({vdd} 0 {first+3*slot+lead+3*step+gap} {edge} {edge} {slot-3*step-gap-edge} {8*slot})
VPG_A3 PG_A3_S 0 PULSE(0 {vdd} {first+3*slot+lead+4*step+gap} {edge} {edge} {slot-3*step-gap-edge} {8*slot})

* B0, samples in slot 4 of each round
VPB_B0 PB_B0_S 0 PULSE(0 {vdd} {first+4*slot+lead+2*step+gap} {edge} {edge} {slot-gap-edge} {8*slot})
VPB_B0_N PB_B0_N_S 0 PULSE({vdd} 0 {first+4*slot+lead+3*step+gap} {edge} {edge} {slot-gap-edge} {8*slot})
VPG_B0_N PG_B0_N_S 0 PULSE({vdd} 0 {first+4*slot+lead+3*step+gap} {edge} {edge} {slot-3*step-gap-edge} {8*slot})
VPG_B0 PG_B0_S 0 PULSE(0 {vdd} {first+4*slot+lead+4*step+gap} {edge} {edge} {slot-3*step-gap-edge} {8*slot})

* B1, samples in slot 5 of each round
VPB_B1 PB_B1_S 0 PULSE(0 {vdd} {first+5*slot+lead+2*step+gap} {edge} {edge} {slot-gap-edge} {8*slot})
VPB_B1_N PB_B1_N_S 0 PULSE({vdd} 0 {first+5*slot+lead+3*step+gap} {edge} {edge} {slot-gap-edge} {8*slot})
VPG_B1_N PG_B1_N_S 0 PULSE({vdd} 0 {first+5*slot+lead+3*step+gap} {edge} {edge} {slot-3*step-gap-edge} {8*slot})
VPG_B1 PG_B1_S 0 PULSE(0 {vdd} {first+5*slot+lead+4*step+gap} {edge} {edge} {slot-3*step-gap-edge} {8*slot})

* B2, samples in slot 6 of each round
VPB_B2 PB_B2_S 0 PULSE(0 {vdd} {first+6*slot+lead+2*step+gap} {edge} {edge} {slot-gap-edge} {8*slot})
VPB_B2_N PB_B2_N_S 0 PULSE({vdd} 0 {first+6*slot+lead+3*step+gap} {edge} {edge} {slot-gap-edge} {8*slot})
VPG_B2_N PG_B2_N_S 0 PULSE({vdd} 0 {first+6*slot+lead+3*step+gap} {edge} {edge} {slot-3*step-gap-edge} {8*slot})
VPG_B2 PG_B2_S 0 PULSE(0 {vdd} {first+6*slot+lead+4*step+gap} {edge} {edge} {slot-3*step-gap-edge} {8*slot})

* B3, samples in slot 7 of each round
VPB_B3 PB_B3_S 0 PULSE(0 {vdd} {first+7*slot+lead+2*step+gap} {edge} {edge} {slot-gap-edge} {8*slot})
VPB_B3_N PB_B3_N_S 0 PULSE({vdd} 0 {first+7*slot+lead+3*step+gap} {edge} {edge} {slot-gap-edge} {8*slot})
VPG_B3_N PG_B3_N_S 0 PULSE({vdd} 0 {first+7*slot+lead+3*step+gap} {edge} {edge} {slot-3*step-gap-edge} {8*slot})
VPG_B3 PG_B3_S 0 PULSE(0 {vdd} {first+7*slot+lead+4*step+gap} {edge} {edge} {slot-3*step-gap-edge} {8*slot})

* pair 0, A0 drives from slot 1 and B0 from slot 5
VPO_A0 PO_A0_S 0 PULSE(0 {vdd} {first+1*slot+lead+5*step} {edge} {edge} {4*slot+overlap-edge} {8*slot})
VPO_A0_N PO_A0_N_S 0 PULSE({vdd} 0 {first+1*slot+lead+4*step} {edge} {edge} {4*slot+overlap-edge} {8*slot})
VPO_B0 PO_B0_S 0 PULSE({vdd} 0 {first+1*slot+lead+5*step+overlap} {edge} {edge} {4*slot-overlap-edge} {8*slot})
VPO_B0_N PO_B0_N_S 0 PULSE(0 {vdd} {first+1*slot+lead+4*step+overlap} {edge} {edge} {4*slot-overlap-edge} {8*slot})

* pair 1, A1 drives from slot 2 and B1 from slot 6
VPO_A1 PO_A1_S 0 PULSE(0 {vdd} {first+2*slot+lead+5*step} {edge} {edge} {4*slot+overlap-edge} {8*slot})
VPO_A1_N PO_A1_N_S 0 PULSE({vdd} 0 {first+2*slot+lead+4*step} {edge} {edge} {4*slot+overlap-edge} {8*slot})
VPO_B1 PO_B1_S 0 PULSE({vdd} 0 {first+2*slot+lead+5*step+overlap} {edge} {edge} {4*slot-overlap-edge} {8*slot})
VPO_B1_N PO_B1_N_S 0 PULSE(0 {vdd} {first+2*slot+lead+4*step+overlap} {edge} {edge} {4*slot-overlap-edge} {8*slot})

* pair 2, A2 drives from slot 3 and B2 from slot 7
VPO_A2 PO_A2_S 0 PULSE(0 {vdd} {first+3*slot+lead+5*step} {edge} {edge} {4*slot+overlap-edge} {8*slot})
VPO_A2_N PO_A2_N_S 0 PULSE({vdd} 0 {first+3*slot+lead+4*step} {edge} {edge} {4*slot+overlap-edge} {8*slot})
VPO_B2 PO_B2_S 0 PULSE({vdd} 0 {first+3*slot+lead+5*step+overlap} {edge} {edge} {4*slot-overlap-edge} {8*slot})
VPO_B2_N PO_B2_N_S 0 PULSE(0 {vdd} {first+3*slot+lead+4*step+overlap} {edge} {edge} {4*slot-overlap-edge} {8*slot})

* pair 3, A3 drives from slot 4 and B3 from slot 8
VPO_A3 PO_A3_S 0 PULSE(0 {vdd} {first+4*slot+lead+5*step} {edge} {edge} {4*slot+overlap-edge} {8*slot})
VPO_A3_N PO_A3_N_S 0 PULSE({vdd} 0 {first+4*slot+lead+4*step} {edge} {edge} {4*slot+overlap-edge} {8*slot})
VPO_B3 PO_B3_S 0 PULSE({vdd} 0 {first+4*slot+lead+5*step+overlap} {edge} {edge} {4*slot-overlap-edge} {8*slot})
VPO_B3_N PO_B3_N_S 0 PULSE(0 {vdd} {first+4*slot+lead+4*step+overlap} {edge} {edge} {4*slot-overlap-edge} {8*slot})

* generator output resistance and wire load on every line
RPG_A0 PG_A0_S PG_A0 1k
XWPG_A0 PG_A0 0 cparasitic c=20f
RPG_A0_N PG_A0_N_S PG_A0_N 1k
XWPG_A0_N PG_A0_N 0 cparasitic c=20f
RPB_A0 PB_A0_S PB_A0 1k
XWPB_A0 PB_A0 0 cparasitic c=20f
RPB_A0_N PB_A0_N_S PB_A0_N 1k
XWPB_A0_N PB_A0_N 0 cparasitic c=20f
RPO_A0 PO_A0_S PO_A0 1k
XWPO_A0 PO_A0 0 cparasitic c=20f
RPO_A0_N PO_A0_N_S PO_A0_N 1k
XWPO_A0_N PO_A0_N 0 cparasitic c=20f
RPG_A1 PG_A1_S PG_A1 1k
XWPG_A1 PG_A1 0 cparasitic c=20f
RPG_A1_N PG_A1_N_S PG_A1_N 1k
XWPG_A1_N PG_A1_N 0 cparasitic c=20f
RPB_A1 PB_A1_S PB_A1 1k
XWPB_A1 PB_A1 0 cparasitic c=20f
RPB_A1_N PB_A1_N_S PB_A1_N 1k
XWPB_A1_N PB_A1_N 0 cparasitic c=20f
RPO_A1 PO_A1_S PO_A1 1k
XWPO_A1 PO_A1 0 cparasitic c=20f
RPO_A1_N PO_A1_N_S PO_A1_N 1k
XWPO_A1_N PO_A1_N 0 cparasitic c=20f
RPG_A2 PG_A2_S PG_A2 1k
XWPG_A2 PG_A2 0 cparasitic c=20f
RPG_A2_N PG_A2_N_S PG_A2_N 1k
XWPG_A2_N PG_A2_N 0 cparasitic c=20f
RPB_A2 PB_A2_S PB_A2 1k
XWPB_A2 PB_A2 0 cparasitic c=20f
RPB_A2_N PB_A2_N_S PB_A2_N 1k
XWPB_A2_N PB_A2_N 0 cparasitic c=20f
RPO_A2 PO_A2_S PO_A2 1k
XWPO_A2 PO_A2 0 cparasitic c=20f
RPO_A2_N PO_A2_N_S PO_A2_N 1k
XWPO_A2_N PO_A2_N 0 cparasitic c=20f
RPG_A3 PG_A3_S PG_A3 1k
XWPG_A3 PG_A3 0 cparasitic c=20f
RPG_A3_N PG_A3_N_S PG_A3_N 1k
XWPG_A3_N PG_A3_N 0 cparasitic c=20f
RPB_A3 PB_A3_S PB_A3 1k
XWPB_A3 PB_A3 0 cparasitic c=20f
RPB_A3_N PB_A3_N_S PB_A3_N 1k
XWPB_A3_N PB_A3_N 0 cparasitic c=20f
RPO_A3 PO_A3_S PO_A3 1k
XWPO_A3 PO_A3 0 cparasitic c=20f
RPO_A3_N PO_A3_N_S PO_A3_N 1k
XWPO_A3_N PO_A3_N 0 cparasitic c=20f
RPG_B0 PG_B0_S PG_B0 1k
XWPG_B0 PG_B0 0 cparasitic c=20f
RPG_B0_N PG_B0_N_S PG_B0_N 1k
XWPG_B0_N PG_B0_N 0 cparasitic c=20f
RPB_B0 PB_B0_S PB_B0 1k
XWPB_B0 PB_B0 0 cparasitic c=20f
RPB_B0_N PB_B0_N_S PB_B0_N 1k
XWPB_B0_N PB_B0_N 0 cparasitic c=20f
RPO_B0 PO_B0_S PO_B0 1k
XWPO_B0 PO_B0 0 cparasitic c=20f
RPO_B0_N PO_B0_N_S PO_B0_N 1k
XWPO_B0_N PO_B0_N 0 cparasitic c=20f
RPG_B1 PG_B1_S PG_B1 1k
XWPG_B1 PG_B1 0 cparasitic c=20f
RPG_B1_N PG_B1_N_S PG_B1_N 1k
XWPG_B1_N PG_B1_N 0 cparasitic c=20f
RPB_B1 PB_B1_S PB_B1 1k
XWPB_B1 PB_B1 0 cparasitic c=20f
RPB_B1_N PB_B1_N_S PB_B1_N 1k
XWPB_B1_N PB_B1_N 0 cparasitic c=20f
RPO_B1 PO_B1_S PO_B1 1k
XWPO_B1 PO_B1 0 cparasitic c=20f
RPO_B1_N PO_B1_N_S PO_B1_N 1k
XWPO_B1_N PO_B1_N 0 cparasitic c=20f
RPG_B2 PG_B2_S PG_B2 1k
XWPG_B2 PG_B2 0 cparasitic c=20f
RPG_B2_N PG_B2_N_S PG_B2_N 1k
XWPG_B2_N PG_B2_N 0 cparasitic c=20f
RPB_B2 PB_B2_S PB_B2 1k
XWPB_B2 PB_B2 0 cparasitic c=20f
RPB_B2_N PB_B2_N_S PB_B2_N 1k
XWPB_B2_N PB_B2_N 0 cparasitic c=20f
RPO_B2 PO_B2_S PO_B2 1k
XWPO_B2 PO_B2 0 cparasitic c=20f
RPO_B2_N PO_B2_N_S PO_B2_N 1k
XWPO_B2_N PO_B2_N 0 cparasitic c=20f
RPG_B3 PG_B3_S PG_B3 1k
XWPG_B3 PG_B3 0 cparasitic c=20f
RPG_B3_N PG_B3_N_S PG_B3_N 1k
XWPG_B3_N PG_B3_N 0 cparasitic c=20f
RPB_B3 PB_B3_S PB_B3 1k
XWPB_B3 PB_B3 0 cparasitic c=20f
RPB_B3_N PB_B3_N_S PB_B3_N 1k
XWPB_B3_N PB_B3_N 0 cparasitic c=20f
RPO_B3 PO_B3_S PO_B3 1k
XWPO_B3 PO_B3 0 cparasitic c=20f
RPO_B3_N PO_B3_N_S PO_B3_N 1k
XWPO_B3_N PO_B3_N 0 cparasitic c=20f
RPARK PARK_S PARK 1k
XWPARK PARK 0 cparasitic c=20f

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

* every cell starts discharged, as after power-up
.ic v(xbank.xa0.g)=0 v(xbank.xa1.g)=0 v(xbank.xa2.g)=0 v(xbank.xa3.g)=0
+ v(xbank.xb0.g)=0 v(xbank.xb1.g)=0 v(xbank.xb2.g)=0 v(xbank.xb3.g)=0
+ v(xbank.xa0.x)=0 v(xbank.xa1.x)=0 v(xbank.xa2.x)=0 v(xbank.xa3.x)=0
+ v(xbank.xb0.x)=0 v(xbank.xb1.x)=0 v(xbank.xb2.x)=0 v(xbank.xb3.x)=0
+ v(xbank.xa0.d)=0 v(xbank.xa1.d)=0 v(xbank.xa2.d)=0 v(xbank.xa3.d)=0
+ v(xbank.xb0.d)=0 v(xbank.xb1.d)=0 v(xbank.xb2.d)=0 v(xbank.xb3.d)=0

* master into the bank's BUS pin, outputs at the bank's pins
.probe i(Xbank,4) i(Xbank,5) i(Xbank,6) i(Xbank,7) i(Xbank,8)

.control
save xbank:bus#branch
save xbank:out0#branch xbank:out1#branch xbank:out2#branch xbank:out3#branch
option klu

* short gap without overlap, then long gap with the most overlap
foreach gap_ns 10 100
  if $gap_ns = 10
    alterparam overlap=0
  else
    alterparam overlap=30n
  end
  alterparam gap={$gap_ns}n
  reset
  tran 1u 190u 0 0.1u
  let master = abs(xbank:bus#branch)

  * counted hold intervals: B_k from slot k+5, A_k again from slot k+9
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
    echo "gap $gap_ns ns cell $&c output $&k hold_ua $&ihold master_ua $&im error_pct $&err glitch_fc $&qfc"
    if err > worst
      let worst = err
    end
    if qfc > glitch
      let glitch = qfc
    end
    let c = c + 1
  end
  echo "copy_error_transient_gap{$gap_ns}_pct = $&worst"
  echo "glitch_gap{$gap_ns}_fc = $&glitch"
  set worst_{$gap_ns} = "$&worst"
  set glitch_{$gap_ns} = "$&glitch"
end

* worse timing, to which isecop.noise adds the sampled-noise estimate after the run
let worst = $worst_10
if $worst_100 > worst
  let worst = $worst_100
end
let glitch = $glitch_10
if $glitch_100 > glitch
  let glitch = $glitch_100
end
echo "copy_error_transient_pct = $&worst"
echo "glitch_fc = $&glitch"
rusage all
.endc
.end
