// Wake-up sequencer

`timescale 1ns/1ps

module llano_seq #(
  parameter int SETTLE_CYCLES = 20
) (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  input  logic bias_ok,
  input  logic ref_ok,
  output logic en,
  output logic mask
);

  localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES + 1);
  localparam logic [COUNT_WIDTH-1:0] LAST_COUNT = COUNT_WIDTH'(SETTLE_CYCLES - 1);

  // State codes {en, run}, 2'b01 unused
  localparam logic [1:0] OFF    = 2'b00;
  localparam logic [1:0] SETTLE = 2'b10;
  localparam logic [1:0] RUN    = 2'b11;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] pd_sync;
  logic [1:0] bias_sync;
  logic [1:0] ref_sync;
  logic       pd_synced;
  logic       ready;
  logic [1:0] state;
  logic [1:0] state_next;
  logic [COUNT_WIDTH-1:0] count;
  logic [COUNT_WIDTH-1:0] count_next;
  logic       clock_request;
  logic       gated_clk;

  // Gate the clock at its pin
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .GATE(clock_request),
    .CLK (clk),
    .GCLK(gated_clk)
  );

  // Release reset on the clock
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Synchronise pd
  // The pd synchroniser resets to power-down so that en cannot pulse before the first sample of pd arrives.
  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n)
      pd_sync <= 2'b11;
    else
      pd_sync <= {pd_sync[0], pd};

  // Synchronise bias_ok and ref_ok
  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) begin
      bias_sync <= 2'b00;
      ref_sync  <= 2'b00;
    end else begin
      bias_sync <= {bias_sync[0], bias_ok};
      ref_sync  <= {ref_sync[0], ref_ok};
    end

  assign pd_synced = pd_sync[1];
  assign ready     = bias_sync[1] & ref_sync[1];

  // Decide the next state and count
  // Unused codes and counts past LAST_COUNT fall through to OFF with a zero count.
  always_comb begin
    state_next = OFF;
    count_next = '0;

    if (count <= LAST_COUNT)
      case (state)
        OFF:
          if (!pd_synced)
            state_next = SETTLE;

        SETTLE:
          if (pd_synced)
            state_next = OFF;
          else if (!ready)
            state_next = SETTLE;
          else if (count == LAST_COUNT)
            state_next = RUN;
          else begin
            state_next = SETTLE;
            count_next = count + 1'b1;
          end

        RUN:
          if (pd_synced || !ready)
            state_next = SETTLE;
          else
            state_next = RUN;

        default:
          state_next = OFF;
      endcase
  end

  // Request an edge wherever one would change a flop
  // Each term is the difference between flops' next values and their own, so
  // an edge that the gate holds back is one that a free clock would have
  // wasted. Only the first-stage terms read a raw input, and every other flop
  // that is due to change holds the request through a term of flops alone, so
  // a raw input that catches the gate's latch near an edge can cut short only
  // an edge on which no flop but a first stage would change.
  assign clock_request = rst_n & (
      (reset_sync != 2'b11) ||
      ({pd_sync[0], pd} != pd_sync) ||
      ({bias_sync[0], bias_ok} != bias_sync) ||
      ({ref_sync[0], ref_ok} != ref_sync) ||
      (state == SETTLE) ||
      (state_next != state) ||
      (count_next != count));

  // Register the state and count
  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) begin
      state <= OFF;
      count <= '0;
    end else begin
      state <= state_next;
      count <= count_next;
    end

  // Drive outputs from the state flops
  // mask decodes both bits so that the unused code 01 keeps it raised; no legal
  // transition switches both bits at once, so it cannot glitch low.
  assign en   = state[1];
  assign mask = ~(state[1] & state[0]);

endmodule
