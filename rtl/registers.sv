// Register block, written and read on the logic clock
module registers (
  input  logic        clk,
  input  logic        reset,
  input  logic [2:0]  address,
  input  logic        write,
  input  logic [7:0]  write_data,
  output logic [7:0]  read_data,
  output logic        enable,
  output logic        manual,
  output logic        relock_on_lol,
  output logic [4:0]  manual_band,
  output logic [4:0]  manual_tail,
  output logic [3:0]  duty_trim,
  output logic        lol,
  input  logic        lol_set,
  input  logic [4:0]  band,
  input  logic [4:0]  tail,
  input  logic [7:0]  status,
  input  logic [11:0] last_fine
);

  localparam logic [2:0] CTRL = 3'h0;
  localparam logic [2:0] BAND = 3'h1;
  localparam logic [2:0] TAIL = 3'h2;
  localparam logic [2:0] DUTY = 3'h3;
  localparam logic [2:0] STATUS = 3'h4;
  localparam logic [2:0] COUNT_LOW = 3'h5;
  localparam logic [2:0] COUNT_HIGH = 3'h6;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      enable        <= 1'b0;
      manual        <= 1'b0;
      relock_on_lol <= 1'b1;
      manual_band   <= '0;
      manual_tail   <= '0;
      duty_trim     <= 4'd8;  // the buffer's balanced code
      lol           <= 1'b0;
    end else begin
      if (write) begin
        case (address)
          CTRL: {relock_on_lol, manual, enable} <= write_data[2:0];
          BAND: manual_band <= write_data[4:0];
          TAIL: manual_tail <= write_data[4:0];
          DUTY: duty_trim <= write_data[3:0];
          default: ;
        endcase
      end

      // lol is sticky and cleared by writing 1, and a new loss wins over the clear
      if (lol_set) lol <= 1'b1;
      else if (write && address == STATUS && write_data[1]) lol <= 1'b0;
    end

  always_ff @(posedge clk or posedge reset)
    if (reset) read_data <= '0;
    else
      case (address)
        CTRL:       read_data <= {5'd0, relock_on_lol, manual, enable};
        BAND:       read_data <= {3'd0, band};
        TAIL:       read_data <= {3'd0, tail};
        DUTY:       read_data <= {4'd0, duty_trim};
        STATUS:     read_data <= status;
        COUNT_LOW:  read_data <= last_fine[7:0];
        COUNT_HIGH: read_data <= {4'd0, last_fine[11:8]};
        default:    read_data <= '0;
      endcase

endmodule
