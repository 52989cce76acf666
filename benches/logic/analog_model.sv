// Behavioural model of the converter's output and power-good comparator, which makes pg_raw for the sequencer's benches.
`timescale 1ns / 1ps

module analog_model (
    input  logic clk,
    input  logic en,
    input  logic bias_en,
    input  logic ss_run,
    input  logic ss_bypass,
    input  logic regulate,
    output logic pg_raw
);

  // SETTINGS
  // The benches change these between cases. Levels are in % of the 3.00 V target.
  real load_ma = 1.0;          // external load; 20 uA of minimum load is added
  real settled_pct = 99.8;     // output once the loop has settled on the bypassed reference
  real ripple_pct = 0.0;       // peak of a pseudo-random ripple seen by the comparator
  int ripple_hold_steps = 1;   // steps of 10 ns that each ripple value lasts
  real comparator_start_ns = 3000.0;  // comparator held low after bias_en, as its power-up detector does
  bit minimum_load = 1'b1;

  // CONSTANTS
  localparam real STEP_NS = 10.0;
  localparam real COUT_PF = 500.0;
  localparam real LOOP_TAU_NS = 300.0;
  localparam real SOFTSTART_TAU_NS = 2000.0;
  localparam real FLOOR_PCT = 55.0;  // output with the pump off, near VIN
  localparam real RISE_PCT = 98.5;
  localparam real FALL_PCT = 97.0;
  localparam real CLOCK_LOST_NS = 300.0;
  localparam int DELAY_STEPS = 30;  // comparator delay of 0.3 us

  real vout_pct = 0.0;
  real reference_pct = 0.0;
  real last_edge_ns = -1.0e9;
  real powered_since_ns = 0.0;
  bit comparator = 1'b0;
  bit [DELAY_STEPS-1:0] delay_line = '0;
  logic [15:0] lfsr = 16'hace1;
  int ripple_age = 0;

  initial pg_raw = 1'b0;

  always @(posedge clk) last_edge_ns = $realtime;

  always @(posedge bias_en) powered_since_ns = $realtime;

  // OUTPUT AND COMPARATOR
  // Steps fall 3 ns after every 10 ns mark, so pg_raw never moves on a clock edge.
  task automatic step();
    real now, sag, target, seen;
    bit clock_running, pumping;

    now = $realtime;
    clock_running = (now - last_edge_ns) < CLOCK_LOST_NS;
    pumping = en && regulate && clock_running;
    sag = (load_ma + (minimum_load ? 0.02 : 0.0)) * 1.0e-3 / (COUT_PF * 1.0e-12) * 1.0e-9 / 3.0 * 100.0 * STEP_NS;

    // soft-start node follows the output until SOFTSTART, then ramps to the reference
    if (ss_bypass && en) reference_pct = 100.0;
    else if (ss_run && en) reference_pct += (100.0 - reference_pct) * STEP_NS / SOFTSTART_TAU_NS;
    else reference_pct = vout_pct;

    if (pumping) begin
      target = reference_pct * settled_pct / 100.0;
      vout_pct += (target - vout_pct) * STEP_NS / LOOP_TAU_NS;
    end else begin
      vout_pct -= sag;
      if (vout_pct < FLOOR_PCT) vout_pct = FLOOR_PCT;
    end

    ripple_age++;
    if (ripple_age >= ripple_hold_steps) begin
      ripple_age = 0;
      repeat (16) lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    end
    seen = vout_pct + ripple_pct * (real'(lfsr) / 32767.5 - 1.0);

    if (!(en && bias_en) || now - powered_since_ns < comparator_start_ns) begin
      comparator = 1'b0;
      delay_line = '0;
    end else begin
      if (!comparator && seen > RISE_PCT) comparator = 1'b1;
      else if (comparator && seen < FALL_PCT) comparator = 1'b0;
      delay_line = {delay_line[DELAY_STEPS-2:0], comparator};
    end
    pg_raw = delay_line[DELAY_STEPS-1];
  endtask

  initial begin
    #3;
    forever begin
      step();
      #(STEP_NS);
    end
  end

endmodule
