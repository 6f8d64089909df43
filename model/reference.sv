`timescale 1ns / 1ps

module reference (input real temp_c, input real vdda_v, output real unit_ua);

  // trim point, where the block benches take unit_ua
  localparam real TRIM_TEMP_C = 27.0;
  localparam real TRIM_VDDA_V = 3.3;

  real trim_point_ua;
  real temp_linear_per_k;
  real temp_square_per_k2;
  real supply_per_v;

  initial begin
    if (!$value$plusargs("reference_unit_ua=%f", trim_point_ua))
      $fatal(1, "reference: +reference_unit_ua missing");
    if (!$value$plusargs("reference_temp_linear_per_k=%f", temp_linear_per_k))
      $fatal(1, "reference: +reference_temp_linear_per_k missing");
    if (!$value$plusargs("reference_temp_square_per_k2=%f", temp_square_per_k2))
      $fatal(1, "reference: +reference_temp_square_per_k2 missing");
    if (!$value$plusargs("reference_supply_per_v=%f", supply_per_v))
      $fatal(1, "reference: +reference_supply_per_v missing");
  end

  real delta_temp, delta_supply;
  assign delta_temp = temp_c - TRIM_TEMP_C;
  assign delta_supply = vdda_v - TRIM_VDDA_V;

  assign unit_ua = trim_point_ua
                   * (1.0 + temp_linear_per_k * delta_temp + temp_square_per_k2 * delta_temp * delta_temp)
                   * (1.0 + supply_per_v * delta_supply);

endmodule
