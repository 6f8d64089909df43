`timescale 1ns / 1ps

module master_mirror (input real idac_ua, input logic test, output real bus_ua, output real test_ua);

  localparam real NOT_A_NUMBER = 0.0 / 0.0;

  real ratio;

  initial begin
    if (!$value$plusargs("master_mirror_ratio=%f", ratio))
      $fatal(1, "master_mirror: +master_mirror_ratio missing");
  end

  // test steering, NaN on both while test is unknown
  assign bus_ua = $isunknown(test) ? NOT_A_NUMBER : test ? 0.0 : ratio * idac_ua;
  assign test_ua = $isunknown(test) ? NOT_A_NUMBER : test ? ratio * idac_ua : 0.0;

endmodule
