`timescale 1ns / 1ps

module copier_bank (
    input  logic [7:0] sample,
    input  logic [3:0] drive,
    input  real        bus_ua,
    input  real        out0_v,
    input  real        out1_v,
    input  real        out2_v,
    input  real        out3_v,
    output real        out0_ua,
    output real        out1_ua,
    output real        out2_ua,
    output real        out3_ua
);

  // pair k is A_k (cell k) and B_k (cell k + 4); DRIVE[k] puts A_k on output k
  real a0_ua, a1_ua, a2_ua, a3_ua;
  real b0_ua, b1_ua, b2_ua, b3_ua;

  memory_cell a0 (.sample(sample[0]), .drive(drive[0]),  .twin_sample(sample[4]), .bus_ua(bus_ua), .out_v(out0_v), .out_ua(a0_ua));
  memory_cell a1 (.sample(sample[1]), .drive(drive[1]),  .twin_sample(sample[5]), .bus_ua(bus_ua), .out_v(out1_v), .out_ua(a1_ua));
  memory_cell a2 (.sample(sample[2]), .drive(drive[2]),  .twin_sample(sample[6]), .bus_ua(bus_ua), .out_v(out2_v), .out_ua(a2_ua));
  memory_cell a3 (.sample(sample[3]), .drive(drive[3]),  .twin_sample(sample[7]), .bus_ua(bus_ua), .out_v(out3_v), .out_ua(a3_ua));
  memory_cell b0 (.sample(sample[4]), .drive(~drive[0]), .twin_sample(sample[0]), .bus_ua(bus_ua), .out_v(out0_v), .out_ua(b0_ua));
  memory_cell b1 (.sample(sample[5]), .drive(~drive[1]), .twin_sample(sample[1]), .bus_ua(bus_ua), .out_v(out1_v), .out_ua(b1_ua));
  memory_cell b2 (.sample(sample[6]), .drive(~drive[2]), .twin_sample(sample[2]), .bus_ua(bus_ua), .out_v(out2_v), .out_ua(b2_ua));
  memory_cell b3 (.sample(sample[7]), .drive(~drive[3]), .twin_sample(sample[3]), .bus_ua(bus_ua), .out_v(out3_v), .out_ua(b3_ua));

  // the output steering closes only with the cell off BUS, so a sampling cell adds nothing
  assign out0_ua = a0_ua + b0_ua;
  assign out1_ua = a1_ua + b1_ua;
  assign out2_ua = a2_ua + b2_ua;
  assign out3_ua = a3_ua + b3_ua;

endmodule
