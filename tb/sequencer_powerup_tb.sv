`timescale 1ns / 1ps

module sequencer_powerup_tb;

    localparam int PERIOD = 10_000;
    localparam int SETTLE = 1_000;
    localparam int ROUND = 8;
    // one round to reach the rotation and a second to see it whole
    localparam int EDGES = 2 * ROUND;
    // DRIVE enters VALID, so every one of its sixteen states is tried
    parameter int DRIVE_STATES = 16;
    localparam int STATES = DRIVE_STATES << 12;
    localparam int REPORTED = 10;

    logic       CLK = 1'b0;
    // high from time zero, and no reset is ever applied
    logic       RST_N = 1'b1;
    logic       TEST_EN = 1'b0;
    logic [7:0] SAMPLE;
    logic [3:0] DRIVE;
    logic       TEST;
    logic       VALID;
    wire  [8:0] selected = {SAMPLE, TEST};
    wire  [3:0] clash = (SAMPLE[3:0] & DRIVE) | (SAMPLE[7:4] & ~DRIVE);
    wire        exactly_one = selected != '0 && (selected & (selected - 9'd1)) == '0 && clash == '0;

    // slot flops at power-up
    logic [7:0] sample_state;
    logic [2:0] pointer_state;
    logic [3:0] drive_state;
    logic       test_state;

    logic [3:0] schedule [8];
    int         sampler_seen [EDGES + 1];
    logic [3:0] drive_seen [EDGES + 1];
    logic       test_seen [EDGES + 1];

    int checked = 0;
    int failing = 0;
    int errors = 0;
    string first_error;

    sequencer dut (.*);

    // The reset synchroniser is loaded as released and the test synchroniser as
    // idle, since a low reset_n clears the slot flops at once and TEST_EN is low.
`ifdef NETLIST
    // force_data and release_data, one forced data input for each flop of the netlist
    `include "sequencer_flops.svh"

    // Icarus cannot deposit a state in the kit's flop primitive, so the state
    // is clocked in through forced data inputs. The first edge sets reset_n,
    // which is still unknown at the first state.
    task automatic load();
        force_data();
        repeat (2) begin
            #(PERIOD / 2) CLK = 1'b1;
            #(PERIOD / 2) CLK = 1'b0;
        end
        release_data();
    endtask
`else
    task automatic load();
        force dut.reset_meta = 1'b1;
        force dut.reset_n = 1'b1;
        force dut.test_meta = 1'b0;
        force dut.test_sync = 1'b0;
        force dut.SAMPLE = sample_state;
        force dut.pointer = pointer_state;
        force dut.DRIVE = drive_state;
        force dut.TEST = test_state;
        #1;
        release dut.reset_meta;
        release dut.reset_n;
        release dut.test_meta;
        release dut.test_sync;
        release dut.SAMPLE;
        release dut.pointer;
        release dut.DRIVE;
        release dut.TEST;
    endtask
`endif

    // A_k drives OUT_k in the four slots after its own sample
    function automatic logic [3:0] drive_pattern(input int sampler);
        for (int k = 0; k < 4; k++) begin
            int age = (sampler - k + 8) % 8;
            drive_pattern[k] = age >= 1 && age <= 4;
        end
    endfunction

    // the sampling cell, -1 for none or more than one
    function int cell_of(input logic [7:0] sample);
        case (sample)
            8'h01: cell_of = 0;
            8'h02: cell_of = 1;
            8'h04: cell_of = 2;
            8'h08: cell_of = 3;
            8'h10: cell_of = 4;
            8'h20: cell_of = 5;
            8'h40: cell_of = 6;
            8'h80: cell_of = 7;
            default: cell_of = -1;
        endcase
    endfunction

    task error(input string what);
        if (errors++ == 0) first_error = what;
    endtask

    // sample point 0 is at power-up, then two in each slot
    task check_valid(input int point);
        if (^selected === 1'bx || VALID !== exactly_one)
            error($sformatf("VALID %b at sample point %0d with SAMPLE %b TEST %b", VALID, point, SAMPLE, TEST));
    endtask

    // the first edge from which every slot follows the rotation to the end
    function int rotation_start();
        int start, sampler;
        start = EDGES + 1;
        for (int edge_count = EDGES; edge_count >= 1; edge_count--) begin
            sampler = sampler_seen[edge_count];
            if (sampler < 0 || test_seen[edge_count] !== 1'b0 || drive_seen[edge_count] !== schedule[sampler])
                break;
            if (edge_count < EDGES && sampler_seen[edge_count + 1] != (sampler + 1) % 8)
                break;
            start = edge_count;
        end
        return start;
    endfunction

    task automatic run_state(input logic [15:0] code);
        int start;
        {test_state, pointer_state, sample_state} = code[11:0];
        drive_state = DRIVE_STATES == 16 ? code[15:12] : {4{code[12]}};
        errors = 0;
        load();
        #SETTLE check_valid(0);

        for (int edge_count = 1; edge_count <= EDGES; edge_count++) begin
            #(PERIOD / 2 - SETTLE) CLK = 1'b1;
            #SETTLE;
            check_valid(2 * edge_count - 1);
            if (^SAMPLE === 1'bx || (SAMPLE & (SAMPLE - 8'd1)) != '0)
                error($sformatf("SAMPLE %b after edge %0d", SAMPLE, edge_count));
            sampler_seen[edge_count] = cell_of(SAMPLE);
            drive_seen[edge_count] = DRIVE;
            test_seen[edge_count] = TEST;
            #(PERIOD / 2 - SETTLE) CLK = 1'b0;
            #SETTLE check_valid(2 * edge_count);
        end

        start = rotation_start();
        if (start > ROUND)
            error($sformatf("rotation reached only at edge %0d", start));

        checked++;
        if (errors > 0) begin
            if (failing++ < REPORTED)
                $display("FAIL power-up SAMPLE %b pointer %0d DRIVE %b TEST %b: %s (%0d errors)",
                         sample_state, pointer_state, drive_state, test_state, first_error, errors);
        end
    endtask

    // every state of SAMPLE, pointer, TEST and DRIVE
    initial begin
        for (int sampler = 0; sampler < 8; sampler++) schedule[sampler] = drive_pattern(sampler);
        for (int code = 0; code < STATES; code++) run_state(16'(code));
        $display("power-up states: %0d checked, %0d failing", checked, failing);
        $finish;
    end

endmodule
