.subckt level_shifter VDDA VDDL VSS IN ON SHIFT

* vddl inverter on minimum lv devices
XLP IN_N IN VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u
XLN IN_N IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* delay table shifter W 2 at L 0.6, 3.0 ns at ss in the block testbench
XN1 SHIFT_N IN VSS VSS sg13_hv_nmos w=2u l=0.6u
XN2 SHIFT IN_N VSS VSS sg13_hv_nmos w=2u l=0.6u
XP1 SHIFT_N SHIFT VDDA VDDA sg13_hv_pmos w=0.3u l=2u
XP2 SHIFT SHIFT_N VDDA VDDA sg13_hv_pmos w=0.3u l=2u

* buffer, delay table inverter W 0.3
XONP ON SHIFT_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
XONN ON SHIFT_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
.ends level_shifter

.subckt phase_generator VDDA VDDL VSS SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 SAMPLE4
+ SAMPLE5 SAMPLE6 SAMPLE7 DRIVE0 DRIVE1 DRIVE2 DRIVE3 TEST PG_A0 PG_A0_N PB_A0
+ PB_A0_N PO_A0 PO_A0_N PG_A1 PG_A1_N PB_A1 PB_A1_N PO_A1 PO_A1_N PG_A2 PG_A2_N
+ PB_A2 PB_A2_N PO_A2 PO_A2_N PG_A3 PG_A3_N PB_A3 PB_A3_N PO_A3 PO_A3_N PG_B0
+ PG_B0_N PB_B0 PB_B0_N PO_B0 PO_B0_N PG_B1 PG_B1_N PB_B1 PB_B1_N PO_B1 PO_B1_N
+ PG_B2 PG_B2_N PB_B2 PB_B2_N PO_B2 PO_B2_N PG_B3 PG_B3_N PB_B3 PB_B3_N PO_B3
+ PO_B3_N TEST_H TEST_HB PARK

* level shifters
xsample0 VDDA VDDL VSS SAMPLE0 sample0_on sample0_shift level_shifter
xsample1 VDDA VDDL VSS SAMPLE1 sample1_on sample1_shift level_shifter
xsample2 VDDA VDDL VSS SAMPLE2 sample2_on sample2_shift level_shifter
xsample3 VDDA VDDL VSS SAMPLE3 sample3_on sample3_shift level_shifter
xsample4 VDDA VDDL VSS SAMPLE4 sample4_on sample4_shift level_shifter
xsample5 VDDA VDDL VSS SAMPLE5 sample5_on sample5_shift level_shifter
xsample6 VDDA VDDL VSS SAMPLE6 sample6_on sample6_shift level_shifter
xsample7 VDDA VDDL VSS SAMPLE7 sample7_on sample7_shift level_shifter

* drive shifters with both phases, delay table inverter W 0.3
xdrive0 VDDA VDDL VSS DRIVE0 drive0_on drive0_shift level_shifter
xdrive0_offp drive0_off drive0_shift VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xdrive0_offn drive0_off drive0_shift VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xdrive1 VDDA VDDL VSS DRIVE1 drive1_on drive1_shift level_shifter
xdrive1_offp drive1_off drive1_shift VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xdrive1_offn drive1_off drive1_shift VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xdrive2 VDDA VDDL VSS DRIVE2 drive2_on drive2_shift level_shifter
xdrive2_offp drive2_off drive2_shift VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xdrive2_offn drive2_off drive2_shift VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xdrive3 VDDA VDDL VSS DRIVE3 drive3_on drive3_shift level_shifter
xdrive3_offp drive3_off drive3_shift VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xdrive3_offn drive3_off drive3_shift VSS VSS sg13_hv_nmos w=0.3u l=0.6u

xtest VDDA VDDL VSS TEST test_on test_shift level_shifter

* bus steering latch and gate switch, delay table inverter W 0.3
* PB_x_N follows PB_x, so its rising edge marks a fully open bus steering.
* The all-clear and the output steering read PB_x_N for that reason.
* cell A0
xa0_bn1 busoff_a0 PG_A0 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa0_bn2 busoff_a0 sample0_on a0_stack1 VSS sg13_hv_nmos w=0.3u l=0.6u
xa0_bn3 a0_stack1 clear VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa0_bn4 a0_stack1 PB_A0 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa0_bp1 a0_stack2 PG_A0 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa0_bp2 busoff_a0 sample0_on a0_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa0_bp3 a0_stack3 clear a0_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa0_bp4 busoff_a0 PB_A0 a0_stack3 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa0_pbp PB_A0 busoff_a0 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa0_pbn PB_A0 busoff_a0 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa0_pbnp PB_A0_N PB_A0 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa0_pbnn PB_A0_N PB_A0 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa0_gn1 PG_A0_N sample0_on a0_stack4 VSS sg13_hv_nmos w=0.3u l=0.6u
xa0_gn2 a0_stack4 PB_A0 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa0_gp1 PG_A0_N sample0_on VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa0_gp2 PG_A0_N PB_A0 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa0_pgp PG_A0 PG_A0_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa0_pgn PG_A0 PG_A0_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* cell A1
xa1_bn1 busoff_a1 PG_A1 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa1_bn2 busoff_a1 sample1_on a1_stack1 VSS sg13_hv_nmos w=0.3u l=0.6u
xa1_bn3 a1_stack1 clear VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa1_bn4 a1_stack1 PB_A1 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa1_bp1 a1_stack2 PG_A1 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa1_bp2 busoff_a1 sample1_on a1_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa1_bp3 a1_stack3 clear a1_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa1_bp4 busoff_a1 PB_A1 a1_stack3 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa1_pbp PB_A1 busoff_a1 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa1_pbn PB_A1 busoff_a1 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa1_pbnp PB_A1_N PB_A1 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa1_pbnn PB_A1_N PB_A1 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa1_gn1 PG_A1_N sample1_on a1_stack4 VSS sg13_hv_nmos w=0.3u l=0.6u
xa1_gn2 a1_stack4 PB_A1 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa1_gp1 PG_A1_N sample1_on VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa1_gp2 PG_A1_N PB_A1 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa1_pgp PG_A1 PG_A1_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa1_pgn PG_A1 PG_A1_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* cell A2
xa2_bn1 busoff_a2 PG_A2 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa2_bn2 busoff_a2 sample2_on a2_stack1 VSS sg13_hv_nmos w=0.3u l=0.6u
xa2_bn3 a2_stack1 clear VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa2_bn4 a2_stack1 PB_A2 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa2_bp1 a2_stack2 PG_A2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa2_bp2 busoff_a2 sample2_on a2_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa2_bp3 a2_stack3 clear a2_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa2_bp4 busoff_a2 PB_A2 a2_stack3 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa2_pbp PB_A2 busoff_a2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa2_pbn PB_A2 busoff_a2 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa2_pbnp PB_A2_N PB_A2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa2_pbnn PB_A2_N PB_A2 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa2_gn1 PG_A2_N sample2_on a2_stack4 VSS sg13_hv_nmos w=0.3u l=0.6u
xa2_gn2 a2_stack4 PB_A2 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa2_gp1 PG_A2_N sample2_on VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa2_gp2 PG_A2_N PB_A2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa2_pgp PG_A2 PG_A2_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa2_pgn PG_A2 PG_A2_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* cell A3
xa3_bn1 busoff_a3 PG_A3 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa3_bn2 busoff_a3 sample3_on a3_stack1 VSS sg13_hv_nmos w=0.3u l=0.6u
xa3_bn3 a3_stack1 clear VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa3_bn4 a3_stack1 PB_A3 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa3_bp1 a3_stack2 PG_A3 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa3_bp2 busoff_a3 sample3_on a3_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa3_bp3 a3_stack3 clear a3_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa3_bp4 busoff_a3 PB_A3 a3_stack3 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa3_pbp PB_A3 busoff_a3 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa3_pbn PB_A3 busoff_a3 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa3_pbnp PB_A3_N PB_A3 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa3_pbnn PB_A3_N PB_A3 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa3_gn1 PG_A3_N sample3_on a3_stack4 VSS sg13_hv_nmos w=0.3u l=0.6u
xa3_gn2 a3_stack4 PB_A3 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa3_gp1 PG_A3_N sample3_on VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa3_gp2 PG_A3_N PB_A3 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa3_pgp PG_A3 PG_A3_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa3_pgn PG_A3 PG_A3_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* cell B0
xb0_bn1 busoff_b0 PG_B0 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb0_bn2 busoff_b0 sample4_on b0_stack1 VSS sg13_hv_nmos w=0.3u l=0.6u
xb0_bn3 b0_stack1 clear VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb0_bn4 b0_stack1 PB_B0 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb0_bp1 b0_stack2 PG_B0 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb0_bp2 busoff_b0 sample4_on b0_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb0_bp3 b0_stack3 clear b0_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb0_bp4 busoff_b0 PB_B0 b0_stack3 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb0_pbp PB_B0 busoff_b0 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb0_pbn PB_B0 busoff_b0 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb0_pbnp PB_B0_N PB_B0 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb0_pbnn PB_B0_N PB_B0 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb0_gn1 PG_B0_N sample4_on b0_stack4 VSS sg13_hv_nmos w=0.3u l=0.6u
xb0_gn2 b0_stack4 PB_B0 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb0_gp1 PG_B0_N sample4_on VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb0_gp2 PG_B0_N PB_B0 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb0_pgp PG_B0 PG_B0_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb0_pgn PG_B0 PG_B0_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* cell B1
xb1_bn1 busoff_b1 PG_B1 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb1_bn2 busoff_b1 sample5_on b1_stack1 VSS sg13_hv_nmos w=0.3u l=0.6u
xb1_bn3 b1_stack1 clear VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb1_bn4 b1_stack1 PB_B1 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb1_bp1 b1_stack2 PG_B1 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb1_bp2 busoff_b1 sample5_on b1_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb1_bp3 b1_stack3 clear b1_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb1_bp4 busoff_b1 PB_B1 b1_stack3 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb1_pbp PB_B1 busoff_b1 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb1_pbn PB_B1 busoff_b1 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb1_pbnp PB_B1_N PB_B1 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb1_pbnn PB_B1_N PB_B1 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb1_gn1 PG_B1_N sample5_on b1_stack4 VSS sg13_hv_nmos w=0.3u l=0.6u
xb1_gn2 b1_stack4 PB_B1 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb1_gp1 PG_B1_N sample5_on VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb1_gp2 PG_B1_N PB_B1 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb1_pgp PG_B1 PG_B1_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb1_pgn PG_B1 PG_B1_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* cell B2
xb2_bn1 busoff_b2 PG_B2 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb2_bn2 busoff_b2 sample6_on b2_stack1 VSS sg13_hv_nmos w=0.3u l=0.6u
xb2_bn3 b2_stack1 clear VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb2_bn4 b2_stack1 PB_B2 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb2_bp1 b2_stack2 PG_B2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb2_bp2 busoff_b2 sample6_on b2_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb2_bp3 b2_stack3 clear b2_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb2_bp4 busoff_b2 PB_B2 b2_stack3 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb2_pbp PB_B2 busoff_b2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb2_pbn PB_B2 busoff_b2 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb2_pbnp PB_B2_N PB_B2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb2_pbnn PB_B2_N PB_B2 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb2_gn1 PG_B2_N sample6_on b2_stack4 VSS sg13_hv_nmos w=0.3u l=0.6u
xb2_gn2 b2_stack4 PB_B2 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb2_gp1 PG_B2_N sample6_on VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb2_gp2 PG_B2_N PB_B2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb2_pgp PG_B2 PG_B2_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb2_pgn PG_B2 PG_B2_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* cell B3
xb3_bn1 busoff_b3 PG_B3 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb3_bn2 busoff_b3 sample7_on b3_stack1 VSS sg13_hv_nmos w=0.3u l=0.6u
xb3_bn3 b3_stack1 clear VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb3_bn4 b3_stack1 PB_B3 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb3_bp1 b3_stack2 PG_B3 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb3_bp2 busoff_b3 sample7_on b3_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb3_bp3 b3_stack3 clear b3_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb3_bp4 busoff_b3 PB_B3 b3_stack3 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb3_pbp PB_B3 busoff_b3 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb3_pbn PB_B3 busoff_b3 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb3_pbnp PB_B3_N PB_B3 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb3_pbnn PB_B3_N PB_B3 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb3_gn1 PG_B3_N sample7_on b3_stack4 VSS sg13_hv_nmos w=0.3u l=0.6u
xb3_gn2 b3_stack4 PB_B3 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb3_gp1 PG_B3_N sample7_on VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb3_gp2 PG_B3_N PB_B3 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb3_pgp PG_B3 PG_B3_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb3_pgn PG_B3 PG_B3_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* test steering latch
xtest_bn1 testoff test_on test_stack1 VSS sg13_hv_nmos w=0.3u l=0.6u
xtest_bn2 test_stack1 clear VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xtest_bn3 test_stack1 TEST_H VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xtest_bp1 testoff test_on VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xtest_bp2 test_stack2 clear VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xtest_bp3 testoff TEST_H test_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xtest_hp TEST_H testoff VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xtest_hn TEST_H testoff VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xtest_hbp TEST_HB TEST_H VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xtest_hbn TEST_HB TEST_H VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* all-clear from the phase lines
xbusy1_n1 busy1 PB_A0_N busy1_stack1 VSS sg13_hv_nmos w=0.3u l=0.6u
xbusy1_n2 busy1_stack1 PB_A1_N busy1_stack2 VSS sg13_hv_nmos w=0.3u l=0.6u
xbusy1_n3 busy1_stack2 PB_A2_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xbusy1_p1 busy1 PB_A0_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xbusy1_p2 busy1 PB_A1_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xbusy1_p3 busy1 PB_A2_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xbusy2_n1 busy2 PB_A3_N busy2_stack1 VSS sg13_hv_nmos w=0.3u l=0.6u
xbusy2_n2 busy2_stack1 PB_B0_N busy2_stack2 VSS sg13_hv_nmos w=0.3u l=0.6u
xbusy2_n3 busy2_stack2 PB_B1_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xbusy2_p1 busy2 PB_A3_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xbusy2_p2 busy2 PB_B0_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xbusy2_p3 busy2 PB_B1_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xbusy3_n1 busy3 PB_B2_N busy3_stack1 VSS sg13_hv_nmos w=0.3u l=0.6u
xbusy3_n2 busy3_stack1 PB_B3_N busy3_stack2 VSS sg13_hv_nmos w=0.3u l=0.6u
xbusy3_n3 busy3_stack2 TEST_HB VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xbusy3_p1 busy3 PB_B2_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xbusy3_p2 busy3 PB_B3_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xbusy3_p3 busy3 TEST_HB VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xfree_p1 free_stack1 busy1 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xfree_p2 free_stack2 busy2 free_stack1 VDDA sg13_hv_pmos w=0.6u l=0.5u
xfree_p3 free busy3 free_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xfree_n1 free busy1 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xfree_n2 free busy2 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xfree_n3 free busy3 VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* requests for BUS from the cells and TEST, delay table inverter W 0.3
xidle1_p1 idle1_stack1 sample0_on VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xidle1_p2 idle1_stack2 sample1_on idle1_stack1 VDDA sg13_hv_pmos w=0.6u l=0.5u
xidle1_p3 idle1 sample2_on idle1_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xidle1_n1 idle1 sample0_on VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xidle1_n2 idle1 sample1_on VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xidle1_n3 idle1 sample2_on VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xidle2_p1 idle2_stack1 sample3_on VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xidle2_p2 idle2_stack2 sample4_on idle2_stack1 VDDA sg13_hv_pmos w=0.6u l=0.5u
xidle2_p3 idle2 sample5_on idle2_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xidle2_n1 idle2 sample3_on VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xidle2_n2 idle2 sample4_on VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xidle2_n3 idle2 sample5_on VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xidle3_p1 idle3_stack1 sample6_on VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xidle3_p2 idle3_stack2 sample7_on idle3_stack1 VDDA sg13_hv_pmos w=0.6u l=0.5u
xidle3_p3 idle3 test_on idle3_stack2 VDDA sg13_hv_pmos w=0.6u l=0.5u
xidle3_n1 idle3 sample6_on VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xidle3_n2 idle3 sample7_on VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xidle3_n3 idle3 test_on VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xrequest_n1 request idle1 request_stack1 VSS sg13_hv_nmos w=0.3u l=0.6u
xrequest_n2 request_stack1 idle2 request_stack2 VSS sg13_hv_nmos w=0.3u l=0.6u
xrequest_n3 request_stack2 idle3 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xrequest_p1 request idle1 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xrequest_p2 request idle2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xrequest_p3 request idle3 VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u

* ready while everything is open and a request waits
xready_n1 ready_n free ready_stack VSS sg13_hv_nmos w=0.3u l=0.6u
xready_n2 ready_stack request VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xready_p1 ready_n free VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xready_p2 ready_n request VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xready_n3 ready ready_n VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xready_p3 ready ready_n VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u

* bus keeper on while everything is open and no closing is due
* PARK falls two stages after clear_n and a steering closes three stages after
* it, so the keeper lets go of BUS before a cell or TEST takes it. With no
* request clear stays low and the keeper holds BUS, as in reset.
xpark_n1 park_n free park_stack VSS sg13_hv_nmos w=0.3u l=0.6u
xpark_n2 park_stack clear_n VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xpark_p1 park_n free VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xpark_p2 park_n clear_n VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
* delay table inverter W 1.0, so PARK falls well ahead of the closing
xpark_n3 PARK park_n VSS VSS sg13_hv_nmos w=1u l=0.6u
xpark_p3 PARK park_n VDDA VDDA sg13_hv_pmos w=2u l=0.5u

* clear delay, bus gap 23 to 32 ns over ss, tt and ff in the block testbench
* Only short devices switch here. The long ones have fixed gates and starve the
* slow edges, because a long switching gate throws volts of channel charge onto
* its drain in the model and stalls the transient.
xdelay1_p ready_slow ready VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xdelay1_n ready_slow ready delay_stack1 VSS sg13_hv_nmos w=0.3u l=0.6u
xdelay1_r1 delay_stack1 VDDA delay_stack2 VSS sg13_hv_nmos w=0.3u l=20u
xdelay1_r2 delay_stack2 VDDA VSS VSS sg13_hv_nmos w=0.3u l=20u
xdelay1_c VSS ready_slow VSS VSS sg13_hv_nmos w=2u l=2u
xdelay2_n ready_late ready_slow VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xdelay2_p ready_late ready_slow delay_stack3 VDDA sg13_hv_pmos w=0.3u l=0.5u
xdelay2_r delay_stack3 VSS VDDA VDDA sg13_hv_pmos w=0.3u l=20u

* clear rises late and falls at once
* xclear_p2 is weak on purpose, since it only holds clear_n while ready_late is low
* and would otherwise draw current through the slow ready_late edge.
xclear_p1 clear_n ready VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xclear_p2 clear_n ready_late VDDA VDDA sg13_hv_pmos w=0.3u l=2u
xclear_n1 clear_n ready clear_stack VSS sg13_hv_nmos w=0.3u l=0.6u
xclear_n2 clear_stack ready_late VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xclearp clear clear_n VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xclearn clear clear_n VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* output steering, make before break, delay table inverter W 0.3
* pair 0
xa0_on1 PO_A0_N drive0_on a0_stack5 VSS sg13_hv_nmos w=0.3u l=0.6u
xa0_on2 a0_stack5 PB_A0_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa0_on3 PO_A0_N PO_A0 a0_stack6 VSS sg13_hv_nmos w=0.3u l=0.6u
xa0_on4 a0_stack6 PO_B0_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa0_on5 a0_stack6 drive0_on VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa0_op1 a0_stack7 drive0_on VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa0_op2 a0_stack7 PB_A0_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa0_op3 PO_A0_N PO_A0 a0_stack7 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa0_op4 a0_stack8 PO_B0_N a0_stack7 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa0_op5 PO_A0_N drive0_on a0_stack8 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa0_pop PO_A0 PO_A0_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa0_pon PO_A0 PO_A0_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb0_on1 PO_B0_N drive0_off b0_stack5 VSS sg13_hv_nmos w=0.3u l=0.6u
xb0_on2 b0_stack5 PB_B0_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb0_on3 PO_B0_N PO_B0 b0_stack6 VSS sg13_hv_nmos w=0.3u l=0.6u
xb0_on4 b0_stack6 PO_A0_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb0_on5 b0_stack6 drive0_off VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb0_op1 b0_stack7 drive0_off VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb0_op2 b0_stack7 PB_B0_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb0_op3 PO_B0_N PO_B0 b0_stack7 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb0_op4 b0_stack8 PO_A0_N b0_stack7 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb0_op5 PO_B0_N drive0_off b0_stack8 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb0_pop PO_B0 PO_B0_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb0_pon PO_B0 PO_B0_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* pair 1
xa1_on1 PO_A1_N drive1_on a1_stack5 VSS sg13_hv_nmos w=0.3u l=0.6u
xa1_on2 a1_stack5 PB_A1_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa1_on3 PO_A1_N PO_A1 a1_stack6 VSS sg13_hv_nmos w=0.3u l=0.6u
xa1_on4 a1_stack6 PO_B1_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa1_on5 a1_stack6 drive1_on VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa1_op1 a1_stack7 drive1_on VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa1_op2 a1_stack7 PB_A1_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa1_op3 PO_A1_N PO_A1 a1_stack7 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa1_op4 a1_stack8 PO_B1_N a1_stack7 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa1_op5 PO_A1_N drive1_on a1_stack8 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa1_pop PO_A1 PO_A1_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa1_pon PO_A1 PO_A1_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb1_on1 PO_B1_N drive1_off b1_stack5 VSS sg13_hv_nmos w=0.3u l=0.6u
xb1_on2 b1_stack5 PB_B1_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb1_on3 PO_B1_N PO_B1 b1_stack6 VSS sg13_hv_nmos w=0.3u l=0.6u
xb1_on4 b1_stack6 PO_A1_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb1_on5 b1_stack6 drive1_off VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb1_op1 b1_stack7 drive1_off VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb1_op2 b1_stack7 PB_B1_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb1_op3 PO_B1_N PO_B1 b1_stack7 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb1_op4 b1_stack8 PO_A1_N b1_stack7 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb1_op5 PO_B1_N drive1_off b1_stack8 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb1_pop PO_B1 PO_B1_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb1_pon PO_B1 PO_B1_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* pair 2
xa2_on1 PO_A2_N drive2_on a2_stack5 VSS sg13_hv_nmos w=0.3u l=0.6u
xa2_on2 a2_stack5 PB_A2_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa2_on3 PO_A2_N PO_A2 a2_stack6 VSS sg13_hv_nmos w=0.3u l=0.6u
xa2_on4 a2_stack6 PO_B2_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa2_on5 a2_stack6 drive2_on VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa2_op1 a2_stack7 drive2_on VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa2_op2 a2_stack7 PB_A2_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa2_op3 PO_A2_N PO_A2 a2_stack7 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa2_op4 a2_stack8 PO_B2_N a2_stack7 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa2_op5 PO_A2_N drive2_on a2_stack8 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa2_pop PO_A2 PO_A2_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa2_pon PO_A2 PO_A2_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb2_on1 PO_B2_N drive2_off b2_stack5 VSS sg13_hv_nmos w=0.3u l=0.6u
xb2_on2 b2_stack5 PB_B2_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb2_on3 PO_B2_N PO_B2 b2_stack6 VSS sg13_hv_nmos w=0.3u l=0.6u
xb2_on4 b2_stack6 PO_A2_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb2_on5 b2_stack6 drive2_off VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb2_op1 b2_stack7 drive2_off VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb2_op2 b2_stack7 PB_B2_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb2_op3 PO_B2_N PO_B2 b2_stack7 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb2_op4 b2_stack8 PO_A2_N b2_stack7 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb2_op5 PO_B2_N drive2_off b2_stack8 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb2_pop PO_B2 PO_B2_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb2_pon PO_B2 PO_B2_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* pair 3
xa3_on1 PO_A3_N drive3_on a3_stack5 VSS sg13_hv_nmos w=0.3u l=0.6u
xa3_on2 a3_stack5 PB_A3_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa3_on3 PO_A3_N PO_A3 a3_stack6 VSS sg13_hv_nmos w=0.3u l=0.6u
xa3_on4 a3_stack6 PO_B3_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa3_on5 a3_stack6 drive3_on VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xa3_op1 a3_stack7 drive3_on VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa3_op2 a3_stack7 PB_A3_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa3_op3 PO_A3_N PO_A3 a3_stack7 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa3_op4 a3_stack8 PO_B3_N a3_stack7 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa3_op5 PO_A3_N drive3_on a3_stack8 VDDA sg13_hv_pmos w=0.6u l=0.5u
xa3_pop PO_A3 PO_A3_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xa3_pon PO_A3 PO_A3_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb3_on1 PO_B3_N drive3_off b3_stack5 VSS sg13_hv_nmos w=0.3u l=0.6u
xb3_on2 b3_stack5 PB_B3_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb3_on3 PO_B3_N PO_B3 b3_stack6 VSS sg13_hv_nmos w=0.3u l=0.6u
xb3_on4 b3_stack6 PO_A3_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb3_on5 b3_stack6 drive3_off VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xb3_op1 b3_stack7 drive3_off VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb3_op2 b3_stack7 PB_B3_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb3_op3 PO_B3_N PO_B3 b3_stack7 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb3_op4 b3_stack8 PO_A3_N b3_stack7 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb3_op5 PO_B3_N drive3_off b3_stack8 VDDA sg13_hv_pmos w=0.6u l=0.5u
xb3_pop PO_B3 PO_B3_N VDDA VDDA sg13_hv_pmos w=0.6u l=0.5u
xb3_pon PO_B3 PO_B3_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u

.ends phase_generator
