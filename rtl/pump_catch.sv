// Catches one pump output and reports it to the logic clock as a one-cycle event.
// The catch flop is clocked by the pump pulse itself with its data tied high, so a
// pulse of any width and phase sets it. The logic sees it through a two-flop
// synchroniser, then clears the flop and ignores the two stale synchroniser samples.
module pump_catch (
  input  logic pulse,
  input  logic clk,
  input  logic reset,
  output logic caught,
  output logic event_seen
);

  logic seen;
  logic clear;
  logic stale;

  always_ff @(posedge pulse or posedge clear)
    if (clear) caught <= 1'b0;
    else caught <= 1'b1;

  sync2 #(.WIDTH(1)) to_logic (.clk(clk), .reset(reset), .d(caught), .q(seen));

  // Pulses that land while the flop is being cleared merge with the one before.
  // The sequencer only asks whether the pump fired, so nothing is lost by that.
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
