module sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST_EN,
    output logic [7:0] SAMPLE,
    output logic [3:0] DRIVE,
    output logic       TEST,
    output logic       VALID
);

    logic       reset_meta;
    logic       reset_n;
    logic       test_meta;
    logic       test_sync;
    logic [2:0] pointer;

    // a cell drives its output in the four slots after its own sample
    function automatic logic [3:0] drive_pattern(input logic [2:0] slot);
        logic [2:0] age;
        for (int k = 0; k < 4; k++) begin
            age = slot - 3'(k);
            drive_pattern[k] = (age >= 3'd1) && (age <= 3'd4);
        end
    endfunction

    // RST_N asserts at once and is released on the second CLK edge, so the
    // slot registers never see a release close to their own edge
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end

    // test request synchroniser
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
        end else begin
            test_meta <= TEST_EN;
            test_sync <= test_meta;
        end

    // slot registers
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            pointer <= '0;
            SAMPLE  <= '0;
            DRIVE   <= '0;
            TEST    <= 1'b0;
        end else begin
            DRIVE <= drive_pattern(pointer);
            TEST  <= test_sync;
            if (test_sync) begin
                SAMPLE <= '0;
            end else begin
                SAMPLE  <= 8'b1 << pointer;
                pointer <= pointer + 3'd1;
            end
        end

    // decoded rather than registered, so that a power-up state with two or more
    // of SAMPLE and TEST set, or a cell sampling while DRIVE selects it, is
    // flagged from time zero and not one slot late
    wire [8:0] selected = {SAMPLE, TEST};
    wire [3:0] clash = (SAMPLE[3:0] & DRIVE) | (SAMPLE[7:4] & ~DRIVE);
    assign VALID = (selected != '0) && ((selected & (selected - 9'd1)) == '0) && (clash == '0);

endmodule
