// Logic clock, the reference divided by 4, and the reset released in its domain
module clock_div4 (
  input  logic ref_clk,
  input  logic reset,
  output logic clk_logic,
  output logic reset_logic
);

  logic       reset_ref;
  logic [1:0] phase;

  sync2 #(.WIDTH(1)) release_ref (.clk(ref_clk), .reset(reset), .d(1'b1), .q(reset_ref));

  always_ff @(posedge ref_clk or posedge reset)
    if (reset) phase <= 2'd0;
    else if (reset_ref) phase <= phase + 2'd1;

  // The clock is a flop output, so it never glitches
  assign clk_logic = phase[1];

  logic released;
  sync2 #(.WIDTH(1)) release_logic (.clk(clk_logic), .reset(reset), .d(1'b1), .q(released));
  assign reset_logic = ~released;

endmodule
