`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int PERIOD = 10_000;
    localparam int SETTLE = 1_000;
    localparam int RESET_SLOTS = 3;
    // two edges for the reset synchroniser and the first slot
    localparam int RELEASE_SLOTS = 3;

    logic       CLK = 1'b0;
    // left unknown until time zero, so that asserting it is an edge for the rtl
    logic       RST_N;
    logic       TEST_EN = 1'b0;
    logic [7:0] SAMPLE;
    logic [3:0] DRIVE;
    logic       TEST;
    logic       VALID;

    int in_reset = -1;
    int after_release = -1;

    sequencer dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    function automatic int unknowns();
        logic [13:0] outputs = {VALID, TEST, DRIVE, SAMPLE};
        int count = 0;
        for (int k = 0; k < 14; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) count++;
        return count;
    endfunction

    initial begin
        // reset with CLK running
        RST_N = 1'b0;
        #SETTLE;
        repeat (RESET_SLOTS) @(posedge CLK);
        #SETTLE;
        in_reset = unknowns();
        $display("in reset: VALID TEST DRIVE SAMPLE = %b %b %b %b", VALID, TEST, DRIVE, SAMPLE);

        // release between edges
        @(negedge CLK);
        #(PERIOD / 4) RST_N = 1'b1;
        after_release = 0;
        repeat (RELEASE_SLOTS) begin
            @(posedge CLK);
            #SETTLE;
            after_release += unknowns();
            $display("after release: VALID TEST DRIVE SAMPLE = %b %b %b %b", VALID, TEST, DRIVE, SAMPLE);
        end

        $display("unknown outputs: %0d in reset, %0d after release", in_reset, after_release);
        $finish;
    end

    initial begin
        #((RESET_SLOTS + RELEASE_SLOTS + 10) * PERIOD);
        $display("FAIL: time-out at %0t ns", $time);
        $fatal(1);
    end

endmodule
