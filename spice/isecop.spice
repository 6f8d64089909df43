.subckt isecop VDDA VDDL VSS CLK RST_N TEST_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST
+ OUT0 OUT1 OUT2 OUT3

* bias and master path
Xref VDDA VSS VBP VBPC VBN VBNC reference
Xdac VDDA VSS VBP VBPC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IDAC trim_dac
Xmir VDDA VSS IDAC VBNC VBPC BUS TEST TEST_H TEST_HB PARK master_mirror

* copiers
Xbank VDDA VSS VBP BUS OUT0 OUT1 OUT2 OUT3
+ PG_A0 PG_A0_N PB_A0 PB_A0_N PO_A0 PO_A0_N PG_A1 PG_A1_N PB_A1 PB_A1_N PO_A1 PO_A1_N PG_A2 PG_A2_N
+ PB_A2 PB_A2_N PO_A2 PO_A2_N PG_A3 PG_A3_N PB_A3 PB_A3_N PO_A3 PO_A3_N PG_B0 PG_B0_N PB_B0 PB_B0_N
+ PO_B0 PO_B0_N PG_B1 PG_B1_N PB_B1 PB_B1_N PO_B1 PO_B1_N PG_B2 PG_B2_N PB_B2 PB_B2_N PO_B2 PO_B2_N
+ PG_B3 PG_B3_N PB_B3 PB_B3_N PO_B3 PO_B3_N
+ copier_bank

* refresh timing
Xseq VDDL VSS CLK RST_N TEST_EN
+ SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 SAMPLE4 SAMPLE5 SAMPLE6 SAMPLE7 DRIVE0 DRIVE1 DRIVE2 DRIVE3
+ TEST_MODE VALID
+ sequencer

* phases at VDDA levels
Xpg VDDA VDDL VSS
+ SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 SAMPLE4 SAMPLE5 SAMPLE6 SAMPLE7 DRIVE0 DRIVE1 DRIVE2 DRIVE3
+ TEST_MODE VALID
+ PG_A0 PG_A0_N PB_A0 PB_A0_N PO_A0 PO_A0_N PG_A1 PG_A1_N PB_A1 PB_A1_N PO_A1 PO_A1_N PG_A2 PG_A2_N
+ PB_A2 PB_A2_N PO_A2 PO_A2_N PG_A3 PG_A3_N PB_A3 PB_A3_N PO_A3 PO_A3_N PG_B0 PG_B0_N PB_B0 PB_B0_N
+ PO_B0 PO_B0_N PG_B1 PG_B1_N PB_B1 PB_B1_N PO_B1 PO_B1_N PG_B2 PG_B2_N PB_B2 PB_B2_N PO_B2 PO_B2_N
+ PG_B3 PG_B3_N PB_B3 PB_B3_N PO_B3 PO_B3_N TEST_H TEST_HB PARK
+ phase_generator

Xwire VSS VBP VBPC VBN VBNC PG_A0 PG_A0_N PB_A0 PB_A0_N PO_A0 PO_A0_N PG_A1 PG_A1_N PB_A1 PB_A1_N
+ PO_A1 PO_A1_N PG_A2 PG_A2_N PB_A2 PB_A2_N PO_A2 PO_A2_N PG_A3 PG_A3_N PB_A3 PB_A3_N PO_A3 PO_A3_N
+ PG_B0 PG_B0_N PB_B0 PB_B0_N PO_B0 PO_B0_N PG_B1 PG_B1_N PB_B1 PB_B1_N PO_B1 PO_B1_N PG_B2 PG_B2_N
+ PB_B2 PB_B2_N PO_B2 PO_B2_N PG_B3 PG_B3_N PB_B3 PB_B3_N PO_B3 PO_B3_N TEST_H TEST_HB PARK
+ wire_loads
.ends isecop

* wire loads of the routing between blocks
* BUS and the outputs run on the copier bank's own tracks, which the extracted
* bank holds, so they carry no estimate here.
.subckt wire_loads VSS VBP VBPC VBN VBNC PG_A0 PG_A0_N PB_A0 PB_A0_N PO_A0 PO_A0_N PG_A1 PG_A1_N
+ PB_A1 PB_A1_N PO_A1 PO_A1_N PG_A2 PG_A2_N PB_A2 PB_A2_N PO_A2 PO_A2_N PG_A3 PG_A3_N PB_A3 PB_A3_N
+ PO_A3 PO_A3_N PG_B0 PG_B0_N PB_B0 PB_B0_N PO_B0 PO_B0_N PG_B1 PG_B1_N PB_B1 PB_B1_N PO_B1 PO_B1_N
+ PG_B2 PG_B2_N PB_B2 PB_B2_N PO_B2 PO_B2_N PG_B3 PG_B3_N PB_B3 PB_B3_N PO_B3 PO_B3_N TEST_H TEST_HB
+ PARK
XWVBP VBP VSS cparasitic c=50f
XWVBPC VBPC VSS cparasitic c=50f
XWVBN VBN VSS cparasitic c=50f
XWVBNC VBNC VSS cparasitic c=50f
XWPG_A0 PG_A0 VSS cparasitic c=20f
XWPG_A0_N PG_A0_N VSS cparasitic c=20f
XWPB_A0 PB_A0 VSS cparasitic c=20f
XWPB_A0_N PB_A0_N VSS cparasitic c=20f
XWPO_A0 PO_A0 VSS cparasitic c=20f
XWPO_A0_N PO_A0_N VSS cparasitic c=20f
XWPG_A1 PG_A1 VSS cparasitic c=20f
XWPG_A1_N PG_A1_N VSS cparasitic c=20f
XWPB_A1 PB_A1 VSS cparasitic c=20f
XWPB_A1_N PB_A1_N VSS cparasitic c=20f
XWPO_A1 PO_A1 VSS cparasitic c=20f
XWPO_A1_N PO_A1_N VSS cparasitic c=20f
XWPG_A2 PG_A2 VSS cparasitic c=20f
XWPG_A2_N PG_A2_N VSS cparasitic c=20f
XWPB_A2 PB_A2 VSS cparasitic c=20f
XWPB_A2_N PB_A2_N VSS cparasitic c=20f
XWPO_A2 PO_A2 VSS cparasitic c=20f
XWPO_A2_N PO_A2_N VSS cparasitic c=20f
XWPG_A3 PG_A3 VSS cparasitic c=20f
XWPG_A3_N PG_A3_N VSS cparasitic c=20f
XWPB_A3 PB_A3 VSS cparasitic c=20f
XWPB_A3_N PB_A3_N VSS cparasitic c=20f
XWPO_A3 PO_A3 VSS cparasitic c=20f
XWPO_A3_N PO_A3_N VSS cparasitic c=20f
XWPG_B0 PG_B0 VSS cparasitic c=20f
XWPG_B0_N PG_B0_N VSS cparasitic c=20f
XWPB_B0 PB_B0 VSS cparasitic c=20f
XWPB_B0_N PB_B0_N VSS cparasitic c=20f
XWPO_B0 PO_B0 VSS cparasitic c=20f
XWPO_B0_N PO_B0_N VSS cparasitic c=20f
XWPG_B1 PG_B1 VSS cparasitic c=20f
XWPG_B1_N PG_B1_N VSS cparasitic c=20f
XWPB_B1 PB_B1 VSS cparasitic c=20f
XWPB_B1_N PB_B1_N VSS cparasitic c=20f
XWPO_B1 PO_B1 VSS cparasitic c=20f
XWPO_B1_N PO_B1_N VSS cparasitic c=20f
XWPG_B2 PG_B2 VSS cparasitic c=20f
XWPG_B2_N PG_B2_N VSS cparasitic c=20f
XWPB_B2 PB_B2 VSS cparasitic c=20f
XWPB_B2_N PB_B2_N VSS cparasitic c=20f
XWPO_B2 PO_B2 VSS cparasitic c=20f
XWPO_B2_N PO_B2_N VSS cparasitic c=20f
XWPG_B3 PG_B3 VSS cparasitic c=20f
XWPG_B3_N PG_B3_N VSS cparasitic c=20f
XWPB_B3 PB_B3 VSS cparasitic c=20f
XWPB_B3_N PB_B3_N VSS cparasitic c=20f
XWPO_B3 PO_B3 VSS cparasitic c=20f
XWPO_B3_N PO_B3_N VSS cparasitic c=20f
XWTEST_H TEST_H VSS cparasitic c=20f
XWTEST_HB TEST_HB VSS cparasitic c=20f
XWPARK PARK VSS cparasitic c=20f
.ends wire_loads
