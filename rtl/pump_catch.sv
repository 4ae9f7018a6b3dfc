// Catches one pump output and reports it to the logic clock as a one-cycle event.
// A NAND set-reset latch is set by the pump pulse itself, because a kit flip-flop clocked
// by the pulse needs a wider clock pulse than the pump's narrowest. The logic sees the latch
// through a two-flop synchroniser, then clears it and ignores the two stale samples.
module pump_catch (
  input  logic pulse,
  input  logic clk,
  input  logic reset,
  output logic caught,
  output logic event_seen
);

  // Keep the four latch nets, so that synthesis maps two NAND gates and does not fold the
  // latch into one complex gate fed back on itself.
  (* keep *) logic set_n;
  (* keep *) logic clear_n;
  (* keep *) logic caught_n;
  logic seen;
  logic clear;
  logic stale;

  // latch
  assign set_n = ~pulse;
  assign clear_n = ~clear;
  assign caught = ~(set_n & caught_n);
  assign caught_n = ~(clear_n & caught);

  sync2 #(.WIDTH(1)) to_logic (.clk(clk), .reset(reset), .d(caught), .q(seen));

  // A pulse that lands while the latch is cleared is lost, unless it outlasts the clear.
  // The event of the pulse before it is seen no more than a cycle earlier, and the
  // sequencer only asks whether the pump fired.
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      clear <= 1'b1;
      stale <= 1'b0;
    end else begin
      clear <= seen & ~stale & ~clear;
      stale <= clear;
    end

  assign event_seen = seen & ~stale & ~clear;

endmodule
