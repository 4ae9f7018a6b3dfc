// Counts the oscillator over a window of logic cycles, in fdiv periods and in div4 states.
// A gate from the logic domain is synchronised into the fdiv domain, where a counter
// runs while it is high, and the synchronised gate comes back as the acknowledge.
// div4's Gray state is sampled at both gate edges, which makes the fine count four
// times finer than the fdiv count (one fine count is 7.8 MHz over 1 us at the oscillator).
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
  localparam int ACK_LIMIT = 15;

  // fdiv domain
  logic       gate;
  logic       gate_fdiv;
  logic       gate_fdiv_last;
  logic [9:0] fdiv_count;

  sync2 #(.WIDTH(1)) gate_in (.clk(fdiv), .reset(reset), .d(gate), .q(gate_fdiv));

  always_ff @(posedge fdiv or posedge reset)
    if (reset) begin
      gate_fdiv_last <= 1'b0;
      fdiv_count     <= '0;
    end else begin
      gate_fdiv_last <= gate_fdiv;
      if (gate_fdiv & ~gate_fdiv_last) fdiv_count <= 10'd1;
      else if (gate_fdiv) fdiv_count <= fdiv_count + 10'd1;
    end

  // Gray state of div4 as an offset from the fdiv rising edge (q runs 00, 01, 11, 10)
  function automatic logic [1:0] offset(input logic [1:0] gray);
    case (gray)
      2'b11:   offset = 2'd0;
      2'b10:   offset = 2'd1;
      2'b00:   offset = 2'd2;
      default: offset = 2'd3;
    endcase
  endfunction

  // q is sampled by the gate's own edges, the same transitions that the fdiv-domain
  // synchroniser sees, so an fdiv edge close to a window edge is either counted with a
  // state before it or left out with a state after it. A sample that goes metastable
  // settles to one of two adjacent Gray states long before the handshake reads it.
  logic [1:0] start_state;
  logic [1:0] end_state;

  always_ff @(posedge gate or posedge reset)
    if (reset) start_state <= 2'b00;
    else start_state <= q;

  always_ff @(negedge gate or posedge reset)
    if (reset) end_state <= 2'b00;
    else end_state <= q;

  // logic domain
  logic       ack;
  logic [6:0] timer;
  logic       acknowledged;
  logic       waiting;
  logic [3:0] ack_timer;

  assign busy = gate | waiting;

  sync2 #(.WIDTH(1)) ack_in (.clk(clk), .reset(reset), .d(gate_fdiv), .q(ack));

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      gate         <= 1'b0;
      timer        <= '0;
      acknowledged <= 1'b0;
      waiting      <= 1'b0;
      ack_timer    <= '0;
      done         <= 1'b0;
      coarse       <= '0;
      fine         <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        gate         <= 1'b1;
        timer        <= long_window ? 7'(LONG_CYCLES) : 7'(SHORT_CYCLES);
        acknowledged <= 1'b0;
        waiting      <= 1'b0;
      end else if (gate) begin
        if (ack) acknowledged <= 1'b1;
        timer <= timer - 7'd1;
        if (timer == 7'd1) begin
          gate      <= 1'b0;
          waiting   <= 1'b1;
          ack_timer <= 4'(ACK_LIMIT);
        end
      end else if (waiting) begin
        if (ack) acknowledged <= 1'b1;
        ack_timer <= ack_timer - 4'd1;

        // A dead oscillator never acknowledges, and reads as a count of zero
        if (acknowledged && !ack) begin
          waiting <= 1'b0;
          done    <= 1'b1;
          coarse  <= fdiv_count;
          fine    <= {fdiv_count, 2'b00} + 12'(offset(end_state)) - 12'(offset(start_state));
        end else if (ack_timer == 4'd0) begin
          waiting <= 1'b0;
          done    <= 1'b1;
          coarse  <= '0;
          fine    <= '0;
        end
      end
    end

endmodule
