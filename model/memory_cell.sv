`timescale 1ns / 1ps

module memory_cell (
    input  logic sample,
    input  logic drive,
    input  logic twin_sample,
    input  real  bus_ua,
    input  real  out_v,
    output real  out_ua
);

  // the droop is a ramp, so the output is stepped at this interval while held
  localparam realtime UPDATE = 100ns;
  // each handover's charge is spread evenly over this window
  localparam realtime GLITCH_WINDOW = 1us;

  real bus_gap_ns;
  realtime bus_gap;
  real injection;
  real first_injection;
  real twin_kick;
  real conductance_per_v;
  real bus_v;
  real droop_ua_per_us;
  real glitch_fc;

  initial begin
    if (!$value$plusargs("memory_cell_bus_gap_ns=%f", bus_gap_ns))
      $fatal(1, "memory_cell: +memory_cell_bus_gap_ns missing");
    bus_gap = bus_gap_ns * 1ns;
    if (!$value$plusargs("memory_cell_injection=%f", injection))
      $fatal(1, "memory_cell: +memory_cell_injection missing");
    if (!$value$plusargs("memory_cell_first_injection=%f", first_injection))
      $fatal(1, "memory_cell: +memory_cell_first_injection missing");
    if (!$value$plusargs("memory_cell_twin_kick=%f", twin_kick))
      $fatal(1, "memory_cell: +memory_cell_twin_kick missing");
    if (!$value$plusargs("memory_cell_conductance_per_v=%f", conductance_per_v))
      $fatal(1, "memory_cell: +memory_cell_conductance_per_v missing");
    if (!$value$plusargs("memory_cell_bus_v=%f", bus_v))
      $fatal(1, "memory_cell: +memory_cell_bus_v missing");
    if (!$value$plusargs("memory_cell_droop_ua_per_us=%f", droop_ua_per_us))
      $fatal(1, "memory_cell: +memory_cell_droop_ua_per_us missing");
    if (!$value$plusargs("memory_cell_glitch_fc=%f", glitch_fc))
      $fatal(1, "memory_cell: +memory_cell_glitch_fc missing");
  end

  // a discharged cell holds no current until its first sample
  real held_ua = 0.0;
  realtime held_at = 0;
  logic last_sample = 1'bx;
  logic last_drive = 1'bx;
  bit charged = 1'b0;
  bit glitch_on = 1'b0;
  bit tick = 1'b0;

  // The gate switch opens a BUS gap before any BUS steering moves, so a sample
  // holds the BUS current from before its slot's edge, also when TEST takes the
  // master at that edge.
  real bus_before_ua;
  always @(bus_ua) bus_before_ua <= #(bus_gap) bus_ua;

  // sample taken as the gate switch opens
  // Only a 1 to 0 edge counts, since the edge out of reset from X is no sample.
  // A first sample charges C_H from 0 V and keeps its own error.
  // SAMPLE and DRIVE change in separate delta cycles, so the VALID gating can
  // pulse a cell's sample bit within one time step. Such a pulse is no sample.
  realtime sample_rose_at = 0;
  always @(sample) begin
    if (sample === 1'b1 && last_sample !== 1'b1)
      sample_rose_at = $realtime;
    if (sample === 1'b0 && last_sample === 1'b1 && $realtime > sample_rose_at) begin
      held_ua = bus_before_ua * (1.0 + (charged ? injection : first_injection));
      held_at = $realtime;
      charged = 1'b1;
    end
    last_sample = sample;
  end

  always @(drive) begin
    if (drive === 1'b1 && last_drive === 1'b0) begin
      glitch_on = 1'b1;
      glitch_on <= #(GLITCH_WINDOW) 1'b0;
    end
    last_drive = drive;
  end

  always #(UPDATE) tick = ~tick;

  // held current against the output voltage, the twin's sample phases, the hold time and the handover
  real hold_us;
  real kick;
  real glitch_ua;
  always @(sample, drive, twin_sample, out_v, charged, held_ua, glitch_on, tick) begin
    hold_us = ($realtime - held_at) / 1us;
    kick = twin_sample ? twin_kick : 0.0;
    glitch_ua = glitch_on ? glitch_fc * 1e-9 / (GLITCH_WINDOW / 1s) : 0.0;
    // Icarus reports every concatenation as unknown, so the bits are tested one by one
    if ($isunknown(sample) || $isunknown(drive) || $isunknown(twin_sample))
      out_ua = 0.0 / 0.0;
    else if (drive && !sample && charged)
      out_ua = held_ua * (1.0 + conductance_per_v * (out_v - bus_v)) * (1.0 + kick)
               - droop_ua_per_us * hold_us + glitch_ua;
    else
      out_ua = 0.0;
  end

endmodule
