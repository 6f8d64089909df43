`timescale 1ns / 1ps

module trim_dac (input real unit_ua, input logic [4:0] trim, output real idac_ua);

  localparam real NOT_A_NUMBER = 0.0 / 0.0;

  // leg sizes in units of unit_ua, as measured, so a mismatched or misrouted leg shows
  real base_units;
  real leg4_units, leg3_units, leg2_units, leg1_units, leg0_units;

  initial begin
    if (!$value$plusargs("trim_dac_base_units=%f", base_units))
      $fatal(1, "trim_dac: +trim_dac_base_units missing");
    if (!$value$plusargs("trim_dac_leg4_units=%f", leg4_units))
      $fatal(1, "trim_dac: +trim_dac_leg4_units missing");
    if (!$value$plusargs("trim_dac_leg3_units=%f", leg3_units))
      $fatal(1, "trim_dac: +trim_dac_leg3_units missing");
    if (!$value$plusargs("trim_dac_leg2_units=%f", leg2_units))
      $fatal(1, "trim_dac: +trim_dac_leg2_units missing");
    if (!$value$plusargs("trim_dac_leg1_units=%f", leg1_units))
      $fatal(1, "trim_dac: +trim_dac_leg1_units missing");
    if (!$value$plusargs("trim_dac_leg0_units=%f", leg0_units))
      $fatal(1, "trim_dac: +trim_dac_leg0_units missing");
  end

  // an unknown TRIM bit gives NaN rather than picking a leg
  assign idac_ua = $isunknown(trim) ? NOT_A_NUMBER
                   : unit_ua * (base_units
                                + (trim[4] ? leg4_units : 0.0)
                                + (trim[3] ? leg3_units : 0.0)
                                + (trim[2] ? leg2_units : 0.0)
                                + (trim[1] ? leg1_units : 0.0)
                                + (trim[0] ? leg0_units : 0.0));

endmodule
