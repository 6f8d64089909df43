`timescale 1ns / 1ps

module copy_bench;

  localparam realtime PERIOD = 10us;
  localparam realtime RESET_RELEASE = 5us;

  // CLK rises first at one period, as in the macro bench
  logic CLK = 1'b1;
  // left unknown until time zero, so that asserting it is an edge for the rtl
  logic RST_N;
  logic TEST_EN = 1'b0;
  logic [4:0] TRIM;
  real temp_c, vdda_v, load_v, stop_us;
  real out0_ua, out1_ua, out2_ua, out3_ua, test_ua;
  int code, record;
  string record_path;

  isecop dut (
      .CLK(CLK), .RST_N(RST_N), .TEST_EN(TEST_EN), .TRIM(TRIM),
      .temp_c(temp_c), .vdda_v(vdda_v),
      .out0_v(load_v), .out1_v(load_v), .out2_v(load_v), .out3_v(load_v),
      .out0_ua(out0_ua), .out1_ua(out1_ua), .out2_ua(out2_ua), .out3_ua(out3_ua),
      .test_ua(test_ua));

  initial begin
    if (!$value$plusargs("temp_c=%f", temp_c)) $fatal(1, "copy_bench: +temp_c missing");
    if (!$value$plusargs("vdda_v=%f", vdda_v)) $fatal(1, "copy_bench: +vdda_v missing");
    if (!$value$plusargs("load_v=%f", load_v)) $fatal(1, "copy_bench: +load_v missing");
    if (!$value$plusargs("trim_code=%d", code)) $fatal(1, "copy_bench: +trim_code missing");
    if (!$value$plusargs("stop_us=%f", stop_us)) $fatal(1, "copy_bench: +stop_us missing");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "copy_bench: +record missing");
    TRIM = code[4:0];
    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "copy_bench: cannot write %s", record_path);
    $fdisplay(record, "time_ns master_ua out0_ua out1_ua out2_ua out3_ua");

    #(stop_us * 1us);
    write_line();
    $fclose(record);
    $finish;
  end

  always #(PERIOD / 2) CLK = ~CLK;

  initial begin
    RST_N = 1'b0;
    #(RESET_RELEASE) RST_N = 1'b1;
  end

  function automatic void write_line();
    $fdisplay(record, "%.6f %.12g %.12g %.12g %.12g %.12g",
              $realtime, dut.bus_ua, out0_ua, out1_ua, out2_ua, out3_ua);
  endfunction

  // every change of the master or an output, held until the next line
  always @(dut.bus_ua, out0_ua, out1_ua, out2_ua, out3_ua)
    write_line();

endmodule
