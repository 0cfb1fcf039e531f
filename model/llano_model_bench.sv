// Model bench: trips and POR margin of the real-number model

`timescale 1ns/1ps

module llano_model_bench #(
  // Corner rail and bench reference
  parameter real VDD            = 1.8,
  parameter real VREF_SOURCE    = 1.2,
  parameter real REF_SOURCE_OHM = 1000.0,
  parameter real REF_LOAD_OHM   = 1.2e6,

  // Model parameters, passed through
  parameter real RATIO_FALL     = 60.0 / 162.0,
  parameter real RATIO_RISE     = 59.0 / 162.0,
  parameter real RATIO_REF      = 0.5,
  parameter real OFFSET_V       = 0.0,
  parameter real CMP_FALL_NS    = 400.0,
  parameter real CMP_RISE_NS    = 400.0,
  parameter real BIAS_START_NS  = 230.0,
  parameter real DGL_ASSERT_NS  = 125.0,
  parameter real DGL_RELEASE_NS = 125.0,
  parameter real POR_RELEASE_V  = 1.40,
  parameter real POR_TAU_NS     = 2000.0,
  parameter real POR_COLLAPSE_V = 0.40,
  parameter real POR_LOCKOUT_V  = 1.25,
  parameter real HEADROOM_V     = 1.36,
  parameter real REF_OK_V       = 0.5
);

  // Rail: 1 ms ramp to VDD, then the trip bench's sweep at 1 mV/us from 1.69 V to 1.57 V and back
  localparam real RAMP_END   = 1.0e6;
  localparam real SWEEP_GO   = 1.025e6;
  localparam real SWEEP_TOP  = 1.045e6;
  localparam real SWEEP_FROM = 1.046e6;
  localparam real SWEEP_TURN = SWEEP_FROM + 120.0e3;
  localparam real SWEEP_END  = SWEEP_TURN + 120.0e3;

  real  vdd = 0.0;
  real  vref;
  logic clk = 1'b0;
  logic pd = 1'b0;
  logic por_n;
  logic bod;

  real t08 = -1.0;
  real first_v = -1.0;
  real release_v = -1.0;
  real fall_v = -1.0;
  real rise_v = -1.0;
  bit  low_at_08 = 1'b0;

  llano_watch_model #(
    .RATIO_FALL(RATIO_FALL), .RATIO_RISE(RATIO_RISE), .RATIO_REF(RATIO_REF),
    .OFFSET_V(OFFSET_V), .CMP_FALL_NS(CMP_FALL_NS), .CMP_RISE_NS(CMP_RISE_NS),
    .BIAS_START_NS(BIAS_START_NS), .DGL_ASSERT_NS(DGL_ASSERT_NS),
    .DGL_RELEASE_NS(DGL_RELEASE_NS), .POR_RELEASE_V(POR_RELEASE_V), .POR_TAU_NS(POR_TAU_NS),
    .POR_COLLAPSE_V(POR_COLLAPSE_V), .POR_LOCKOUT_V(POR_LOCKOUT_V), .HEADROOM_V(HEADROOM_V),
    .REF_OK_V(REF_OK_V)
  ) dut (
    .vdd, .vref, .clk, .pd, .por_n, .bod
  );

  // Clock: 10 MHz
  always #50 clk = ~clk;

  // Reference at the pin: the source impedance drops against the ladder only while it is enabled
  assign vref = dut.en ? VREF_SOURCE * REF_LOAD_OHM / (REF_LOAD_OHM + REF_SOURCE_OHM) : VREF_SOURCE;

  // Linear segment from (t0, v0) to (t1, v1)
  function automatic real segment(input real t, input real t0, input real v0, input real t1, input real v1);
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
  endfunction

  // Drive the rail
  always #1 begin
    if ($realtime < RAMP_END)
      vdd = segment($realtime, 0.0, 0.0, RAMP_END, VDD);
    else if ($realtime < SWEEP_GO)
      vdd = VDD;
    else if ($realtime < SWEEP_GO + 5.0e3)
      vdd = segment($realtime, SWEEP_GO, VDD, SWEEP_GO + 5.0e3, 1.70);
    else if ($realtime < SWEEP_TOP)
      vdd = 1.70;
    else if ($realtime < SWEEP_FROM)
      vdd = segment($realtime, SWEEP_TOP, 1.70, SWEEP_FROM, 1.69);
    else if ($realtime < SWEEP_TURN)
      vdd = segment($realtime, SWEEP_FROM, 1.69, SWEEP_TURN, 1.57);
    else
      vdd = segment($realtime, SWEEP_TURN, 1.57, SWEEP_END, 1.69);
  end

  // Catch the rail at 0.8 V and the POR's release on the ramp
  always @(posedge clk) begin
    if (t08 < 0.0 && vdd >= 0.8) begin
      t08 = $realtime;
      low_at_08 = (por_n === 1'b0);
    end
  end
  always @(posedge dut.por_ok)
    if (release_v < 0.0 && $realtime < RAMP_END)
      release_v = vdd;

  // Catch the first rise of por_n after 0.8 V, and both trips on bod
  always @(posedge por_n)
    if (first_v < 0.0 && t08 >= 0.0 && $realtime < SWEEP_GO)
      first_v = vdd;
  always @(posedge bod)
    if (fall_v < 0.0 && $realtime >= SWEEP_FROM && $realtime < SWEEP_TURN)
      fall_v = vdd;
  always @(negedge bod)
    if (rise_v < 0.0 && $realtime >= SWEEP_TURN)
      rise_v = vdd;

  // Report
  initial begin
    $display("model: rail %.3f V, ramp 1 ms, sweep 1 mV/us", VDD);
    #(SWEEP_GO);
    $display("model: ramp done at %.0f us", $realtime / 1.0e3);
    if (bod !== 1'b0 || por_n !== 1'b1)
      $fatal(1, "model: the macro is not in RUN at the end of the ramp (bod=%b por_n=%b)", bod, por_n);
    #(SWEEP_END - SWEEP_GO);
    $display("model: sweep done at %.0f us", $realtime / 1.0e3);
    if (t08 < 0.0 || first_v < 0.0 || release_v < 0.0 || fall_v < 0.0 || rise_v < 0.0)
      $fatal(1, "model: a crossing is missing (t08 %.0f, first %.4f, release %.4f, fall %.4f, rise %.4f)",
             t08, first_v, release_v, fall_v, rise_v);
    $display("release_v = %.6f", release_v);
    $display("first_v = %.6f", first_v);
    $display("por_low_at_08 = %0d", low_at_08);
    $display("fall_v = %.6f", fall_v);
    $display("rise_v = %.6f", rise_v);
    $finish;
  end

endmodule
