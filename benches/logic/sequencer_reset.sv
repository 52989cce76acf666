// Reset test of the wake-up sequencer in Icarus, which counts unknown outputs from the first low on en onwards.
`timescale 1ns / 1ps

module sequencer_reset;

  logic clk = 1'bx;
  logic en = 1'bx;
  logic pg_raw;
  logic model_pg_raw;
  logic [5:0] out;
  bit reset_seen = 1'b0;

  // Inputs are unknown until en first falls, as after power-up.
  assign pg_raw = reset_seen ? model_pg_raw : 1'bx;

  sequencer dut (
      .in ({pg_raw, en, clk}),
      .out(out)
  );

  analog_model model (
      .clk      (clk),
      .en       (en),
      .bias_en  (out[0]),
      .ss_run   (out[1]),
      .ss_bypass(out[2]),
      .regulate (out[3]),
      .pg_raw   (model_pg_raw)
  );

  // CLOCK
  // Unknown for the first 150 ns, then 5 MHz with rising edges at 100 ns modulo 200 ns.
  initial begin
    #150;
    clk = 1'b0;
    forever begin
      #50;
      clk = 1'b1;
      #100;
      clk = 1'b0;
      #50;
    end
  end

  // SAMPLES
  int samples = 0;
  int unknown_outputs = 0;

  initial begin
    #8;
    forever begin
      if (reset_seen) begin
        samples++;
        for (int bit_index = 0; bit_index < 6; bit_index++)
          if (out[bit_index] === 1'bx || out[bit_index] === 1'bz) unknown_outputs++;
      end
      #10;
    end
  end

  // STIMULUS
  // en low with the clock still unknown, a wake-up to READY, a second power-down and a wake-up
  // that is cut in SOFTSTART.
  initial begin
    #40;
    en = 1'b0;
    #1;
    reset_seen = 1'b1;
    #2010;
    en = 1'b1;
    #20000;
    if (out[5] !== 1'b1) begin
      $display("error: no ready in the first wake-up, so not every state was reached");
      $fatal(1);
    end
    en = 1'b0;
    #1000;
    en = 1'b1;
    #4000;
    en = 1'b0;
    #2000;

    if (samples < 2000) begin
      $display("error: only %0d samples", samples);
      $fatal(1);
    end
    $display("%0d samples of 6 outputs", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
