// llano-watch real-number model

`timescale 1ns/1ps

module llano_watch_model #(
  // Defaults are the tt fit of the model bench (extracted core, 1.80 V, 27 C)

  // Rail ladder taps and reference ladder, as fractions of their supplies
  parameter real RATIO_FALL = 0.370133,
  parameter real RATIO_RISE = 0.364120,
  parameter real RATIO_REF  = 0.500051,

  // Comparator, referred to its inputs
  parameter real OFFSET_V      = 0.474e-3,
  parameter real CMP_FALL_NS   = 230.0,
  parameter real CMP_RISE_NS   = 210.1,
  parameter real BIAS_START_NS = 42.2,

  // Deglitch, both edges of rail_ok and ref_ok
  parameter real DGL_ASSERT_NS  = 121.8,
  parameter real DGL_RELEASE_NS = 120.4,

  // POR: ramp node and release level
  parameter real POR_RELEASE_V = 1.3948,
  parameter real POR_TAU_NS    = 3271.6,

  // Rail levels: POR collapse in every state, lockout while armed, headroom for bias_ok
  parameter real POR_COLLAPSE_V = 0.4043,
  parameter real POR_LOCKOUT_V  = 1.2510,
  parameter real HEADROOM_V     = 1.3565,

  // Reference detector threshold on vref
  parameter real REF_OK_V = 0.6054,

  // Time step of the analog part
  parameter real STEP_NS = 5.0
) (
  input  real  vdd,
  input  real  vref,
  input  logic clk,
  input  logic pd,
  output logic por_n,
  output logic bod
);

  real  vdiv;
  real  vrefd;
  real  vramp = 0.0;
  real  rail_ok_since = 0.0;
  real  ok_in_since = 0.0;
  real  bias_since = 0.0;
  logic rail_ok_target;
  logic rail_ok = 1'b0;
  logic ok_in;
  logic ok_dg = 1'b0;
  logic ok_in_last = 1'b0;
  logic rail_ok_last = 1'b0;
  logic bias_raw = 1'b0;
  logic head_ok;
  logic bias_ok;
  logic arm = 1'b0;
  logic lockout;
  logic ref_ok;
  logic por_ok;
  logic hys;
  logic en;
  logic mask;

  // Sequencer, reset by the POR
  // por_ok starts unknown and falls on the first step, which gives the
  // sequencer's clear the edge that it needs. Its clock is gated off while
  // por_ok is low, so no clock edge would reset it.
  llano_seq sequencer (
    .clk, .rst_n(por_ok), .pd, .bias_ok, .ref_ok, .en, .mask
  );

  // Ladders: the rail ladder is cut at its top and the reference ladder at its foot in power-down
  assign hys   = rail_ok & ~mask;
  assign vdiv  = en ? vdd * (hys ? RATIO_FALL : RATIO_RISE) : 0.0;
  assign vrefd = en ? vref * RATIO_REF : vref;
  assign ref_ok = en & (vref > REF_OK_V);

  // Comparator decision, brown-out without its own bias
  assign rail_ok_target = bias_raw & (vdiv > vrefd + OFFSET_V);

  // Headroom flag and the sequencer's bias_ok
  assign head_ok = vdd > HEADROOM_V;
  assign bias_ok = bias_raw & head_ok;

  // Lockout, only while armed and enabled
  assign lockout = arm & en & (vdd < POR_LOCKOUT_V);

  // Outputs
  assign ok_in = rail_ok & ref_ok;
  assign bod   = mask | ~ok_dg;
  assign por_n = por_ok & ~bod;

  // Follow a level once it has held for its edge's delay
  task automatic inertial(input logic level, input real rise_ns, input real fall_ns,
                          inout logic last, inout real since, inout logic out);
    if (level != last) begin
      last  = level;
      since = $realtime;
    end
    if (out != last && $realtime - since >= (last ? rise_ns : fall_ns))
      out = last;
  endtask

  // Step the analog part
  always #(STEP_NS) begin
    // Charge the POR ramp node; a collapsed rail or the lockout empties it
    if (vdd <= POR_COLLAPSE_V || lockout) begin
      vramp  = 0.0;
      por_ok = 1'b0;
    end else begin
      vramp = vdd + (vramp - vdd) * $exp(-STEP_NS / POR_TAU_NS);
      if (vramp >= POR_RELEASE_V)
        por_ok = 1'b1;
    end

    // Start the bias after enable; it stops at once
    if (!en) begin
      bias_raw   = 1'b0;
      bias_since = $realtime;
    end else if ($realtime - bias_since >= BIAS_START_NS)
      bias_raw = 1'b1;

    // Clear the arm latch while disabled, set it on bias_ok and a good lockout reading
    if (!en)
      arm = 1'b0;
    else if (bias_ok && vdd >= POR_LOCKOUT_V)
      arm = 1'b1;

    // Delay the comparator's output; brown-out at once without bias
    inertial(rail_ok_target, CMP_RISE_NS, CMP_FALL_NS, rail_ok_last, rail_ok_since, rail_ok);
    if (!bias_raw)
      rail_ok = 1'b0;

    // Deglitch rail_ok and ref_ok together
    inertial(ok_in, DGL_RELEASE_NS, DGL_ASSERT_NS, ok_in_last, ok_in_since, ok_dg);
  end

endmodule
