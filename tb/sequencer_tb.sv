`timescale 1ns / 1ps

module sequencer_tb;

    localparam int PERIOD = 10_000;
    localparam int SETTLE = 1_000;

    // test_en and the release of RST_N each pass two synchroniser flops
    localparam int SYNC_SLOTS = 2;

    logic       CLK = 1'b0;
    // left unknown until time zero, so that asserting it is an edge for the rtl
    logic       RST_N;
    logic       TEST_EN = 1'b0;
    logic [7:0] SAMPLE;
    logic [3:0] DRIVE;
    logic       TEST;

    bit clock_on = 1'b0;
    int passed = 0;
    int failed = 0;
    int next_cell = 0;
    int events = 0;
    logic [12:0] held;

    sequencer dut (.*);

    always begin
        #(PERIOD / 2);
        if (clock_on) CLK = ~CLK;
    end

    always @(SAMPLE or DRIVE or TEST) events++;

    function automatic logic [3:0] expected_drive(int slot);
        int age;
        for (int k = 0; k < 4; k++) begin
            age = (slot - k + 8) % 8;
            expected_drive[k] = age >= 1 && age <= 4;
        end
    endfunction

    function automatic logic [12:0] outputs();
        return {TEST, DRIVE, SAMPLE};
    endfunction

    task automatic check(string what, logic [12:0] got, logic [12:0] want);
        if (got === want) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ns, %s: TEST DRIVE SAMPLE = %b %b %b, expected %b %b %b",
                     $time, what, got[12], got[11:8], got[7:0], want[12], want[11:8], want[7:0]);
        end
    endtask

    task automatic normal_slots(int count);
        repeat (count) begin
            @(posedge CLK);
            #SETTLE;
            check($sformatf("sample slot of cell %0d", next_cell), outputs(),
                  {1'b0, expected_drive(next_cell), 8'(1 << next_cell)});
            next_cell = (next_cell + 1) % 8;
        end
    endtask

    task automatic release_slots;
        repeat (SYNC_SLOTS) begin
            @(posedge CLK);
            #SETTLE;
            check("reset release", outputs(), '0);
        end
    endtask

    task automatic test_slots(int count);
        repeat (count) begin
            @(posedge CLK);
            #SETTLE;
            check($sformatf("test slot before cell %0d", next_cell), outputs(),
                  {1'b1, expected_drive(next_cell), 8'b0});
        end
    endtask

    task automatic stop_clock;
        @(negedge CLK);
        clock_on = 1'b0;
        held = outputs();
        events = 0;
    endtask

    task automatic check_frozen(string what);
        check({what, ", outputs held"}, outputs(), held);
        if (events == 0 && CLK === 1'b0) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ns, %s: %0d output events with CLK stopped", $time, what, events);
        end
    endtask

    initial begin
        // reset from time zero
        RST_N = 1'b0;
        #SETTLE;
        check("in reset", outputs(), '0);
        clock_on = 1'b1;
        #(3 * PERIOD);
        check("in reset with CLK running", outputs(), '0);
        @(negedge CLK);
        #(PERIOD / 4) RST_N = 1'b1;
        release_slots();

        // two rounds
        normal_slots(16);

        // test_en raised and dropped mid-slot
        #(PERIOD / 4) TEST_EN = 1'b1;
        normal_slots(SYNC_SLOTS);
        test_slots(4);
        #(PERIOD / 4) TEST_EN = 1'b0;
        test_slots(SYNC_SLOTS);
        normal_slots(10);

        // stopped clock in normal operation
        stop_clock();
        #(PERIOD / 4) TEST_EN = 1'b1;
        #(PERIOD) TEST_EN = 1'b0;
        #(PERIOD) TEST_EN = 1'b1;
        #(5 * PERIOD);
        check_frozen("normal slot");
        clock_on = 1'b1;
        normal_slots(SYNC_SLOTS);
        test_slots(3);

        // stopped clock in test mode
        stop_clock();
        #(PERIOD / 4) TEST_EN = 1'b0;
        #(5 * PERIOD);
        check_frozen("test slot");
        clock_on = 1'b1;
        test_slots(SYNC_SLOTS);
        normal_slots(9);

        // asynchronous reset mid-slot, test_en held through it
        #(PERIOD / 4) TEST_EN = 1'b1;
        RST_N = 1'b0;
        #1;
        check("reset asserted mid-slot", outputs(), '0);
        #(2 * PERIOD);
        check("held in reset", outputs(), '0);
        @(negedge CLK);
        #(PERIOD / 4) RST_N = 1'b1;
        next_cell = 0;
        release_slots();
        normal_slots(SYNC_SLOTS);
        test_slots(2);
        #(PERIOD / 4) TEST_EN = 1'b0;
        test_slots(SYNC_SLOTS);
        normal_slots(8);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish;
    end

    initial begin
        #(200 * PERIOD);
        $display("FAIL: time-out at %0t ns", $time);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1);
    end

endmodule
