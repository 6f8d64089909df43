`timescale 1ns / 1ps

module isecop (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST_EN,
    input  logic [4:0] TRIM,
    input  real        temp_c,
    input  real        vdda_v,
    input  real        out0_v,
    input  real        out1_v,
    input  real        out2_v,
    input  real        out3_v,
    output real        out0_ua,
    output real        out1_ua,
    output real        out2_ua,
    output real        out3_ua,
    output real        test_ua
);

  real unit_ua;
  real idac_ua;
  real bus_ua;
  logic [7:0] sample;
  logic [3:0] drive;
  logic test;
  logic valid;

  // master path
  reference reference (.temp_c(temp_c), .vdda_v(vdda_v), .unit_ua(unit_ua));
  trim_dac trim_dac (.unit_ua(unit_ua), .trim(TRIM), .idac_ua(idac_ua));
  master_mirror master_mirror (.idac_ua(idac_ua), .test(test), .bus_ua(bus_ua), .test_ua(test_ua));

  // refresh
  sequencer sequencer (.CLK(CLK), .RST_N(RST_N), .TEST_EN(TEST_EN), .SAMPLE(sample), .DRIVE(drive), .TEST(test),
                       .VALID(valid));

  // the phase generator admits no cell to BUS while VALID is low
  copier_bank copier_bank (
      .sample(valid ? sample : 8'b0), .drive(drive), .bus_ua(bus_ua),
      .out0_v(out0_v), .out1_v(out1_v), .out2_v(out2_v), .out3_v(out3_v),
      .out0_ua(out0_ua), .out1_ua(out1_ua), .out2_ua(out2_ua), .out3_ua(out3_ua));

endmodule
