// Self-checking testbench of the wake-up sequencer, with pg_raw made by a model of the converter's output.
`timescale 1ns / 1ps

module sequencer_tb;

  // CLOCKS OF THE STATE TABLE
  localparam int SYNC_CLOCKS = 2;
  localparam int BIAS_CLOCKS = 8;
  localparam int SOFTSTART_CLOCKS = 48;
  localparam int SETTLE_CLOCKS = 8;
  localparam int PG_SYNC_CLOCKS = 2;
  localparam int FILTER_CLOCKS = 4;
  localparam int HOLD_CLOCKS = 16;
  localparam real PERIOD_NS = 200.0;

  // Edges after en rises at which each output rises in a wake-up with pg_raw high early
  localparam int BIAS_EDGE = SYNC_CLOCKS;
  localparam int SOFTSTART_EDGE = BIAS_EDGE + BIAS_CLOCKS;
  localparam int PGOOD_STATE_EDGE = SOFTSTART_EDGE + SOFTSTART_CLOCKS;
  localparam int PGOOD_EDGE = PGOOD_STATE_EDGE + SETTLE_CLOCKS + FILTER_CLOCKS;
  localparam int READY_EDGE = PGOOD_EDGE + HOLD_CLOCKS;

  logic clk = 1'b0;
  logic en = 1'b0;
  bit clock_on = 1'b1;
  logic pg_raw;
  logic [5:0] out;
  logic bias_en, ss_run, ss_bypass, regulate, pgood, ready;

  assign {ready, pgood, regulate, ss_bypass, ss_run, bias_en} = out;

  sequencer dut (
      .in ({pg_raw, en, clk}),
      .out(out)
  );

  analog_model model (
      .clk,
      .en,
      .bias_en,
      .ss_run,
      .ss_bypass,
      .regulate,
      .pg_raw
  );

  // CLOCK
  // Rising edges fall at 100 ns modulo 200 ns. A stopped clock stays low.
  initial begin
    forever begin
      #(PERIOD_NS / 2);
      if (clock_on) clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
    end
  end

  // REFERENCE
  // The state table, stepped on the same edges as the design and cleared at once by en or pg_raw low.
  typedef enum {
    OFF,
    BIAS,
    SOFTSTART,
    PGOOD,
    READY
  } phase_t;

  phase_t phase = OFF;
  int sync_edges, step_edges, settle_edges, pg_edges, filter_edges, hold_edges;
  bit expected_pgood;
  int edges_since_en;

  task automatic clear_filter();
    pg_edges = 0;
    filter_edges = 0;
    expected_pgood = 1'b0;
  endtask

  task automatic clear_all();
    phase = OFF;
    sync_edges = 0;
    step_edges = 0;
    settle_edges = 0;
    hold_edges = 0;
    clear_filter();
  endtask

  initial clear_all();

  always @(negedge en) clear_all();

  always @(negedge pg_raw) clear_filter();

  always @(posedge en) edges_since_en = 0;

  always @(posedge clk) begin
    edges_since_en++;
    if (en) begin
      bit pgood_before, settled, synced;
      pgood_before = expected_pgood;
      settled = settle_edges >= SETTLE_CLOCKS;
      synced = pg_edges >= PG_SYNC_CLOCKS;

      // power-good filter
      if (!pg_raw) begin
        clear_filter();
      end else begin
        pg_edges++;
        if (settled && synced && !pgood_before) begin
          filter_edges++;
          if (filter_edges == FILTER_CLOCKS) expected_pgood = 1'b1;
        end
      end

      // steps
      case (phase)
        OFF: begin
          sync_edges++;
          if (sync_edges == SYNC_CLOCKS) phase = BIAS;
        end
        BIAS: begin
          step_edges++;
          if (step_edges == BIAS_CLOCKS) begin
            phase = SOFTSTART;
            step_edges = 0;
          end
        end
        SOFTSTART: begin
          step_edges++;
          if (step_edges == SOFTSTART_CLOCKS) phase = PGOOD;
        end
        PGOOD: begin
          if (settle_edges < SETTLE_CLOCKS) settle_edges++;
          if (!pgood_before) hold_edges = 0;
          else begin
            hold_edges++;
            if (hold_edges == HOLD_CLOCKS) phase = READY;
          end
        end
        default: ;
      endcase
    end
  end

  function automatic logic [5:0] expected();
    expected = {
      phase == READY,
      expected_pgood,
      phase == SOFTSTART || phase == PGOOD || phase == READY,
      phase == PGOOD || phase == READY,
      phase == SOFTSTART,
      phase != OFF
    };
  endfunction

  // CHECKS
  // Every output is compared with the reference 1 ns after each edge and event, and every 10 ns.
  int checks = 0;
  int failures = 0;
  int case_failures = 0;
  string case_name = "none";

  task automatic fail(string what);
    failures++;
    case_failures++;
    if (failures <= 30) $display("FAIL %t, %s: %s", $realtime, case_name, what);
  endtask

  task automatic compare(string when);
    logic [5:0] want;
    want = expected();
    checks++;
    if (out !== want) fail($sformatf("%s: outputs %b, expected %b", when, out, want));
  endtask

  always @(posedge clk) #1 compare("after a clock edge");
  always @(en) #1 compare("after en moved");
  always @(pg_raw) #1 compare("after pg_raw moved");

  initial begin
    #8;
    forever begin
      compare("at a 10 ns mark");
      #10;
    end
  end

  // pgood must fall with pg_raw, in the same instant, with no clock edge between
  always @(negedge pg_raw) begin
    checks++;
    #0.5;
    if (pgood) fail("pgood still high 0.5 ns after pg_raw fell");
  end

  // EDGE COUNTS
  int bias_edge, softstart_edge, bypass_edge, pgood_edge, ready_edge, softstart_end_edge;
  int pg_raw_edges;

  task automatic clear_counts();
    bias_edge = -1;
    softstart_edge = -1;
    bypass_edge = -1;
    pgood_edge = -1;
    ready_edge = -1;
    softstart_end_edge = -1;
  endtask

  always @(posedge bias_en) bias_edge = edges_since_en;
  always @(posedge ss_run) softstart_edge = edges_since_en;
  always @(negedge ss_run) softstart_end_edge = edges_since_en;
  always @(posedge ss_bypass) bypass_edge = edges_since_en;
  always @(posedge pgood) if (pgood_edge < 0) pgood_edge = edges_since_en;
  always @(posedge ready) ready_edge = edges_since_en;
  always @(pg_raw) pg_raw_edges++;

  task automatic expect_count(string what, int got, int want);
    checks++;
    if (got != want) fail($sformatf("%s at edge %0d after en, expected %0d", what, got, want));
  endtask

  task automatic expect_wakeup_counts();
    expect_count("bias_en rose", bias_edge, BIAS_EDGE);
    expect_count("ss_run rose", softstart_edge, SOFTSTART_EDGE);
    expect_count("ss_run fell", softstart_end_edge, PGOOD_STATE_EDGE);
    expect_count("ss_bypass rose", bypass_edge, PGOOD_STATE_EDGE);
    expect_count("pgood rose", pgood_edge, PGOOD_EDGE);
    expect_count("ready rose", ready_edge, READY_EDGE);
  endtask

  // STIMULUS
  task automatic wait_edges(int count);
    repeat (count) @(posedge clk);
  endtask

  // en rises 50 ns after a falling clock edge, between edges
  task automatic raise_en();
    @(negedge clk);
    #50;
    clear_counts();
    en = 1'b1;
  endtask

  task automatic drop_en();
    #37;
    en = 1'b0;
  endtask

  task automatic start_case(string name);
    case_name = name;
    case_failures = 0;
    model.load_ma = 1.0;
    model.settled_pct = 99.8;
    model.ripple_pct = 0.0;
    model.ripple_hold_steps = 1;
    model.comparator_start_ns = 3000.0;
    model.minimum_load = 1'b1;
  endtask

  task automatic end_case();
    $display("case %s: %0d failures", case_name, case_failures);
  endtask

  task automatic power_down(real time_ns);
    en = 1'b0;
    #(time_ns);
  endtask

  task automatic wake_up_to_ready();
    raise_en();
    wait_edges(READY_EDGE + 2);
    checks++;
    if (!ready) fail("no ready after a wake-up");
  endtask

  // CASES
  task automatic normal_wakeup();
    start_case("normal wake-up");
    power_down(2000);
    raise_en();
    wait_edges(READY_EDGE + 20);
    expect_wakeup_counts();
    end_case();
  endtask

  // en falls in OFF, BIAS, SOFTSTART, PGOOD (settling, filter, hold) and READY, then a full wake-up
  task automatic en_low_in_each_state();
    int at_edge[7] = '{1, 5, 30, PGOOD_STATE_EDGE + 3, PGOOD_STATE_EDGE + 10, PGOOD_EDGE + 6, READY_EDGE + 4};
    start_case("en low in each state");
    foreach (at_edge[index]) begin
      power_down(2000);
      raise_en();
      wait_edges(at_edge[index]);
      drop_en();
      #1;
      checks++;
      if (out !== 6'b0) fail($sformatf("outputs %b 1 ns after en fell at edge %0d", out, at_edge[index]));
      #1000;
    end
    raise_en();
    wait_edges(READY_EDGE + 4);
    expect_wakeup_counts();
    end_case();
  endtask

  // en low for less than a clock, between two edges and across one
  task automatic en_back_within_a_clock();
    real low_ns[2] = '{60.0, 150.0};
    start_case("en back within a clock");
    foreach (low_ns[index]) begin
      power_down(2000);
      wake_up_to_ready();
      @(negedge clk);
      #20;
      en = 1'b0;
      #1;
      checks++;
      if (out !== 6'b0) fail("outputs not all low 1 ns after a short low on en");
      #(low_ns[index] - 1);
      clear_counts();
      en = 1'b1;
      wait_edges(READY_EDGE + 4);
      expect_wakeup_counts();
    end
    end_case();
  endtask

  // clock stopped in READY at 1 mA: the output sags, and pgood falls with pg_raw without a clock
  task automatic clock_stopped_in_ready();
    realtime fell_at;
    start_case("clock stopped in READY");
    power_down(2000);
    wake_up_to_ready();
    wait_edges(10);
    @(negedge clk);
    clock_on = 1'b0;
    fork
      begin
        @(negedge pg_raw);
        fell_at = $realtime;
      end
      begin
        #5000;
      end
    join_any
    disable fork;
    checks++;
    if (pg_raw) fail("pg_raw did not fall within 5 us of the clock stopping");
    #1;
    checks++;
    if (pgood) fail("pgood still high with the clock stopped and pg_raw low");
    checks++;
    if (!ready) fail("ready fell with the clock stopped");
    #2000;
    clock_on = 1'b1;
    wait_edges(40);
    checks++;
    if (!pgood) fail("pgood did not return once the clock ran again");
    end_case();
  endtask

  // warm re-enable with no load: the output holds, so pg_raw is high from BIAS
  task automatic warm_reenable();
    start_case("pg_raw high from BIAS");
    power_down(2000);
    wake_up_to_ready();
    model.load_ma = 0.0;
    model.minimum_load = 1'b0;
    model.comparator_start_ns = 100.0;
    wait_edges(20);
    @(negedge clk);
    power_down(300);
    raise_en();
    wait_edges(SOFTSTART_EDGE - 1);
    checks++;
    if (!pg_raw || phase != BIAS) fail("pg_raw not high in BIAS, so the case did not run");
    wait_edges(READY_EDGE + 4 - SOFTSTART_EDGE + 1);
    expect_wakeup_counts();
    end_case();
  endtask

  // output settled between the thresholds with ripple, so pg_raw chatters, first faster than the
  // clock and then over a few clocks; then it settles above
  task automatic pg_raw_chatter();
    int edges_before;
    start_case("pg_raw chattering");
    power_down(2000);
    model.settled_pct = 97.75;
    model.ripple_pct = 1.2;
    raise_en();
    wait_edges(PGOOD_STATE_EDGE);
    edges_before = pg_raw_edges;
    wait_edges(100);
    checks++;
    if (pg_raw_edges - edges_before < 20)
      fail($sformatf("only %0d pg_raw edges, so the case did not chatter", pg_raw_edges - edges_before));
    model.ripple_hold_steps = 60;
    edges_before = pg_raw_edges;
    wait_edges(200);
    checks++;
    if (pg_raw_edges - edges_before < 10)
      fail($sformatf("only %0d slow pg_raw edges", pg_raw_edges - edges_before));
    model.ripple_hold_steps = 1;
    model.settled_pct = 99.8;
    model.ripple_pct = 0.3;
    wait_edges(60);
    checks++;
    if (!ready) fail("no ready once pg_raw had stopped chattering");

    // chatter again in READY
    model.settled_pct = 97.75;
    model.ripple_pct = 1.2;
    edges_before = pg_raw_edges;
    wait_edges(100);
    checks++;
    if (pg_raw_edges - edges_before < 20) fail("pg_raw did not chatter in READY");
    end_case();
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    normal_wakeup();
    en_low_in_each_state();
    en_back_within_a_clock();
    clock_stopped_in_ready();
    warm_reenable();
    pg_raw_chatter();

    if (checks < 1000) fail($sformatf("only %0d checks ran", checks));
    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
