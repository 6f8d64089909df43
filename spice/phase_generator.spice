* vddl inverter and latch, read at both latch nodes
* RESET holds OUT low while VDDL is away, so the shifter comes back from the
* safe state and leaves it only when its input drives it.
.subckt level_shifter VDDA VDDL VSS IN OUT OUT_N RESET win=2u
XLP IN_N IN VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u
XLN IN_N IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* delay table shifter W 2 at L 0.6
XN1 OUT_N IN VSS VSS sg13_hv_nmos w={win} l=0.6u
XN2 OUT IN_N VSS VSS sg13_hv_nmos w={win} l=0.6u
XP1 OUT_N OUT VDDA VDDA sg13_hv_pmos w=0.3u l=2u
XP2 OUT OUT_N VDDA VDDA sg13_hv_pmos w=0.3u l=2u
XR OUT RESET VSS VSS sg13_hv_nmos w=1u l=0.6u
.ends level_shifter

* drive shifter, flips only while EN is high and keeps its state otherwise
.subckt drive_shifter VDDA VDDL VSS IN OUT OUT_N EN
XLP IN_N IN VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u
XLN IN_N IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* delay table shifter W 2 at L 0.6, enable in series at twice the width
XN1 OUT_N IN STACK1 VSS sg13_hv_nmos w=2u l=0.6u
XE1 STACK1 EN VSS VSS sg13_hv_nmos w=4u l=0.6u
XN2 OUT IN_N STACK2 VSS sg13_hv_nmos w=2u l=0.6u
XE2 STACK2 EN VSS VSS sg13_hv_nmos w=4u l=0.6u
XP1 OUT_N OUT VDDA VDDA sg13_hv_pmos w=0.3u l=2u
XP2 OUT OUT_N VDDA VDDA sg13_hv_pmos w=0.3u l=2u
* keepers, so the state holds while EN is low for any time
XK1 OUT_N OUT VSS VSS sg13_hv_nmos w=0.3u l=2u
XK2 OUT OUT_N VSS VSS sg13_hv_nmos w=0.3u l=2u
.ends drive_shifter

* one cell: BUS steering latch, gate switch and dummy
* PB_N is the latch node itself and rises before PB falls, so the all-clear
* reads PB. PG waits for PG_N low and PG_N for PB low, so the dummy is off
* before the gate switch closes and on only after it has opened.
.subckt cell_steering VDDA VSS S S_N CLEAR PG PG_N PB PB_N
* latch, delay table inverter W 0.3
XBN1 PB_N PG VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XBN2 PB_N S STACK1 VSS sg13_hv_nmos w=0.3u l=0.6u
XBN3 STACK1 CLEAR VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XBN4 STACK1 PB VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XBP1 STACK2 PG VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
XBP2 PB_N S STACK2 VDDA sg13_hv_pmos w=0.6u l=0.5u
XBP3 STACK3 CLEAR STACK2 VDDA sg13_hv_pmos w=0.6u l=0.5u
XBP4 PB_N PB STACK3 VDDA sg13_hv_pmos w=0.6u l=0.5u
XPBP PB PB_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
XPBN PB PB_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* gate switch
XGP1 STACK4 S_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
XGP2 STACK5 PB_N STACK4 VDDA sg13_hv_pmos w=0.6u l=0.5u
XGP3 PG PG_N STACK5 VDDA sg13_hv_pmos w=0.6u l=0.5u
XGN1 PG S_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XGN2 PG PB_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XGN3 PG PG_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* dummy
XDP1 STACK6 PG VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
XDP2 PG_N PB STACK6 VDDA sg13_hv_pmos w=0.6u l=0.5u
XDN1 PG_N PG VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XDN2 PG_N PB VSS VSS sg13_hv_nmos w=0.3u l=0.6u
.ends cell_steering

* arm latch and enable of one output pair, ARMED = NOR(CLR, ARMED_N) and
* ARMED_N = NOR(PB_A, PB_B, ARMED): cleared while VALID is low (in reset, in a
* state that VALID rejects and while VDDL is away, when the VALID shifter is
* held low) and set while either cell of the pair holds BUS, so after any of
* these the pair's output steering moves only in the gap that ends a sample of
* its own cells. EN = NOR(PARK_B, ARMED_N) enables the pair's DRIVE shifter.
* delay table inverter W 0.3 in the latch, off the timing path
.subckt pair_arm VDDA VSS PB_A PB_B CLR PARK_B EN
XAP1 STACK1 CLR VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
XAP2 ARMED ARMED_N STACK1 VDDA sg13_hv_pmos w=0.6u l=0.5u
XAN1 ARMED CLR VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XAN2 ARMED ARMED_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XBP1 STACK2 PB_A VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
XBP2 STACK3 PB_B STACK2 VDDA sg13_hv_pmos w=0.6u l=0.5u
XBP3 ARMED_N ARMED STACK3 VDDA sg13_hv_pmos w=0.6u l=0.5u
XBN1 ARMED_N PB_A VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XBN2 ARMED_N PB_B VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XBN3 ARMED_N ARMED VSS VSS sg13_hv_nmos w=0.3u l=0.6u
* delay table inverter W 0.6 for the enable, which drives the shifter's two
* enable gates, pMOS at twice the width for the two in series
XEP1 STACK4 PARK_B VDDA VDDA sg13_hv_pmos w=2.4u l=0.5u
XEP2 EN ARMED_N STACK4 VDDA sg13_hv_pmos w=2.4u l=0.5u
XEN1 EN PARK_B VSS VSS sg13_hv_nmos w=0.6u l=0.6u
XEN2 EN ARMED_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u
.ends pair_arm

* admission, OK low while a cell's SAMPLE is high and its own output steering
* is closed. Each pair's DRIVE latch picks the SAMPLE line of the cell that it
* holds on the output, through two transmission gates, and a NOR of the four
* picks gives OK.
* delay table inverter W 0.3, off the timing path, since the output steering
* of the sampling cell has been open for slots when its SAMPLE rises
.subckt admission VDDA VSS SA0 SB0 D0 D0_N SA1 SB1 D1 D1_N SA2 SB2 D2 D2_N SA3 SB3 D3 D3_N OK
XTA0N SA0 D0 PICK0 VSS sg13_hv_nmos w=0.3u l=0.6u
XTA0P SA0 D0_N PICK0 VDDA sg13_hv_pmos w=0.6u l=0.5u
XTB0N SB0 D0_N PICK0 VSS sg13_hv_nmos w=0.3u l=0.6u
XTB0P SB0 D0 PICK0 VDDA sg13_hv_pmos w=0.6u l=0.5u
XTA1N SA1 D1 PICK1 VSS sg13_hv_nmos w=0.3u l=0.6u
XTA1P SA1 D1_N PICK1 VDDA sg13_hv_pmos w=0.6u l=0.5u
XTB1N SB1 D1_N PICK1 VSS sg13_hv_nmos w=0.3u l=0.6u
XTB1P SB1 D1 PICK1 VDDA sg13_hv_pmos w=0.6u l=0.5u
XTA2N SA2 D2 PICK2 VSS sg13_hv_nmos w=0.3u l=0.6u
XTA2P SA2 D2_N PICK2 VDDA sg13_hv_pmos w=0.6u l=0.5u
XTB2N SB2 D2_N PICK2 VSS sg13_hv_nmos w=0.3u l=0.6u
XTB2P SB2 D2 PICK2 VDDA sg13_hv_pmos w=0.6u l=0.5u
XTA3N SA3 D3 PICK3 VSS sg13_hv_nmos w=0.3u l=0.6u
XTA3P SA3 D3_N PICK3 VDDA sg13_hv_pmos w=0.6u l=0.5u
XTB3N SB3 D3_N PICK3 VSS sg13_hv_nmos w=0.3u l=0.6u
XTB3P SB3 D3 PICK3 VDDA sg13_hv_pmos w=0.6u l=0.5u
* NOR4, pMOS at twice the width for the four in series
XNP0 P1 PICK0 VDDA VDDA sg13_hv_pmos w=1.2u l=0.5u
XNP1 P2 PICK1 P1 VDDA sg13_hv_pmos w=1.2u l=0.5u
XNP2 P3 PICK2 P2 VDDA sg13_hv_pmos w=1.2u l=0.5u
XNP3 OK PICK3 P3 VDDA sg13_hv_pmos w=1.2u l=0.5u
XNN0 OK PICK0 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XNN1 OK PICK1 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XNN2 OK PICK2 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XNN3 OK PICK3 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
.ends admission

* output steering of one pair, make before break
* Each steering closes from the shifter node that falls fast and opens from the
* one that rises through the weak latch pMOS, through a weak device. The
* incoming steering therefore closes in two fast stages while the outgoing one
* waits for the slow edge.
.subckt output_pair VDDA VSS D D_N PO_A PO_A_N PO_B PO_B_N
* delay table inverter W 0.3
XIAP DA D_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
XIAN DA D_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XIBP DB D VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
XIBN DB D VSS VSS sg13_hv_nmos w=0.3u l=0.6u
* closing edge at W 1, opening edge weak at L 2
XAP PO_A D_N VDDA VDDA sg13_hv_pmos w=2u l=0.5u
XAN PO_A D_N VSS VSS sg13_hv_nmos w=0.3u l=2u
XANP PO_A_N DA VDDA VDDA sg13_hv_pmos w=0.3u l=2u
XANN PO_A_N DA VSS VSS sg13_hv_nmos w=1u l=0.6u
XBP PO_B D VDDA VDDA sg13_hv_pmos w=2u l=0.5u
XBN PO_B D VSS VSS sg13_hv_nmos w=0.3u l=2u
XBNP PO_B_N DB VDDA VDDA sg13_hv_pmos w=0.3u l=2u
XBNN PO_B_N DB VSS VSS sg13_hv_nmos w=1u l=0.6u
.ends output_pair

.subckt phase_generator VDDA VDDL VSS SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 SAMPLE4
+ SAMPLE5 SAMPLE6 SAMPLE7 DRIVE0 DRIVE1 DRIVE2 DRIVE3 TEST VALID PG_A0 PG_A0_N PB_A0
+ PB_A0_N PO_A0 PO_A0_N PG_A1 PG_A1_N PB_A1 PB_A1_N PO_A1 PO_A1_N PG_A2 PG_A2_N
+ PB_A2 PB_A2_N PO_A2 PO_A2_N PG_A3 PG_A3_N PB_A3 PB_A3_N PO_A3 PO_A3_N PG_B0
+ PG_B0_N PB_B0 PB_B0_N PO_B0 PO_B0_N PG_B1 PG_B1_N PB_B1 PB_B1_N PO_B1 PO_B1_N
+ PG_B2 PG_B2_N PB_B2 PB_B2_N PO_B2 PO_B2_N PG_B3 PG_B3_N PB_B3 PB_B3_N PO_B3
+ PO_B3_N TEST_H TEST_HB PARK

* level shifters
xsample0 VDDA VDDL VSS SAMPLE0 s0 s0_n lost level_shifter
xsample1 VDDA VDDL VSS SAMPLE1 s1 s1_n lost level_shifter
xsample2 VDDA VDDL VSS SAMPLE2 s2 s2_n lost level_shifter
xsample3 VDDA VDDL VSS SAMPLE3 s3 s3_n lost level_shifter
xsample4 VDDA VDDL VSS SAMPLE4 s4 s4_n lost level_shifter
xsample5 VDDA VDDL VSS SAMPLE5 s5 s5_n lost level_shifter
xsample6 VDDA VDDL VSS SAMPLE6 s6 s6_n lost level_shifter
xsample7 VDDA VDDL VSS SAMPLE7 s7 s7_n lost level_shifter
xtest VDDA VDDL VSS TEST t t_n lost level_shifter
* VALID's input devices are half width, so on a VDDL ramp it flips after every
* SAMPLE and TEST shifter and admits nothing before its cell's line is up.
xvalid VDDA VDDL VSS VALID v v_n lost level_shifter win=1u
xdrive0 VDDA VDDL VSS DRIVE0 d0 d0_n enable0 drive_shifter
xdrive1 VDDA VDDL VSS DRIVE1 d1 d1_n enable1 drive_shifter
xdrive2 VDDA VDDL VSS DRIVE2 d2 d2_n enable2 drive_shifter
xdrive3 VDDA VDDL VSS DRIVE3 d3 d3_n enable3 drive_shifter

* cells
xa0 VDDA VSS s0 s0_n clear PG_A0 PG_A0_N PB_A0 PB_A0_N cell_steering
xa1 VDDA VSS s1 s1_n clear PG_A1 PG_A1_N PB_A1 PB_A1_N cell_steering
xa2 VDDA VSS s2 s2_n clear PG_A2 PG_A2_N PB_A2 PB_A2_N cell_steering
xa3 VDDA VSS s3 s3_n clear PG_A3 PG_A3_N PB_A3 PB_A3_N cell_steering
xb0 VDDA VSS s4 s4_n clear PG_B0 PG_B0_N PB_B0 PB_B0_N cell_steering
xb1 VDDA VSS s5 s5_n clear PG_B1 PG_B1_N PB_B1 PB_B1_N cell_steering
xb2 VDDA VSS s6 s6_n clear PG_B2 PG_B2_N PB_B2 PB_B2_N cell_steering
xb3 VDDA VSS s7 s7_n clear PG_B3 PG_B3_N PB_B3 PB_B3_N cell_steering

* test steering latch, TEST_HB on the latch node as PB_N in the cells
xtest_bn1 TEST_HB t test_stack1 VSS sg13_hv_nmos w=0.3u l=0.6u
xtest_bn2 test_stack1 clear VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xtest_bn3 test_stack1 TEST_H VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xtest_bp1 TEST_HB t VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xtest_bp2 test_stack2 clear VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xtest_bp3 TEST_HB TEST_H test_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xtest_hp TEST_H TEST_HB VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xtest_hn TEST_H TEST_HB VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* all-clear from PB and TEST_H, delay table inverter W 0.3
xopen1_p1 open1_stack1 PB_A0 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xopen1_p2 open1_stack2 PB_A1 open1_stack1 VDDA sg13_hv_pmos w=0.6u l=0.5u
xopen1_p3 open1 PB_A2 open1_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xopen1_n1 open1 PB_A0 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xopen1_n2 open1 PB_A1 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xopen1_n3 open1 PB_A2 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xopen2_p1 open2_stack1 PB_A3 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xopen2_p2 open2_stack2 PB_B0 open2_stack1 VDDA sg13_hv_pmos w=0.6u l=0.5u
xopen2_p3 open2 PB_B1 open2_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xopen2_n1 open2 PB_A3 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xopen2_n2 open2 PB_B0 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xopen2_n3 open2 PB_B1 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xopen3_p1 open3_stack1 PB_B2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xopen3_p2 open3_stack2 PB_B3 open3_stack1 VDDA sg13_hv_pmos w=0.6u l=0.5u
xopen3_p3 open3 TEST_H open3_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xopen3_n1 open3 PB_B2 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xopen3_n2 open3 PB_B3 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xopen3_n3 open3 TEST_H VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* admission while everything is open and VALID is high
xready_n1 ready_n open1 ready_stack1 VSS sg13_hv_nmos w=0.3u l=0.6u
xready_n2 ready_stack1 open2 ready_stack2 VSS sg13_hv_nmos w=0.3u l=0.6u
xready_n3 ready_stack2 open3 ready_stack3 VSS sg13_hv_nmos w=0.3u l=0.6u
xready_n4 ready_stack3 v VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xready_p1 ready_n open1 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xready_p2 ready_n open2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xready_p3 ready_n open3 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xready_p4 ready_n v VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u

* The BUS gap runs only while no cell is asked to sample with its own output
* steering closed (after VDDL returns a pair's output may still be on the cell
* that the sequencer asks to sample). That cell is passed over for the slot:
* clear stays low and PARK holds the master.
xadmit VDDA VSS s0 s4 d0 d0_n s1 s5 d1 d1_n s2 s6 d2 d2_n s3 s7 d3 d3_n admit admission
* delay table inverter W 0.3
xblocked_p blocked admit VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xblocked_n blocked admit VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* BUS gap
* clear rises about 0.6 RC after ready and falls at once. 100 kOhm of rppd
* (385 squares) and 300 fF of cmim give 30 ns.
xgap_p gap_top ready_n VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
* A passed-over slot holds the RC node low, drawing about 30 uA through the
* rppd for that slot only. A pMOS in series with the charging one instead left
* the macro's operating point unsolved at a mismatch sample. delay table
* inverter W 1.0, against the 100 kOhm
xgap_bn gap blocked VSS VSS sg13_hv_nmos w=1u l=0.6u
xgap_r gap_top gap VSS rppd w=0.5u l=192.5u
xgap_c gap VSS cap_cmim w=14.1u l=14.1u
xgap_n gap ready_n VSS VSS sg13_hv_nmos w=1u l=0.6u
xclear_np clear_n gap VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xclear_nn clear_n gap VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xclear_p clear clear_n VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xclear_n clear clear_n VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* bus keeper while everything is open and clear is low
* PARK falls two stages after clear_n and a steering closes three stages after
* it, so the keeper lets go of BUS before a cell or TEST takes it.
xpark_n1 park_n open1 park_stack1 VSS sg13_hv_nmos w=0.3u l=0.6u
xpark_n2 park_stack1 open2 park_stack2 VSS sg13_hv_nmos w=0.3u l=0.6u
xpark_n3 park_stack2 open3 park_stack3 VSS sg13_hv_nmos w=0.3u l=0.6u
xpark_n4 park_stack3 clear_n VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xpark_p1 park_n open1 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xpark_p2 park_n open2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xpark_p3 park_n open3 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xpark_p4 park_n clear_n VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
* delay table inverter W 1.0
xpark_n PARK park_n VSS VSS sg13_hv_nmos w=1u l=0.6u
xpark_p PARK park_n VDDA VDDA sg13_hv_pmos w=2u l=0.5u

* output steering, switched inside the BUS gap once the pair is armed
* The pairs' enables are taken from PARK through an inverter of their own, so
* park_n keeps the load of the PARK driver alone and PARK still falls ahead of
* the closing steering. delay table inverter W 0.6
xpark_b_p park_b PARK VDDA VDDA sg13_hv_pmos w=1.2u l=0.5u
xpark_b_n park_b PARK VSS VSS sg13_hv_nmos w=0.6u l=0.6u
xarm0 VDDA VSS PB_A0 PB_B0 v_n park_b enable0 pair_arm
xarm1 VDDA VSS PB_A1 PB_B1 v_n park_b enable1 pair_arm
xarm2 VDDA VSS PB_A2 PB_B2 v_n park_b enable2 pair_arm
xarm3 VDDA VSS PB_A3 PB_B3 v_n park_b enable3 pair_arm
xpair0 VDDA VSS d0 d0_n PO_A0 PO_A0_N PO_B0 PO_B0_N output_pair
xpair1 VDDA VSS d1 d1_n PO_A1 PO_A1_N PO_B1 PO_B1_N output_pair
xpair2 VDDA VSS d2 d2_n PO_A2 PO_A2_N PO_B2 PO_B2_N output_pair
xpair3 VDDA VSS d3 d3_n PO_A3 PO_A3_N PO_B3 PO_B3_N output_pair

* VDDL monitor
* The pull-up, four long devices in series as the reference's start-up leg,
* takes about 0.15 uA while VDDL is up.
xmon_p1 mon_stack1 VSS VDDA VDDA sg13_hv_pmos w=0.3u l=50u
xmon_p2 mon_stack2 VSS mon_stack1 VDDA sg13_hv_pmos w=0.3u l=50u
xmon_p3 mon_stack3 VSS mon_stack2 VDDA sg13_hv_pmos w=0.3u l=50u
xmon_p4 mon VSS mon_stack3 VDDA sg13_hv_pmos w=0.3u l=50u
xmon_n mon VDDL VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xok_p ok mon VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xok_n ok mon VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xlost_p lost ok VDDA VDDA sg13_hv_pmos w=1.2u l=0.5u
xlost_n lost ok VSS VSS sg13_hv_nmos w=0.6u l=0.6u

.ends phase_generator
