`timescale 1ns / 1ps

module logic_tb;

    localparam int PERIOD = 10_000;
    localparam int SETTLE = 1_000;
    localparam int SYNC_SLOTS = 2;
    localparam real LOAD_V = 1.5;
    // the model runs without copy errors here, so this only separates one cell from none or two
    localparam real TOLERANCE = 1e-6;

    logic       CLK = 1'b0;
    // left unknown until time zero, so that asserting it is an edge for the rtl
    logic       RST_N;
    logic       TEST_EN = 1'b0;
    real        out_ua [4];
    real        test_ua;
    real        held [4];

    bit clock_on = 1'b0;
    int checks = 0;
    int failures = 0;
    int next_cell = 0;
    // the cell sampling in the slot now running, -1 for none
    int sampling = -1;
    realtime last_rise = 0;
    int events = 0;
    // the cell that each output should carry, -1 for none, and the cells charged so far
    int holder [4];
    bit charged [8];

    isecop dut (
        .CLK(CLK), .RST_N(RST_N), .TEST_EN(TEST_EN), .TRIM(5'd14),
        .temp_c(27.0), .vdda_v(3.3),
        .out0_v(LOAD_V), .out1_v(LOAD_V), .out2_v(LOAD_V), .out3_v(LOAD_V),
        .out0_ua(out_ua[0]), .out1_ua(out_ua[1]), .out2_ua(out_ua[2]), .out3_ua(out_ua[3]),
        .test_ua(test_ua));

    wire [7:0] sample = dut.sample;
    wire [3:0] drive = dut.drive;
    wire       test = dut.test;
    wire       valid = dut.valid;

    always begin
        #(PERIOD / 2);
        if (clock_on) CLK = ~CLK;
    end

    always @(posedge CLK) last_rise = $realtime;

    // the phases change only on a rising CLK edge or with RST_N
    always @(sample or drive or test or valid) begin
        events++;
        if (RST_N === 1'b1 && $realtime != last_rise && $realtime != 0)
            fail($sformatf("phases changed %0t ns after the last rising CLK edge", $realtime - last_rise));
    end

    task automatic fail(string what);
        failures++;
        $display("FAIL at %0t ns: %s (SAMPLE %b DRIVE %b TEST %b VALID %b)", $time, what, sample, drive, test, valid);
    endtask

    task automatic verify(bit good, string what);
        checks++;
        if (!good) fail(what);
    endtask

    // cells of a pair that put current on its output, and the last of them
    task automatic drivers(input int pair, output int count, output int driver);
        real a, b;
        count = 0;
        driver = -1;
        case (pair)
            0: begin a = dut.copier_bank.a0_ua; b = dut.copier_bank.b0_ua; end
            1: begin a = dut.copier_bank.a1_ua; b = dut.copier_bank.b1_ua; end
            2: begin a = dut.copier_bank.a2_ua; b = dut.copier_bank.b2_ua; end
            default: begin a = dut.copier_bank.a3_ua; b = dut.copier_bank.b3_ua; end
        endcase
        if (a != 0.0) begin count++; driver = pair; end
        if (b != 0.0) begin count++; driver = pair + 4; end
    endtask

    // each output carries the master from exactly the cell of its pair that sampled last
    task automatic check_outputs(string slot);
        real master = dut.master_mirror.ratio * dut.idac_ua;
        int driver, count;
        for (int k = 0; k < 4; k++) begin
            drivers(k, count, driver);
            if (holder[k] < 0) begin
                verify(count == 0 && out_ua[k] == 0.0,
                       $sformatf("%s: output %0d driven before either cell of its pair sampled", slot, k));
            end else begin
                verify(count == 1 && driver == holder[k],
                       $sformatf("%s: output %0d driven by %0d cells, the last one cell %0d, not cell %0d",
                                 slot, k, count, driver, holder[k]));
                verify(out_ua[k] > master * (1 - TOLERANCE) && out_ua[k] < master * (1 + TOLERANCE),
                       $sformatf("%s: output %0d gives %g uA against a master of %g uA", slot, k, out_ua[k], master));
            end
            verify(!(sample[k] && driver == k) && !(sample[k + 4] && driver == k + 4),
                   $sformatf("%s: output %0d driven by its sampling cell", slot, k));
        end
    endtask

    // the cell that sampled in the slot just ended now holds its copy
    task automatic slot_edge();
        @(posedge CLK);
        if (sampling >= 0) begin
            holder[sampling % 4] = sampling;
            charged[sampling] = 1'b1;
            sampling = -1;
        end
        #SETTLE;
    endtask

    task automatic normal_slots(int count);
        repeat (count) begin
            slot_edge();
            verify(sample == 8'(1 << next_cell) && !test && valid,
                   $sformatf("slot of cell %0d: SAMPLE %b", next_cell, sample));
            verify(test_ua == 0.0, "TEST pin carries current outside test mode");
            check_outputs($sformatf("slot of cell %0d", next_cell));
            sampling = next_cell;
            next_cell = (next_cell + 1) % 8;
            @(negedge CLK);
        end
    endtask

    task automatic test_slots(int count);
        real master;
        repeat (count) begin
            slot_edge();
            master = dut.master_mirror.ratio * dut.idac_ua;
            verify(sample == 8'b0 && test && valid, $sformatf("test slot before cell %0d", next_cell));
            verify(test_ua > master * (1 - TOLERANCE) && test_ua < master * (1 + TOLERANCE),
                   $sformatf("test slot: TEST pin %g uA against a master of %g uA", test_ua, master));
            check_outputs($sformatf("test slot before cell %0d", next_cell));
            @(negedge CLK);
        end
    endtask

    task automatic release_slots();
        repeat (SYNC_SLOTS) begin
            slot_edge();
            verify(sample == 8'b0 && drive == 4'b0 && !test && !valid, "phases left reset before the synchroniser let go");
            check_outputs("reset release");
        end
        @(negedge CLK);
    endtask

    // Reset ends a running sample, and DRIVE low hands every output to its B
    // cell, which may hold a copy.
    task automatic in_reset();
        if (sampling >= 0) charged[sampling] = 1'b1;
        sampling = -1;
        next_cell = 0;
        for (int k = 0; k < 4; k++) holder[k] = charged[k + 4] ? k + 4 : -1;
    endtask

    task automatic stopped(string what);
        clock_on = 1'b0;
        events = 0;
        for (int k = 0; k < 4; k++) held[k] = out_ua[k];
        #(5 * PERIOD);
        verify(events == 0, $sformatf("%s: %0d phase events with CLK stopped", what, events));
        for (int k = 0; k < 4; k++)
            verify(out_ua[k] == held[k], $sformatf("%s: output %0d moved with CLK stopped", what, k));
        check_outputs(what);
    endtask

    initial begin
        // reset from time zero, the cells discharged
        for (int c = 0; c < 8; c++) charged[c] = 1'b0;
        in_reset();
        RST_N = 1'b0;
        #SETTLE;
        verify(sample == 8'b0 && drive == 4'b0 && !test && !valid, "phases in reset");
        clock_on = 1'b1;
        #(3 * PERIOD);
        verify(sample == 8'b0 && drive == 4'b0 && !test && !valid, "phases in reset with CLK running");
        check_outputs("reset");
        @(negedge CLK);
        #(PERIOD / 4) RST_N = 1'b1;
        release_slots();

        // two rounds
        normal_slots(16);

        // test mode raised and dropped mid-slot
        #(PERIOD / 4) TEST_EN = 1'b1;
        normal_slots(SYNC_SLOTS);
        test_slots(4);
        #(PERIOD / 4) TEST_EN = 1'b0;
        test_slots(SYNC_SLOTS);
        normal_slots(10);

        // CLK stopped in a normal slot, with a request that rises and falls unseen
        stopped("CLK stopped in a normal slot");
        #(PERIOD / 4) TEST_EN = 1'b1;
        #(PERIOD) TEST_EN = 1'b0;
        clock_on = 1'b1;
        normal_slots(9);

        // CLK stopped in test mode
        #(PERIOD / 4) TEST_EN = 1'b1;
        normal_slots(SYNC_SLOTS);
        test_slots(1);
        stopped("CLK stopped in a test slot");
        #(PERIOD / 4) TEST_EN = 1'b0;
        clock_on = 1'b1;
        test_slots(SYNC_SLOTS);
        normal_slots(9);

        // reset mid-slot discharges nothing, but the schedule starts again at cell 0
        #(PERIOD / 4) RST_N = 1'b0;
        in_reset();
        #1;
        verify(sample == 8'b0 && drive == 4'b0 && !test && !valid, "phases after reset asserted mid-slot");
        check_outputs("reset asserted mid-slot");
        #(2 * PERIOD);
        @(negedge CLK);
        #(PERIOD / 4) RST_N = 1'b1;
        release_slots();
        normal_slots(8);

        $display("logic bench: %0d checks, %0d failures", checks, failures);
        $finish;
    end

    initial begin
        #(300 * PERIOD);
        $display("FAIL: time-out at %0t ns", $time);
        $fatal(1);
    end

endmodule
