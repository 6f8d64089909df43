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

endmodule
