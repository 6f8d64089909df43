`timescale 1ns / 1ps

module sequencer_latency_tb;

    localparam int PERIOD = 10_000;
    localparam int SETTLE = 1_000;
    localparam int WATCH = 24;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       TEST_EN = 1'b0;
    logic [7:0] SAMPLE;
    logic [3:0] DRIVE;
    logic       TEST;
    logic       VALID;

    logic [7:0] sampled = '0;
    logic [7:0] sampling = '0;
    int first_sample = -1;
    int outputs_valid = -1;
    int all_sampled = -1;
    int test_start = -1;
    int test_end = -1;
    int resume = -1;

    sequencer dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // A_k is cell k, B_k is cell k + 4, and DRIVE[k] high hands OUT_k to A_k
    function automatic logic driven_by_sampled();
        for (int k = 0; k < 4; k++)
            if (!sampled[DRIVE[k] ? k : k + 4]) return 1'b0;
        return 1'b1;
    endfunction

    task automatic next_edge();
        @(posedge CLK);
        #SETTLE;
        sampled = sampled | sampling;
        sampling = SAMPLE;
    endtask

    initial begin
        repeat (3) @(posedge CLK);

        // release between edges, then count rising edges
        @(negedge CLK);
        #(PERIOD / 4) RST_N = 1'b1;
        for (int edge_count = 1; edge_count <= WATCH; edge_count++) begin
            next_edge();
            if (first_sample < 0 && SAMPLE != '0) first_sample = edge_count;
            if (driven_by_sampled()) begin
                if (outputs_valid < 0) outputs_valid = edge_count;
            end else begin
                outputs_valid = -1;
            end
            if (all_sampled < 0 && sampled == 8'hff) all_sampled = edge_count;
        end

        // test request raised and dropped between edges
        @(negedge CLK);
        #(PERIOD / 4) TEST_EN = 1'b1;
        for (int edge_count = 1; edge_count <= 8 && test_start < 0; edge_count++) begin
            next_edge();
            if (TEST) test_start = edge_count;
        end
        repeat (2) next_edge();
        @(negedge CLK);
        #(PERIOD / 4) TEST_EN = 1'b0;
        for (int edge_count = 1; edge_count <= 8 && resume < 0; edge_count++) begin
            next_edge();
            if (!TEST && test_end < 0) test_end = edge_count;
            if (SAMPLE != '0) resume = edge_count;
        end

        $display("first_sample_edge = %0d", first_sample);
        $display("outputs_valid_edge = %0d", outputs_valid);
        $display("all_sampled_edge = %0d", all_sampled);
        $display("test_start_edge = %0d", test_start);
        $display("test_end_edge = %0d", test_end);
        $display("resume_edge = %0d", resume);
        $finish;
    end

    initial begin
        #((WATCH + 40) * PERIOD);
        $display("FAIL: time-out at %0t ns", $time);
        $fatal(1);
    end

endmodule
