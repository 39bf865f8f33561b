// Self-checking testbench of the frequency shaper.

`timescale 1ps/1ps

module shaper_tb;
  localparam int FAST = 25000;          // 40 MHz bench clock, ps
  localparam int SLOW = 62500;          // 16 MHz fixed clock, ps
  localparam int HOLD = 32;
  localparam int ROUND = 16;
  localparam int HOLDS = 4 * ROUND;
  localparam int PERIODS = HOLDS * HOLD;
  localparam int RUN_PERIODS = 8;

  logic clk = 1'b0;
  logic en = 1'b1;
  logic por = 1'b0;
  logic spread = 1'b1;
  logic pclk, run;
  int   clock_period = FAST;

  int checks = 0;
  int failures = 0;

  longint rise_at[PERIODS + 1];
  longint fall_at[PERIODS + 1];
  int     level_of[PERIODS + 1];
  int     first_round[2][ROUND];
  longint ready_at, run_at;
  int     period_edges, pair_edges, level_edges, round_edges, sync_edges;

  shaper dut (.clk, .en, .por, .spread, .pclk, .run);

  always #(clock_period / 2) clk = ~clk;

  // EDGE MONITORS
  always @(posedge dut.reset_n) ready_at = $time;
  always @(posedge dut.clk_period) period_edges++;
  always @(posedge dut.clk_pair) pair_edges++;
  always @(posedge dut.clk_level) level_edges++;
  always @(posedge dut.clk_round) round_edges++;
  always @(posedge dut.clk_sync) sync_edges++;
  always @(posedge run) run_at = $time;

  // WATCHDOG
  initial begin
    #2ms;
    $display("watchdog: testbench did not finish");
    $display("failures = %0d", failures + 1);
    $fatal(1, "shaper self-check hung");
  end

  // HELPERS
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  function automatic int increment_of(input int k);
    return int'($floor((0.3 + 0.4 * k / 15.0) * 1024.0 + 0.5));
  endfunction

  function automatic bit flops_reset();
    return dut.sync == 2'b00 && dut.count == 2'b00 && !dut.half && !dut.first
        && !dut.carry_first && !dut.carry_second && dut.accumulator == '0 && dut.hold == '0
        && !dut.run && dut.step == '0 && dut.lfsr == dut.SEED;
  endfunction

  task automatic power_down(input int cycles, input string mode);
    en = 1'b0;
    repeat (2) @(posedge clk);
    for (int i = 0; i < cycles; i++) begin
      @(posedge clk) #(clock_period / 4);
      check(!pclk && !run, {"PCLK and run low in power-down, ", mode});
      check(flops_reset(), {"every flop reset in power-down, ", mode});
      check(!dut.clk_on, {"gated clock stopped in power-down, ", mode});
      @(negedge clk) #(clock_period / 4);
      check(!pclk && !dut.clk_on, {"PCLK low in power-down, ", mode});
    end
  endtask

  // Wake up between clock edges and wait for the internal reset release.
  task automatic wake_up();
    ready_at = -1;
    run_at = -1;
    @(negedge clk) #(clock_period / 8);
    en = 1'b1;
    for (int i = 0; i < 8 && ready_at < 0; i++) @(posedge clk) #1;
    check(ready_at >= 0, "reset released within 8 cycles of EN");
    period_edges = 0;
    pair_edges = 0;
    level_edges = 0;
    round_edges = 0;
    sync_edges = 0;
  endtask

  // Record every PCLK edge of the shaped clock, and the level seen in the middle of each period.
  task automatic capture(input int periods);
    for (int p = 0; p <= periods; p++) begin
      @(posedge pclk) rise_at[p] = $time;
      @(negedge pclk) fall_at[p] = $time;
      level_of[p] = int'(dut.level);
    end

    // Capture ends in the middle of the period that tick periods + 1 starts.
    check(period_edges == periods + 1, $sformatf("one period edge a period (%0d)", period_edges));
    check(pair_edges == periods / 2 + 1, $sformatf("one pair edge in two periods (%0d)", pair_edges));
    check(level_edges == (periods / 2 + 1) / (HOLD / 2),
          $sformatf("one level edge a hold (%0d)", level_edges));
    check(round_edges == (periods / 2 + 1) / (HOLD / 2 * ROUND),
          $sformatf("one round edge a round (%0d)", round_edges));
    check(sync_edges == 0, "synchroniser clock stopped after the reset release");
  endtask

  task automatic check_periods(input int periods);
    for (int p = 0; p < periods; p++) begin
      longint length = rise_at[p + 1] - rise_at[p];
      longint high = fall_at[p] - rise_at[p];
      longint low = rise_at[p + 1] - fall_at[p];
      check(length == 2 * FAST || length == 3 * FAST,
            $sformatf("period %0d lasts 2 or 3 cycles (%0d ps)", p, length));
      check(2 * high == length && 2 * low == length,
            $sformatf("period %0d halves are N/2 (high %0d ps, low %0d ps)", p, high, low));
    end
  endtask

  // The level of a hold is read in its middle. The next level may show up to two
  // periods early, because the accumulator works a pair of periods ahead.
  task automatic check_holds(input int holds);
    int reference = 0;   // accumulator of a one-step-a-period model
    for (int j = 0; j < holds; j++) begin
      longint cycles = 0;
      int     k = level_of[j * HOLD + HOLD / 2];
      for (int p = j * HOLD; p < (j + 1) * HOLD; p++) begin
        cycles += (rise_at[p + 1] - rise_at[p]) / FAST;
        reference += increment_of(k);
        check((rise_at[p + 1] - rise_at[p]) == (reference >= 1024 ? 3 : 2) * FAST,
              $sformatf("period %0d matches the one-step model", p));
        reference %= 1024;
        if (p < (j + 1) * HOLD - 2)
          check(level_of[p] == k, $sformatf("level constant over hold %0d", j));
      end

      // A first-order accumulator puts the carry count within one of 32 f / 1024.
      check((cycles * 1024 - HOLD * (2048 + increment_of(k))) < 1024
            && (cycles * 1024 - HOLD * (2048 + increment_of(k))) > -1024,
            $sformatf("hold %0d at level %0d: %0d cycles in %0d periods", j, k, cycles, HOLD));
    end

    for (int r = 0; r < holds / ROUND; r++) begin
      logic [15:0] seen = '0;
      for (int j = r * ROUND; j < (r + 1) * ROUND; j++) seen[level_of[j * HOLD + HOLD / 2]] = 1'b1;
      check(&seen, $sformatf("round %0d holds every level once (%b)", r, seen));
    end
  endtask

  task automatic check_run_after(input longint rise);
    check(run_at == rise, $sformatf("run rises with the edge that ends period %0d", RUN_PERIODS));
  endtask

  // SEQUENCE
  initial begin
    longint mean_ps;
    int     rises;
    longint fixed_rise[RUN_PERIODS + 1];

    // Power-on reset with EN high
    #1000 por = 1'b1;
    repeat (6) @(posedge clk);
    #(clock_period / 4);
    check(flops_reset() && !pclk && !run, "every flop reset and PCLK low while POR is high");
    en = 1'b0;
    @(negedge clk) por = 1'b0;

    // Spread clock
    power_down(20, "spread");
    wake_up();
    capture(PERIODS);
    check_periods(PERIODS);
    check_holds(HOLDS);
    check_run_after(rise_at[RUN_PERIODS]);
    for (int j = 0; j < ROUND; j++) first_round[0][j] = level_of[j * HOLD + HOLD / 2];
    mean_ps = (rise_at[PERIODS] - rise_at[0]) / PERIODS;
    $display("mean period over %0d periods = %0d ps", PERIODS, mean_ps);
    check(mean_ps > 2 * FAST + FAST * 48 / 100 && mean_ps < 2 * FAST + FAST * 52 / 100,
          "mean period near 2.5 cycles");

    // All-zero register reloads the seed
    @(posedge dut.clk_level) #(FAST / 4);
    force dut.lfsr_flipped = dut.SEED;
    #(FAST);
    release dut.lfsr_flipped;
    check(dut.lfsr == '0, "register holds the forced zero");
    for (int i = 0; i < ROUND + 1 && dut.lfsr == '0; i++) @(posedge dut.clk_level) #1;
    check(dut.lfsr == dut.SEED, "zero state reloads the seed");

    // Wake-up repeats the first round
    power_down(20, "spread, second");
    wake_up();
    capture(ROUND * HOLD);
    check_periods(ROUND * HOLD);
    check_holds(ROUND);
    for (int j = 0; j < ROUND; j++) first_round[1][j] = level_of[j * HOLD + HOLD / 2];
    for (int j = 0; j < ROUND; j++)
      check(first_round[0][j] == first_round[1][j], "reseeded: the first round repeats after wake-up");

    // Power-on reset while running
    por = 1'b1;
    #(clock_period / 8);
    check(flops_reset() && !pclk && !run, "POR resets every flop at once");
    repeat (4) @(posedge clk);
    #(clock_period / 4);
    check(flops_reset() && !pclk && !dut.clk_on, "clock stopped while POR is high");
    en = 1'b0;
    @(negedge clk) por = 1'b0;

    // Fixed clock
    power_down(4, "spread");
    spread = 1'b0;
    clock_period = SLOW;
    power_down(20, "fixed");
    wake_up();
    rises = 0;
    for (int i = 0; i < 4 * RUN_PERIODS && rises <= RUN_PERIODS; i++) begin
      @(posedge clk) #(clock_period / 4);
      check(pclk == clk, "PCLK follows CLK, high phase");
      if (rises <= RUN_PERIODS) begin
        fixed_rise[rises] = $time - clock_period / 4;
        rises++;
      end
      @(negedge clk) #(clock_period / 4);
      check(pclk == clk, "PCLK follows CLK, low phase");
    end
    check(rises == RUN_PERIODS + 1, $sformatf("fixed clock ran %0d rising edges after the reset release", RUN_PERIODS + 1));
    check_run_after(fixed_rise[RUN_PERIODS]);
    repeat (40) begin
      @(posedge clk) #(clock_period / 4);
      check(pclk && run, "run stays high, PCLK high");
      @(negedge clk) #(clock_period / 4);
      check(!pclk && run, "run stays high, PCLK low");
    end
    check(period_edges == RUN_PERIODS + 1 && pair_edges == RUN_PERIODS / 2 + 1,
          "run counter stops once run is set");
    power_down(20, "fixed");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "shaper self-check failed");
    $finish;
  end
endmodule
