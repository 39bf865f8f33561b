// Unknown values on the shaper's outputs once its reset has taken effect, for the RTL or the gate netlist.

`timescale 1ps/1ps

module shaper_reset_tb;
  localparam int FAST = 25000;          // 40 MHz bench clock, ps
  localparam int SLOW = 62500;          // 16 MHz fixed clock, ps
  localparam int ROUND_CYCLES = 1400;   // a round of 512 pump periods and the run, bench-clock cycles

  logic clk = 1'b0;
  logic en;
  logic por;
  logic spread;
  logic pclk, run;
  int   clock_period = FAST;
  bit   counting = 1'b0;
  int   samples = 0;
  int   unknowns = 0;

  shaper dut (.clk, .en, .por, .spread, .pclk, .run);

  always #(clock_period / 2) clk = ~clk;

  // SAMPLES
  // Each output is sampled a quarter cycle after every clock edge.
  always @(clk) begin
    #(clock_period / 4);
    if (counting) begin
      samples += 2;
      if ($isunknown(pclk)) unknowns++;
      if ($isunknown(run)) unknowns++;
    end
  end

  task automatic between_edges(input int count);
    repeat (count) @(negedge clk);
    #(clock_period / 4);
  endtask

  // SEQUENCE
  // The inputs are driven a little after time zero, so that the RTL's asynchronous resets see an
  // edge. The clock gates take their enable while CLK is low, so the reset has taken effect after
  // the next falling edge.
  initial begin
    #(FAST / 8);
    en = 1'b0;
    por = 1'b1;
    spread = 1'b1;
    @(negedge clk);
    counting = 1'b1;

    // Release and a whole round of the spread clock
    between_edges(4);
    por = 1'b0;
    between_edges(2);
    en = 1'b1;
    repeat (ROUND_CYCLES) @(posedge clk);

    // POR with EN high while running, in the middle of a hold
    between_edges(1);
    por = 1'b1;
    between_edges(4);
    por = 1'b0;
    repeat (100) @(posedge clk);

    // Power-down, then the fixed clock
    between_edges(1);
    en = 1'b0;
    between_edges(4);
    spread = 1'b0;
    clock_period = SLOW;
    between_edges(4);
    en = 1'b1;
    repeat (40) @(posedge clk);
    between_edges(1);
    en = 1'b0;
    repeat (10) @(posedge clk);

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
