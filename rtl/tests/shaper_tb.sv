// Self-checking testbench of the frequency shaper against a reference model, half a clock cycle at a time.

`timescale 1ps/1ps

module shaper_tb;
  localparam int FAST = 25000;          // 40 MHz bench clock, ps
  localparam int SLOW = 62500;          // 16 MHz fixed clock, ps
  localparam int LEVELS = 16;
  localparam int HOLD = 32;             // pump periods a level
  localparam int ROUND = LEVELS * HOLD; // pump periods a round
  localparam int SYNC_CYCLES = 2;       // EN synchroniser
  localparam int RUN_PERIODS = 8;
  localparam int MAX_ROUNDS = 8;
  localparam int MAX_HOLDS = MAX_ROUNDS * LEVELS;
  localparam int MAX_PERIODS = MAX_HOLDS * HOLD;
  localparam int SHOWN = 20;            // failures printed in full
  localparam logic [14:0] SEED = 15'h0007;

  logic clk = 1'b1;                     // the first half starts with a falling edge
  logic en = 1'b1;
  logic por = 1'b0;
  logic spread = 1'b1;
  logic pclk, run;
  bit   next_en = 1'b1;                 // applied a quarter cycle into the next half
  bit   next_por = 1'b1;
  int   clock_period = FAST;

  int checks = 0;
  int failures = 0;

  shaper dut (.clk, .en, .por, .spread, .pclk, .run);

  // HELPERS
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= SHOWN) $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  function automatic bit enabled();
    return en && !por;
  endfunction

  function automatic int increment_of(input int level);
    return int'($floor((0.3 + 0.4 * level / 15.0) * 1024.0 + 0.5));
  endfunction

  // PRBS-15 (x^15 + x^14 + 1), four steps a round. The all-zero state would lock up, so it reloads the seed.
  function automatic logic [14:0] prbs_next(input logic [14:0] state);
    if (state == '0) return SEED;
    for (int i = 0; i < 4; i++) state = {state[13:0], state[14] ^ state[13]};
    return state;
  endfunction

  // REFERENCE MODEL
  bit          model_gate;              // enable as held by the clock gate
  int          model_edges;             // gated rising edges since the gate opened
  int          model_period;            // pump periods since the reset release, -1 before the first
  int          model_cycle;             // bench-clock cycle within the period
  int          model_length;            // 2 or 3 cycles
  int          model_phase;             // accumulator
  logic [14:0] model_state;             // PRBS state of the round in progress
  bit          model_zero;              // the next round starts from the all-zero state
  bit          model_run;
  int          model_rises;             // PCLK rising edges since time zero
  int          hold_phase[MAX_HOLDS];   // accumulator at the start of each hold
  int          round_word[MAX_ROUNDS];

  task automatic model_reset();
    model_edges = 0;
    model_period = -1;
    model_cycle = 0;
    model_length = 0;
    model_phase = 0;
    model_state = SEED;
    model_zero = 1'b0;
    model_run = 1'b0;
  endtask

  task automatic model_start_period();
    int hold;
    int step;

    model_period++;
    model_cycle = 0;
    model_rises++;
    if (model_period == RUN_PERIODS) model_run = 1'b1;
    hold = model_period / HOLD;
    step = hold % LEVELS;
    if (hold >= MAX_HOLDS) $fatal(1, "shaper_tb: more than %0d holds in one wake-up", MAX_HOLDS);

    if (model_period % HOLD == 0) begin
      if (step == 0 && hold > 0) begin
        model_state = model_zero ? 15'd0 : prbs_next(model_state);
        model_zero = 1'b0;
      end
      if (step == 0) round_word[hold / LEVELS] = int'(model_state[3:0]);
      hold_phase[hold] = model_phase;
    end

    model_phase += increment_of(step ^ int'(model_state[3:0]));
    model_length = model_phase >= 1024 ? 3 : 2;
    model_phase %= 1024;
  endtask

  task automatic model_edge();
    if (!clk) begin
      model_gate = enabled();
      return;
    end
    if (!model_gate) return;

    model_edges++;
    if (!spread) model_rises++;
    if (model_edges <= SYNC_CYCLES) return;

    if (!spread) begin
      model_period++;
      if (model_period == RUN_PERIODS) model_run = 1'b1;
    end else if (model_period < 0 || model_cycle == model_length - 1)
      model_start_period();
    else
      model_cycle++;
  endtask

  // EN and POR act at once. The gate takes the enable only while CLK is low.
  task automatic model_inputs();
    if (!enabled()) model_reset();
    if (!clk) model_gate = enabled();
  endtask

  function automatic bit model_pclk();
    if (!spread) return clk && model_gate;
    if (!enabled() || model_period < 0) return 1'b0;
    return model_cycle == 0 || (model_cycle == 1 && model_length == 3 && clk);
  endfunction

  function automatic bit next_rise_starts(input int period);
    if (!model_gate || model_edges < SYNC_CYCLES || model_period != period - 1) return 1'b0;
    return !spread || model_period < 0 || model_cycle == model_length - 1;
  endfunction

  // DUT RECORD
  int     pclk_rises = 0;
  longint last_rise;
  int     dut_periods;                  // complete periods recorded since the wake-up
  int     period_cycles[MAX_PERIODS];
  int     hold_level[MAX_HOLDS];
  int     period_edges, pair_edges, level_edges, round_edges, sync_edges;

  always @(posedge pclk) begin
    longint length;
    length = $time - last_rise;
    pclk_rises++;
    if (spread) begin
      if (dut_periods >= 0 && dut_periods < MAX_PERIODS)
        period_cycles[dut_periods] = length % longint'(FAST) == 0 ? int'(length / longint'(FAST)) : 0;
      dut_periods++;
      last_rise = $time;
    end
  end

  // Internal clocks, counted from the reset release, for the clock-gating checks
  always @(posedge dut.reset_n) begin
    period_edges = 0;
    pair_edges = 0;
    level_edges = 0;
    round_edges = 0;
    sync_edges = 0;
  end
  always @(posedge dut.clk_period) period_edges++;
  always @(posedge dut.clk_pair) pair_edges++;
  always @(posedge dut.clk_level) level_edges++;
  always @(posedge dut.clk_round) round_edges++;
  always @(posedge dut.clk_sync) sync_edges++;

  // COMPARISON
  function automatic bit flops_reset();
    return dut.sync == 2'b00 && dut.count == 2'b00 && !dut.half && !dut.first
        && !dut.carry_first && !dut.carry_second && dut.accumulator == '0 && dut.hold == '0
        && !dut.run && dut.step == '0 && dut.lfsr == SEED;
  endfunction

  task automatic compare();
    bit expected = model_pclk();

    check(pclk === expected && run === model_run,
          $sformatf("pclk %b run %b, model %b %b (period %0d, cycle %0d of %0d)",
                    pclk, run, expected, model_run, model_period, model_cycle, model_length));
    check(pclk_rises == model_rises,
          $sformatf("%0d PCLK rises, model %0d", pclk_rises, model_rises));
    model_rises = pclk_rises;
    check(dut.clk_on === (clk && model_gate), $sformatf("gated clock %b with CLK %b", dut.clk_on, clk));
    if (!enabled()) check(flops_reset(), "every flop reset while EN is low or POR is high");
  endtask

  // CLOCK
  // Inputs never change together with a clock edge: they are applied a quarter cycle into a half.
  task automatic half();
    clk = ~clk;
    model_edge();
    #(clock_period / 4);
    compare();
    if (next_en != en || next_por != por) begin
      en = next_en;
      por = next_por;
      model_inputs();
      #1;
      compare();
      #(clock_period / 4 - 1);
    end else
      #(clock_period / 4);
  endtask

  task automatic cycles(input int count);
    repeat (2 * count) half();
  endtask

  // Stops with CLK low, just ahead of the edge that starts the period.
  task automatic advance_to(input int period);
    int limit = 8 * (period - model_period + SYNC_CYCLES + 2);
    for (int i = 0; i < limit; i++) begin
      if (!clk && next_rise_starts(period)) return;
      half();
    end
    $fatal(1, "shaper_tb: period %0d not reached in %0d half cycles", period, limit);
  endtask

  task automatic wake_up(input bit by_por);
    dut_periods = -1;
    if (by_por) next_por = 1'b0;
    else        next_en = 1'b1;
    cycles(1);
  endtask

  // LEVEL ROUNDS
  // A hold's level is read from its 32 PCLK periods: the one level whose carries, from the model's
  // accumulator at the start of the hold, give exactly those periods.
  task automatic check_rounds(input string when);
    int holds = dut_periods / HOLD;

    for (int h = 0; h < holds; h++) begin
      int fits = 0;
      int cycles_in_hold = 0;
      hold_level[h] = -1;
      for (int p = h * HOLD; p < (h + 1) * HOLD; p++) cycles_in_hold += period_cycles[p];
      for (int k = 0; k < LEVELS; k++) begin
        int  phase = hold_phase[h];
        bit  same = 1'b1;
        for (int p = h * HOLD; p < (h + 1) * HOLD; p++) begin
          phase += increment_of(k);
          if (period_cycles[p] != (phase >= 1024 ? 3 : 2)) same = 1'b0;
          phase %= 1024;
        end
        if (same) begin
          fits++;
          hold_level[h] = k;
        end
      end
      check(fits == 1, $sformatf("%s, hold %0d: PCLK fits %0d levels", when, h, fits));

      // A first-order accumulator puts the carries within one of 32 f / 1024.
      if (hold_level[h] >= 0)
        check(cycles_in_hold * 1024 - HOLD * (2048 + increment_of(hold_level[h])) < 1024
              && cycles_in_hold * 1024 - HOLD * (2048 + increment_of(hold_level[h])) > -1024,
              $sformatf("%s, hold %0d at level %0d: %0d cycles", when, h, hold_level[h], cycles_in_hold));
    end

    for (int r = 0; r < holds / LEVELS; r++) begin
      int    histogram[LEVELS];
      string order = "";
      string counts = "";
      bit    in_order = 1'b1;
      bit    once = 1'b1;
      foreach (histogram[k]) histogram[k] = 0;
      for (int s = 0; s < LEVELS; s++) begin
        int level = hold_level[r * LEVELS + s];
        if (level >= 0) histogram[level]++;
        if (level != (s ^ round_word[r])) in_order = 1'b0;
        order = {order, $sformatf(" %0d", level)};
      end
      foreach (histogram[k]) begin
        if (histogram[k] != 1) once = 1'b0;
        counts = {counts, $sformatf("%0d", histogram[k])};
      end
      $display("%s, round %0d: word %0d, levels%s", when, r, round_word[r], order);
      check(once, $sformatf("%s, round %0d: every level once (counts %s)", when, r, counts));
      check(in_order, $sformatf("%s, round %0d: order of word %0d", when, r, round_word[r]));
    end
  endtask

  task automatic check_clock_tree(input string when);
    int pairs = model_period / 2 + 1;
    check(period_edges == model_period + 1 && pair_edges == pairs && level_edges == pairs / LEVELS
          && round_edges == pairs / (LEVELS * LEVELS) && sync_edges == 0,
          $sformatf("%s: clock edges period %0d pair %0d level %0d round %0d sync %0d after %0d periods",
                    when, period_edges, pair_edges, level_edges, round_edges, sync_edges, model_period + 1));
  endtask

  // SEQUENCE
  initial begin
    model_reset();
    model_gate = 1'b0;
    model_rises = 0;

    // Power-on reset with EN high. The flops start unknown, so nothing is compared before POR.
    #(FAST / 4);
    por = 1'b1;
    #(FAST / 4);
    cycles(6);
    next_en = 1'b0;
    cycles(1);
    next_por = 1'b0;
    cycles(20);

    // Spread clock over seven rounds. The PRBS state is forced to zero just after the round
    // edge of round 4 (two periods ahead of its first hold), so that whole round runs on word 0.
    wake_up(1'b0);
    advance_to(4 * ROUND - 1);
    half();
    force dut.lfsr_flipped = SEED;      // the register holds the state XOR the seed
    half();
    release dut.lfsr_flipped;
    model_zero = 1'b1;
    half();
    check(dut.lfsr == '0, "PRBS state forced to zero");
    advance_to(7 * ROUND + 5 * HOLD + 13);
    check_clock_tree("spread");
    check_rounds("spread");

    // EN low with PCLK high, in the middle of a hold, and the restart
    next_en = 1'b0;
    cycles(20);
    wake_up(1'b0);
    advance_to(ROUND + 9 * HOLD + 17);
    cycles(1);
    check_clock_tree("after EN low");
    check_rounds("after EN low");

    // POR in the middle of a hold with EN high, and the restart
    next_por = 1'b1;
    cycles(6);
    wake_up(1'b1);
    advance_to(ROUND + 40);
    check_rounds("after POR");

    // Fixed clock
    next_en = 1'b0;
    cycles(4);
    spread = 1'b0;
    clock_period = SLOW;
    cycles(20);
    wake_up(1'b0);
    advance_to(RUN_PERIODS + 30);
    check(period_edges == RUN_PERIODS + 1 && pair_edges == RUN_PERIODS / 2 + 1,
          $sformatf("run counter stopped once run is set (period %0d, pair %0d edges)", period_edges, pair_edges));

    // EN falls with CLK high: PCLK stays high until CLK falls
    next_en = 1'b0;
    cycles(10);
    wake_up(1'b0);
    advance_to(RUN_PERIODS + 12);
    half();
    next_por = 1'b1;
    cycles(4);
    wake_up(1'b1);
    advance_to(RUN_PERIODS + 12);
    next_en = 1'b0;
    cycles(10);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
