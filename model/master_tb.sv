`timescale 1ns / 1ps

module master_tb;

  real temp_c, vdda_v;
  real unit_ua, idac_ua, bus_ua, test_ua;
  logic [4:0] trim;

  reference reference (.temp_c(temp_c), .vdda_v(vdda_v), .unit_ua(unit_ua));
  trim_dac trim_dac (.unit_ua(unit_ua), .trim(trim), .idac_ua(idac_ua));
  master_mirror master_mirror (.idac_ua(idac_ua), .test(1'b1), .bus_ua(bus_ua), .test_ua(test_ua));

  initial begin
    if (!$value$plusargs("temp_c=%f", temp_c))
      $fatal(1, "master_tb: +temp_c missing");
    if (!$value$plusargs("vdda_v=%f", vdda_v))
      $fatal(1, "master_tb: +vdda_v missing");

    // TEST reading at every code
    for (int code = 0; code < 32; code++) begin
      trim = code[4:0];
      #1;
      $display("test_ua_code%0d = %.9e", code, test_ua);
    end
    $finish;
  end

endmodule
