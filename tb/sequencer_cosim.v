`timescale 1ns/10ps
module sequencer_cosim (
    input  CLK,
    input  RST_N,
    input  TEST_EN,
    output SAMPLE0, SAMPLE1, SAMPLE2, SAMPLE3, SAMPLE4, SAMPLE5, SAMPLE6, SAMPLE7,
    output DRIVE0, DRIVE1, DRIVE2, DRIVE3,
    output TEST,
    output VALID
);

    // scalar ports, because d_cosim matches nodes to ports bit by bit in order
    sequencer logic_under_test (
        .CLK(CLK),
        .RST_N(RST_N),
        .TEST_EN(TEST_EN),
        .SAMPLE({SAMPLE7, SAMPLE6, SAMPLE5, SAMPLE4, SAMPLE3, SAMPLE2, SAMPLE1, SAMPLE0}),
        .DRIVE({DRIVE3, DRIVE2, DRIVE1, DRIVE0}),
        .TEST(TEST),
        .VALID(VALID)
    );

`ifdef POWERUP_STATE
    // The flops come up in POWERUP_STATE ({pointer, SAMPLE, DRIVE, TEST}, the
    // slot state of the logic bench) with both synchronisers released, as the
    // kit's flops may when VDDL is powered with RST_N high. Icarus cannot
    // deposit a state in the flop primitive, so the state is forced on the
    // flops' outputs until just after the first CLK edge from POWERUP_RELEASE_NS
    // on. That edge clocks the next state in from the forced one.
    localparam logic [15:0] STATE = `POWERUP_STATE;
    initial begin
        force logic_under_test.pointer = STATE[15:13];
        force logic_under_test.SAMPLE = STATE[12:5];
        force logic_under_test.DRIVE = STATE[4:1];
        force logic_under_test.TEST = STATE[0];
        force logic_under_test.reset_meta = 1'b1;
        force logic_under_test.reset_n = 1'b1;
        force logic_under_test.test_meta = 1'b0;
        force logic_under_test.test_sync = 1'b0;
        #(`POWERUP_RELEASE_NS);
        @(posedge CLK);
        #0.1;
        release logic_under_test.pointer;
        release logic_under_test.SAMPLE;
        release logic_under_test.DRIVE;
        release logic_under_test.TEST;
        release logic_under_test.reset_meta;
        release logic_under_test.reset_n;
        release logic_under_test.test_meta;
        release logic_under_test.test_sync;
    end
`endif

endmodule
