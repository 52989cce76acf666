// Scalar ports around the sequencer for the OpenROAD flow, so the clock tree and the constraints carry plain names.
module sequencer_block (
    input  logic clk,
    input  logic en,
    input  logic pg_raw,
    output logic bias_en,
    output logic ss_run,
    output logic ss_bypass,
    output logic regulate,
    output logic pgood,
    output logic ready
);

  sequencer core (
      .in ({pg_raw, en, clk}),
      .out({ready, pgood, regulate, ss_bypass, ss_run, bias_en})
  );

endmodule
