ISECOP master path and copier bank with a sine on VDDA

.param vdd=3.3 code=14 fripple=1meg phase=0 amplitude=0.1
* steps of at most a fortieth of the ripple period, and never over 0.1 us
.csparam tmax={min(0.1u, 1/(40*fripple))}
.option method=gear reltol=1e-4 rshunt=1e12

* master path and bank, Xbank on one line so that signoff renames the .ic
* nodes below once the bank is extracted
Xref VDDA 0 VBP VBPC VBN VBNC reference
Xdac VDDA 0 VBP VBPC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IDAC trim_dac
Xmir VDDA 0 IDAC VBNC VBPC BUS TEST 0 VDDA PARK master_mirror
Xbank VDDA 0 VBP BUS OUT0 OUT1 OUT2 OUT3 PG_A0 PG_A0_N PB_A0 PB_A0_N PO_A0 PO_A0_N PG_A1 PG_A1_N PB_A1 PB_A1_N PO_A1 PO_A1_N PG_A2 PG_A2_N PB_A2 PB_A2_N PO_A2 PO_A2_N PG_A3 PG_A3_N PB_A3 PB_A3_N PO_A3 PO_A3_N PG_B0 PG_B0_N PB_B0 PB_B0_N PO_B0 PO_B0_N PG_B1 PG_B1_N PB_B1 PB_B1_N PO_B1 PO_B1_N PG_B2 PG_B2_N PB_B2 PB_B2_N PO_B2 PO_B2_N PG_B3 PG_B3_N PB_B3 PB_B3_N PO_B3 PO_B3_N copier_bank

* wire loads as in spice/isecop.spice
XWVBP VBP 0 cparasitic c=50f
XWVBPC VBPC 0 cparasitic c=50f
XWVBN VBN 0 cparasitic c=50f
XWVBNC VBNC 0 cparasitic c=50f

* at the same phase on every slot boundary
VDDA VDDA 0 SIN({vdd} {amplitude} {fripple} 0 0 {phase})

* the trim pins are strapped to the rails, the tester holds TEST at 1.0 V
ET4 TRIM4 0 VDDA 0 {floor(code/16)}
ET3 TRIM3 0 VDDA 0 {floor(code/8)-2*floor(code/16)}
ET2 TRIM2 0 VDDA 0 {floor(code/4)-2*floor(code/8)}
ET1 TRIM1 0 VDDA 0 {floor(code/2)-2*floor(code/4)}
ET0 TRIM0 0 VDDA 0 {code-2*floor(code/2)}
VTEST TEST 0 1.0

* phase lines as isecop.model.phase_edges gives them, slot s from 10 us + s * 10 us
* Each source gives 0 or 1 and its line swings to VDDA, as the generator's
* drivers do, so the ripple reaches the switch gates too.
.subckt phase_wire SOURCE LINE
R1 SOURCE LINE 1k
XW LINE 0 cparasitic c=20f
.ends phase_wire
* phase lines, written by python3 -m isecop.ripple_phases --bus-gap-ns 26 --overlap-ns 4.35
VPG_A0 PG_A0_L 0 PWL(0 0 10.032u 0 10.0325u 1 20.005u 1 20.0055u 0 90.033u 0 90.0335u 1 100.005u 1 100.0055u 0)
BPG_A0 PG_A0_S 0 V=v(VDDA)*v(PG_A0_L)
XPG_A0 PG_A0_S PG_A0 phase_wire
VPG_A0_N PG_A0_N_L 0 PWL(0 1 10.0315u 1 10.032u 0 20.0065u 0 20.007u 1 90.0325u 1 90.033u 0 100.0065u 0 100.007u 1)
BPG_A0_N PG_A0_N_S 0 V=v(VDDA)*v(PG_A0_N_L)
XPG_A0_N PG_A0_N_S PG_A0_N phase_wire
VPB_A0 PB_A0_L 0 PWL(0 0 10.031u 0 10.0315u 1 20.006u 1 20.0065u 0 90.032u 0 90.0325u 1 100.006u 1 100.0065u 0)
BPB_A0 PB_A0_S 0 V=v(VDDA)*v(PB_A0_L)
XPB_A0 PB_A0_S PB_A0 phase_wire
VPB_A0_N PB_A0_N_L 0 PWL(0 1 10.0305u 1 10.031u 0 20.0055u 0 20.006u 1 90.0315u 1 90.032u 0 100.0055u 0 100.006u 1)
BPB_A0_N PB_A0_N_S 0 V=v(VDDA)*v(PB_A0_N_L)
XPB_A0_N PB_A0_N_S PB_A0_N phase_wire
VPO_A0 PO_A0_L 0 PWL(0 0 20.0075u 0 20.008u 1 60.01185u 1 60.01235u 0 100.0075u 0 100.008u 1)
BPO_A0 PO_A0_S 0 V=v(VDDA)*v(PO_A0_L)
XPO_A0 PO_A0_S PO_A0 phase_wire
VPO_A0_N PO_A0_N_L 0 PWL(0 1 20.007u 1 20.0075u 0 60.01135u 0 60.01185u 1 100.007u 1 100.0075u 0)
BPO_A0_N PO_A0_N_S 0 V=v(VDDA)*v(PO_A0_N_L)
XPO_A0_N PO_A0_N_S PO_A0_N phase_wire
VPG_A1 PG_A1_L 0 PWL(0 0 20.033u 0 20.0335u 1 30.005u 1 30.0055u 0 100.033u 0 100.0335u 1 110.005u 1 110.0055u 0)
BPG_A1 PG_A1_S 0 V=v(VDDA)*v(PG_A1_L)
XPG_A1 PG_A1_S PG_A1 phase_wire
VPG_A1_N PG_A1_N_L 0 PWL(0 1 20.0325u 1 20.033u 0 30.0065u 0 30.007u 1 100.0325u 1 100.033u 0 110.0065u 0 110.007u 1)
BPG_A1_N PG_A1_N_S 0 V=v(VDDA)*v(PG_A1_N_L)
XPG_A1_N PG_A1_N_S PG_A1_N phase_wire
VPB_A1 PB_A1_L 0 PWL(0 0 20.032u 0 20.0325u 1 30.006u 1 30.0065u 0 100.032u 0 100.0325u 1 110.006u 1 110.0065u 0)
BPB_A1 PB_A1_S 0 V=v(VDDA)*v(PB_A1_L)
XPB_A1 PB_A1_S PB_A1 phase_wire
VPB_A1_N PB_A1_N_L 0 PWL(0 1 20.0315u 1 20.032u 0 30.0055u 0 30.006u 1 100.0315u 1 100.032u 0 110.0055u 0 110.006u 1)
BPB_A1_N PB_A1_N_S 0 V=v(VDDA)*v(PB_A1_N_L)
XPB_A1_N PB_A1_N_S PB_A1_N phase_wire
VPO_A1 PO_A1_L 0 PWL(0 0 30.0075u 0 30.008u 1 70.01185u 1 70.01235u 0 110.0075u 0 110.008u 1)
BPO_A1 PO_A1_S 0 V=v(VDDA)*v(PO_A1_L)
XPO_A1 PO_A1_S PO_A1 phase_wire
VPO_A1_N PO_A1_N_L 0 PWL(0 1 30.007u 1 30.0075u 0 70.01135u 0 70.01185u 1 110.007u 1 110.0075u 0)
BPO_A1_N PO_A1_N_S 0 V=v(VDDA)*v(PO_A1_N_L)
XPO_A1_N PO_A1_N_S PO_A1_N phase_wire
VPG_A2 PG_A2_L 0 PWL(0 0 30.033u 0 30.0335u 1 40.005u 1 40.0055u 0 110.033u 0 110.0335u 1 120.005u 1 120.0055u 0)
BPG_A2 PG_A2_S 0 V=v(VDDA)*v(PG_A2_L)
XPG_A2 PG_A2_S PG_A2 phase_wire
VPG_A2_N PG_A2_N_L 0 PWL(0 1 30.0325u 1 30.033u 0 40.0065u 0 40.007u 1 110.0325u 1 110.033u 0 120.0065u 0 120.007u 1)
BPG_A2_N PG_A2_N_S 0 V=v(VDDA)*v(PG_A2_N_L)
XPG_A2_N PG_A2_N_S PG_A2_N phase_wire
VPB_A2 PB_A2_L 0 PWL(0 0 30.032u 0 30.0325u 1 40.006u 1 40.0065u 0 110.032u 0 110.0325u 1 120.006u 1 120.0065u 0)
BPB_A2 PB_A2_S 0 V=v(VDDA)*v(PB_A2_L)
XPB_A2 PB_A2_S PB_A2 phase_wire
VPB_A2_N PB_A2_N_L 0 PWL(0 1 30.0315u 1 30.032u 0 40.0055u 0 40.006u 1 110.0315u 1 110.032u 0 120.0055u 0 120.006u 1)
BPB_A2_N PB_A2_N_S 0 V=v(VDDA)*v(PB_A2_N_L)
XPB_A2_N PB_A2_N_S PB_A2_N phase_wire
VPO_A2 PO_A2_L 0 PWL(0 0 40.0075u 0 40.008u 1 80.01185u 1 80.01235u 0 120.0075u 0 120.008u 1)
BPO_A2 PO_A2_S 0 V=v(VDDA)*v(PO_A2_L)
XPO_A2 PO_A2_S PO_A2 phase_wire
VPO_A2_N PO_A2_N_L 0 PWL(0 1 40.007u 1 40.0075u 0 80.01135u 0 80.01185u 1 120.007u 1 120.0075u 0)
BPO_A2_N PO_A2_N_S 0 V=v(VDDA)*v(PO_A2_N_L)
XPO_A2_N PO_A2_N_S PO_A2_N phase_wire
VPG_A3 PG_A3_L 0 PWL(0 0 40.033u 0 40.0335u 1 50.005u 1 50.0055u 0 120.033u 0 120.0335u 1)
BPG_A3 PG_A3_S 0 V=v(VDDA)*v(PG_A3_L)
XPG_A3 PG_A3_S PG_A3 phase_wire
VPG_A3_N PG_A3_N_L 0 PWL(0 1 40.0325u 1 40.033u 0 50.0065u 0 50.007u 1 120.0325u 1 120.033u 0)
BPG_A3_N PG_A3_N_S 0 V=v(VDDA)*v(PG_A3_N_L)
XPG_A3_N PG_A3_N_S PG_A3_N phase_wire
VPB_A3 PB_A3_L 0 PWL(0 0 40.032u 0 40.0325u 1 50.006u 1 50.0065u 0 120.032u 0 120.0325u 1)
BPB_A3 PB_A3_S 0 V=v(VDDA)*v(PB_A3_L)
XPB_A3 PB_A3_S PB_A3 phase_wire
VPB_A3_N PB_A3_N_L 0 PWL(0 1 40.0315u 1 40.032u 0 50.0055u 0 50.006u 1 120.0315u 1 120.032u 0)
BPB_A3_N PB_A3_N_S 0 V=v(VDDA)*v(PB_A3_N_L)
XPB_A3_N PB_A3_N_S PB_A3_N phase_wire
VPO_A3 PO_A3_L 0 PWL(0 0 50.0075u 0 50.008u 1 90.01185u 1 90.01235u 0)
BPO_A3 PO_A3_S 0 V=v(VDDA)*v(PO_A3_L)
XPO_A3 PO_A3_S PO_A3 phase_wire
VPO_A3_N PO_A3_N_L 0 PWL(0 1 50.007u 1 50.0075u 0 90.01135u 0 90.01185u 1)
BPO_A3_N PO_A3_N_S 0 V=v(VDDA)*v(PO_A3_N_L)
XPO_A3_N PO_A3_N_S PO_A3_N phase_wire
VPG_B0 PG_B0_L 0 PWL(0 0 50.033u 0 50.0335u 1 60.005u 1 60.0055u 0)
BPG_B0 PG_B0_S 0 V=v(VDDA)*v(PG_B0_L)
XPG_B0 PG_B0_S PG_B0 phase_wire
VPG_B0_N PG_B0_N_L 0 PWL(0 1 50.0325u 1 50.033u 0 60.0065u 0 60.007u 1)
BPG_B0_N PG_B0_N_S 0 V=v(VDDA)*v(PG_B0_N_L)
XPG_B0_N PG_B0_N_S PG_B0_N phase_wire
VPB_B0 PB_B0_L 0 PWL(0 0 50.032u 0 50.0325u 1 60.006u 1 60.0065u 0)
BPB_B0 PB_B0_S 0 V=v(VDDA)*v(PB_B0_L)
XPB_B0 PB_B0_S PB_B0 phase_wire
VPB_B0_N PB_B0_N_L 0 PWL(0 1 50.0315u 1 50.032u 0 60.0055u 0 60.006u 1)
BPB_B0_N PB_B0_N_S 0 V=v(VDDA)*v(PB_B0_N_L)
XPB_B0_N PB_B0_N_S PB_B0_N phase_wire
VPO_B0 PO_B0_L 0 PWL(0 1 20.01185u 1 20.01235u 0 60.0075u 0 60.008u 1 100.01185u 1 100.01235u 0)
BPO_B0 PO_B0_S 0 V=v(VDDA)*v(PO_B0_L)
XPO_B0 PO_B0_S PO_B0 phase_wire
VPO_B0_N PO_B0_N_L 0 PWL(0 0 20.01135u 0 20.01185u 1 60.007u 1 60.0075u 0 100.01135u 0 100.01185u 1)
BPO_B0_N PO_B0_N_S 0 V=v(VDDA)*v(PO_B0_N_L)
XPO_B0_N PO_B0_N_S PO_B0_N phase_wire
VPG_B1 PG_B1_L 0 PWL(0 0 60.033u 0 60.0335u 1 70.005u 1 70.0055u 0)
BPG_B1 PG_B1_S 0 V=v(VDDA)*v(PG_B1_L)
XPG_B1 PG_B1_S PG_B1 phase_wire
VPG_B1_N PG_B1_N_L 0 PWL(0 1 60.0325u 1 60.033u 0 70.0065u 0 70.007u 1)
BPG_B1_N PG_B1_N_S 0 V=v(VDDA)*v(PG_B1_N_L)
XPG_B1_N PG_B1_N_S PG_B1_N phase_wire
VPB_B1 PB_B1_L 0 PWL(0 0 60.032u 0 60.0325u 1 70.006u 1 70.0065u 0)
BPB_B1 PB_B1_S 0 V=v(VDDA)*v(PB_B1_L)
XPB_B1 PB_B1_S PB_B1 phase_wire
VPB_B1_N PB_B1_N_L 0 PWL(0 1 60.0315u 1 60.032u 0 70.0055u 0 70.006u 1)
BPB_B1_N PB_B1_N_S 0 V=v(VDDA)*v(PB_B1_N_L)
XPB_B1_N PB_B1_N_S PB_B1_N phase_wire
VPO_B1 PO_B1_L 0 PWL(0 1 30.01185u 1 30.01235u 0 70.0075u 0 70.008u 1 110.01185u 1 110.01235u 0)
BPO_B1 PO_B1_S 0 V=v(VDDA)*v(PO_B1_L)
XPO_B1 PO_B1_S PO_B1 phase_wire
VPO_B1_N PO_B1_N_L 0 PWL(0 0 30.01135u 0 30.01185u 1 70.007u 1 70.0075u 0 110.01135u 0 110.01185u 1)
BPO_B1_N PO_B1_N_S 0 V=v(VDDA)*v(PO_B1_N_L)
XPO_B1_N PO_B1_N_S PO_B1_N phase_wire
VPG_B2 PG_B2_L 0 PWL(0 0 70.033u 0 70.0335u 1 80.005u 1 80.0055u 0)
BPG_B2 PG_B2_S 0 V=v(VDDA)*v(PG_B2_L)
XPG_B2 PG_B2_S PG_B2 phase_wire
VPG_B2_N PG_B2_N_L 0 PWL(0 1 70.0325u 1 70.033u 0 80.0065u 0 80.007u 1)
BPG_B2_N PG_B2_N_S 0 V=v(VDDA)*v(PG_B2_N_L)
XPG_B2_N PG_B2_N_S PG_B2_N phase_wire
VPB_B2 PB_B2_L 0 PWL(0 0 70.032u 0 70.0325u 1 80.006u 1 80.0065u 0)
BPB_B2 PB_B2_S 0 V=v(VDDA)*v(PB_B2_L)
XPB_B2 PB_B2_S PB_B2 phase_wire
VPB_B2_N PB_B2_N_L 0 PWL(0 1 70.0315u 1 70.032u 0 80.0055u 0 80.006u 1)
BPB_B2_N PB_B2_N_S 0 V=v(VDDA)*v(PB_B2_N_L)
XPB_B2_N PB_B2_N_S PB_B2_N phase_wire
VPO_B2 PO_B2_L 0 PWL(0 1 40.01185u 1 40.01235u 0 80.0075u 0 80.008u 1 120.01185u 1 120.01235u 0)
BPO_B2 PO_B2_S 0 V=v(VDDA)*v(PO_B2_L)
XPO_B2 PO_B2_S PO_B2 phase_wire
VPO_B2_N PO_B2_N_L 0 PWL(0 0 40.01135u 0 40.01185u 1 80.007u 1 80.0075u 0 120.01135u 0 120.01185u 1)
BPO_B2_N PO_B2_N_S 0 V=v(VDDA)*v(PO_B2_N_L)
XPO_B2_N PO_B2_N_S PO_B2_N phase_wire
VPG_B3 PG_B3_L 0 PWL(0 0 80.033u 0 80.0335u 1 90.005u 1 90.0055u 0)
BPG_B3 PG_B3_S 0 V=v(VDDA)*v(PG_B3_L)
XPG_B3 PG_B3_S PG_B3 phase_wire
VPG_B3_N PG_B3_N_L 0 PWL(0 1 80.0325u 1 80.033u 0 90.0065u 0 90.007u 1)
BPG_B3_N PG_B3_N_S 0 V=v(VDDA)*v(PG_B3_N_L)
XPG_B3_N PG_B3_N_S PG_B3_N phase_wire
VPB_B3 PB_B3_L 0 PWL(0 0 80.032u 0 80.0325u 1 90.006u 1 90.0065u 0)
BPB_B3 PB_B3_S 0 V=v(VDDA)*v(PB_B3_L)
XPB_B3 PB_B3_S PB_B3 phase_wire
VPB_B3_N PB_B3_N_L 0 PWL(0 1 80.0315u 1 80.032u 0 90.0055u 0 90.006u 1)
BPB_B3_N PB_B3_N_S 0 V=v(VDDA)*v(PB_B3_N_L)
XPB_B3_N PB_B3_N_S PB_B3_N phase_wire
VPO_B3 PO_B3_L 0 PWL(0 1 50.01185u 1 50.01235u 0 90.0075u 0 90.008u 1)
BPO_B3 PO_B3_S 0 V=v(VDDA)*v(PO_B3_L)
XPO_B3 PO_B3_S PO_B3 phase_wire
VPO_B3_N PO_B3_N_L 0 PWL(0 0 50.01135u 0 50.01185u 1 90.007u 1 90.0075u 0)
BPO_B3_N PO_B3_N_S 0 V=v(VDDA)*v(PO_B3_N_L)
XPO_B3_N PO_B3_N_S PO_B3_N phase_wire
VPARK PARK_L 0 PWL(0 1 10.0302u 1 10.0307u 0 20.0075u 0 20.008u 1 20.0312u 1 20.0317u 0 30.0075u 0 30.008u 1 30.0312u 1 30.0317u 0 40.0075u 0 40.008u 1 40.0312u 1 40.0317u 0 50.0075u 0 50.008u 1 50.0312u 1 50.0317u 0 60.0075u 0 60.008u 1 60.0312u 1 60.0317u 0 70.0075u 0 70.008u 1 70.0312u 1 70.0317u 0 80.0075u 0 80.008u 1 80.0312u 1 80.0317u 0 90.0075u 0 90.008u 1 90.0312u 1 90.0317u 0 100.0075u 0 100.008u 1 100.0312u 1 100.0317u 0 110.0075u 0 110.008u 1 110.0312u 1 110.0317u 0 120.0075u 0 120.008u 1 120.0312u 1 120.0317u 0)
BPARK PARK_S 0 V=v(VDDA)*v(PARK_L)
XPARK PARK_S PARK phase_wire
* end of the phase lines

* loads
RL0 OUT0 L0 10k
CL0 OUT0 0 1p
VL0 L0 0 1.5
RL1 OUT1 L1 10k
CL1 OUT1 0 1p
VL1 L1 0 1.5
RL2 OUT2 L2 10k
CL2 OUT2 0 1p
VL2 L2 0 1.5
RL3 OUT3 L3 10k
CL3 OUT3 0 1p
VL3 L3 0 1.5

* every cell starts discharged, as in the macro bench
.ic v(xbank.xa0.g)=0 v(xbank.xa1.g)=0 v(xbank.xa2.g)=0 v(xbank.xa3.g)=0
+ v(xbank.xb0.g)=0 v(xbank.xb1.g)=0 v(xbank.xb2.g)=0 v(xbank.xb3.g)=0
+ v(xbank.xa0.x)=0 v(xbank.xa1.x)=0 v(xbank.xa2.x)=0 v(xbank.xa3.x)=0
+ v(xbank.xb0.x)=0 v(xbank.xb1.x)=0 v(xbank.xb2.x)=0 v(xbank.xb3.x)=0
+ v(xbank.xa0.d)=0 v(xbank.xa1.d)=0 v(xbank.xa2.d)=0 v(xbank.xa3.d)=0
+ v(xbank.xb0.d)=0 v(xbank.xb1.d)=0 v(xbank.xb2.d)=0 v(xbank.xb3.d)=0

.probe i(Xmir,6)
.probe i(Xbank,5) i(Xbank,6) i(Xbank,7) i(Xbank,8)

.control
save xmir:bus#branch
save xbank:out0#branch xbank:out1#branch xbank:out2#branch xbank:out3#branch
option klu
tran 1u 130u 0 $&tmax
let master = abs(xmir:bus#branch)

* master over slots 8 to 11, where every sampling cell starts charged, 2 us
* after each boundary left out
let high = 0
let low = 1
let total = 0
let s = 8
while s < 12
  let t1 = 10e-6 + s * 10e-6 + 2e-6
  let t2 = t1 + 8e-6
  meas tran slot_max max master from=$&t1 to=$&t2
  meas tran slot_min min master from=$&t1 to=$&t2
  meas tran slot_avg avg master from=$&t1 to=$&t2
  if slot_max > high
    let high = slot_max
  end
  if slot_min < low
    let low = slot_min
  end
  let total = total + slot_avg
  let s = s + 1
end
let mean = total / 4
let spread = (high - low) / mean * 100

* B0 to B3 hold OUT0 to OUT3 from slots 5 to 8, after their first sample
let worst = 0
let k = 0
while k < 4
  let t1 = 60e-6 + k * 10e-6
  let t2 = t1 + 40e-6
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
  let err = abs(ihold / mean - 1) * 100
  echo "output $&k hold_ua $&ihold error_pct $&err"
  if err > worst
    let worst = err
  end
  let k = k + 1
end

let mean_ua = mean * 1e6
echo "master_mean_ua = $&mean_ua"
echo "master_pp_pct = $&spread"
echo "output_error_pct = $&worst"
rusage all
.endc
.end
