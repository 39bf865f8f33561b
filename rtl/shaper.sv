// First-order delta-sigma shaper that spreads the pump clock over 2 to 3 bench-clock cycles.

module shaper_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);
`ifdef SYNTHESIS
  sg13g2_lgcp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated = clk & enable_latched;
`endif
endmodule

module shaper (
  input  logic clk,
  input  logic en,
  input  logic por,
  input  logic spread,
  output logic pclk,
  output logic run
);
  localparam logic [14:0] SEED = 15'h0007;  // first round 7 6 5 4 3 2 1 0 15 14 ...: levels 0 to 3 and 12 to 15 fall in the ripple window

  logic        clear_n;         // asynchronous clear, power-down or power-on reset
  logic        clk_on;          // bench clock gated by the enable
  logic        clk_sync;
  logic        clk_period;      // one pulse per pump period
  logic        clk_pair;        // one pulse per two pump periods
  logic        clk_level;       // one pulse per level hold
  logic        clk_round;       // one pulse per round of 16 levels
  logic [1:0]  sync;
  logic        reset_n;
  logic [1:0]  count;           // 01 first cycle, 00 second, 10 third
  logic        half;
  logic        last;
  logic        first;           // the period in progress is the first of its pair
  logic        long_period;     // the period in progress lasts 3 cycles
  logic        carry_first;
  logic        carry_second;
  logic [10:0] sum_first;
  logic [10:0] sum_second;
  logic [9:0]  accumulator;
  logic [9:0]  increment;
  logic [3:0]  hold;            // pairs of periods into the level
  logic [3:0]  step;
  logic [14:0] lfsr;
  logic [14:0] lfsr_flipped;    // register contents XOR SEED
  logic [3:0]  level;

  // CLOCK ENABLE AND RESET
  assign clear_n = en & ~por;

  shaper_clock_gate gate_enable (.clk(clk), .enable(clear_n), .gated(clk_on));

  // The synchroniser runs from the period clock, which has every edge of clk_on while the
  // period counter is held in reset, and stops its own clock once the reset is released.
  shaper_clock_gate gate_sync (.clk(clk_period), .enable(~sync[1]), .gated(clk_sync));

  always_ff @(posedge clk_sync or negedge clear_n)
    if (!clear_n) sync <= 2'b00;
    else          sync <= {sync[0], 1'b1};

  assign reset_n = sync[1];

  // PERIOD COUNTER
  assign long_period = first ? carry_first : carry_second;
  assign last = (count == 2'b10) | (count == 2'b00 & ~long_period);

  always_ff @(posedge clk_on or negedge reset_n)
    if (!reset_n)    count <= 2'b00;
    else if (spread) count <= last ? 2'b01 : (count == 2'b00 ? 2'b10 : 2'b00);

  // A 3-cycle period keeps PCLK high for half a cycle more, from the falling edge.
  always_ff @(negedge clk_on or negedge reset_n)
    if (!reset_n) half <= 1'b0;
    else          half <= count[0] & long_period;

  // PUMP CLOCK
  // count[0] and half change on opposite edges, so their OR is free of glitches.
  assign pclk = spread ? (count[0] | half) : clk_on;

  // PERIOD AND PAIR DOMAINS
  // In fixed-clock mode these domains run only until run is set, as the run counter.
  shaper_clock_gate gate_period (.clk(clk_on), .enable(spread ? last : ~run), .gated(clk_period));

  always_ff @(posedge clk_period or negedge reset_n)
    if (!reset_n) first <= 1'b0;
    else          first <= ~first;

  shaper_clock_gate gate_pair (.clk(clk_period), .enable(~first), .gated(clk_pair));

  // The accumulator takes two periods per clock to halve its clock power. The carries
  // are those of two single steps, so the sequence is that of one step a period.
  assign sum_first  = {1'b0, accumulator} + {1'b0, increment};
  assign sum_second = {1'b0, sum_first[9:0]} + {1'b0, increment};

  // Pair tick 5 starts period 9, so run rises once 8 periods are complete and the G1 bootstrap has
  // charged. The analog side also waits for the bias-good flag before it releases the loop.
  always_ff @(posedge clk_pair or negedge reset_n)
    if (!reset_n) begin
      accumulator  <= '0;
      carry_first  <= 1'b0;
      carry_second <= 1'b0;
      hold         <= '0;
      run          <= 1'b0;
    end else begin
      accumulator  <= sum_second[9:0];
      carry_first  <= sum_first[10];
      carry_second <= sum_second[10];
      hold         <= hold + 4'd1;
      run          <= run | (hold == 4'd4 && step == 4'd0);
    end

  // LEVEL AND ROUND
  shaper_clock_gate gate_level (.clk(clk_pair), .enable(hold == 4'd15), .gated(clk_level));

  always_ff @(posedge clk_level or negedge reset_n)
    if (!reset_n) step <= '0;
    else          step <= step + 4'd1;

  shaper_clock_gate gate_round (.clk(clk_level), .enable(step == 4'd15), .gated(clk_round));

  // The register moves four steps at a time, so every round gets four fresh bits.
  function automatic logic [14:0] advance(input logic [14:0] state);
    logic [14:0] next;
    next = state;
    for (int i = 0; i < 4; i++)
      next = {next[13:0], next[14] ^ next[13]};
    return next;
  endfunction

  // Every flop resets to zero, so a two-state model that starts without a reset edge
  // (the d_cosim model) is already in its reset state. The seed is folded in here.
  always_ff @(posedge clk_round or negedge reset_n)
    if (!reset_n)          lfsr_flipped <= '0;
    else if (lfsr == '0)   lfsr_flipped <= '0;
    else                   lfsr_flipped <= advance(lfsr) ^ SEED;

  assign lfsr = lfsr_flipped ^ SEED;

  assign level = step ^ lfsr[3:0];

  // LEVEL TO INCREMENT
  // round((0.3 + 0.4 k / 15) * 1024)
  always_comb
    case (level)
      4'd0:  increment = 10'd307;
      4'd1:  increment = 10'd335;
      4'd2:  increment = 10'd362;
      4'd3:  increment = 10'd389;
      4'd4:  increment = 10'd416;
      4'd5:  increment = 10'd444;
      4'd6:  increment = 10'd471;
      4'd7:  increment = 10'd498;
      4'd8:  increment = 10'd526;
      4'd9:  increment = 10'd553;
      4'd10: increment = 10'd580;
      4'd11: increment = 10'd608;
      4'd12: increment = 10'd635;
      4'd13: increment = 10'd662;
      4'd14: increment = 10'd689;
      default: increment = 10'd717;
    endcase
endmodule
