// Reset test of sspll_ctrl: every output must be known from reset on
`timescale 1ns / 1ps

module reset_tb;

  logic       ref_clk = 1'b0;
  logic       fdiv;
  logic [1:0] q = 2'b00;
  logic       up = 1'b0;
  logic       dn = 1'b0;
  logic       amp_high = 1'b0;
  logic [2:0] reg_address = 3'd0;
  logic       reg_write = 1'b0;
  logic [7:0] reg_write_data = 8'd0;
  logic       reset;

  logic [7:0] reg_read_data;
  logic [4:0] band;
  logic [4:0] tail;
  logic       preset;
  logic       fll_en;
  logic       ss_en;
  logic       dz_wide;
  logic [3:0] duty_trim;
  logic       clk_logic;
  logic       lock;
  logic [7:0] status;

  sspll_ctrl dut (.*);

  always #2 ref_clk = ~ref_clk;

  // div4 states at 1 GHz, fdiv is q[1]
  always #1 q = {q[0], ~q[1]};
  assign fdiv = q[1];

  localparam int WIDTH = 36;
  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] ever_unknown = '0;
  assign outputs = {reg_read_data, band, tail, preset, fll_en, ss_en, dz_wide, duty_trim, clk_logic, lock, status};

  // sample every output bit from the first nanosecond of reset on
  initial begin
    #1;
    forever begin
      for (int i = 0; i < WIDTH; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) ever_unknown[i] = 1'b1;
      #0.5;
    end
  end

  // reset for 200 ns, then 2 us with the sequencer disabled and the register port read.
  // reset rises from unknown at time 0, which is the edge the asynchronous resets need.
  initial begin
    int unknown;
    reset = 1'b1;
    #200 reset = 1'b0;
    for (int address = 0; address < 8; address++) begin
      @(negedge clk_logic) reg_address = 3'(address);
      repeat (2) @(negedge clk_logic);
    end
    #2000;
    unknown = 0;
    for (int i = 0; i < WIDTH; i++) unknown += ever_unknown[i];
    $display("logic.reset_unknown_outputs = %0d", unknown);
    if (unknown != 0) $fatal(1, "unknown outputs after reset, mask %b", ever_unknown);
    $finish;
  end

endmodule
