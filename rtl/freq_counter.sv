// Counts the oscillator over a window of logic cycles, in fdiv periods and in div4 states.
// The fdiv domain keeps a free-running count of fdiv periods, registered at the Gray wrap
// (fdiv rising) and again at mid-cycle (fdiv falling). Every logic edge samples q and both
// counts at once, and the sampled Gray state picks the count that was not moving near that
// edge, so the position is exact to one div4 state whatever the skew between the samples.
module freq_counter (
  input  logic        clk,
  input  logic        reset,
  input  logic        fdiv,
  input  logic [1:0]  q,
  input  logic        start,
  input  logic        long_window,
  output logic        done,
  output logic        busy,
  output logic [9:0]  coarse,
  output logic [11:0] fine
);

  localparam int SHORT_CYCLES = 32;
  localparam int LONG_CYCLES = 64;

  // fdiv domain
  logic [9:0] wraps;
  logic [9:0] wraps_mid;

  always_ff @(posedge fdiv or posedge reset)
    if (reset) wraps <= '0;
    else wraps <= wraps + 10'd1;

  always_ff @(negedge fdiv or posedge reset)
    if (reset) wraps_mid <= '0;
    else wraps_mid <= wraps;

  // one sampling event for q and both counts
  logic [1:0] sample_q;
  logic [9:0] sample_wraps;
  logic [9:0] sample_mid;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      sample_q     <= 2'b00;
      sample_wraps <= '0;
      sample_mid   <= '0;
    end else begin
      sample_q     <= q;
      sample_wraps <= wraps;
      sample_mid   <= wraps_mid;
    end

  // q runs 00, 01, 11, 10 and fdiv is q[1], so the wrap is 01 to 11 and mid-cycle 10 to 00.
  // Next to the wrap (01 before it, 11 after it) the wrap count may be moving, so the
  // mid-cycle count is taken, one behind after the wrap. Next to mid-cycle (10 before it,
  // 00 after it) the wrap count is taken. A sample that settles to either neighbouring
  // state still pairs with a count that was steady for half a period.
  logic [9:0]  periods;
  logic [1:0]  quarter;
  logic [11:0] position;

  always_comb
    case (sample_q)
      2'b11:   begin periods = sample_mid + 10'd1; quarter = 2'd0; end
      2'b10:   begin periods = sample_wraps;       quarter = 2'd1; end
      2'b00:   begin periods = sample_wraps;       quarter = 2'd2; end
      default: begin periods = sample_mid;         quarter = 2'd3; end
    endcase

  // The sample has a whole cycle to settle before it is used. The reset value is the
  // position of the reset samples, so a window opened just after reset still reads true.
  always_ff @(posedge clk or posedge reset)
    if (reset) position <= 12'd2;
    else position <= {periods, quarter};

  // window
  logic [6:0]  timer;
  logic [11:0] first;

  assign busy = timer != 7'd0;

  // A dead oscillator leaves both counts still, and reads as zero
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      timer  <= '0;
      first  <= '0;
      done   <= 1'b0;
      coarse <= '0;
      fine   <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        timer <= long_window ? 7'(LONG_CYCLES) : 7'(SHORT_CYCLES);
        first <= position;
      end else if (timer != 7'd0) begin
        timer <= timer - 7'd1;
        if (timer == 7'd1) begin
          done   <= 1'b1;
          coarse <= position[11:2] - first[11:2];
          fine   <= position - first;
        end
      end
    end

endmodule
