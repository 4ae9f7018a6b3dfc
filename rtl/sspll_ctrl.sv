// Control logic of the loop: a 62.5 MHz clock from the reference, the start-up
// sequencer with its frequency counter, the pump-pulse catchers and the register block.
// The sequencer runs on the reference divided by 4 and sets the oscillator's band and
// tail codes and the loop's mode bits. lock is gated by the pump-pulse latches
// without a clock, so it falls even when the reference has stopped.
module sspll_ctrl #(
  // Highest tail code the oscillator may be given, the highest that keeps every HBT below
  // vce_max at every corner. The tuning bench reads it from here for its vce_max row.
  parameter int TAIL_MAX = 26,
  // FINE keeps a band whose 1 us count lies within this many counts (7.8 MHz each) of
  // 8 GHz. Half the largest band step of the tuning bench (68 MHz) plus one count is 5.4.
  parameter int FINE_TOLERANCE = 5
) (
  input  logic       ref_clk,
  input  logic       fdiv,
  input  logic [1:0] q,
  input  logic       up,
  input  logic       dn,
  input  logic       amp_high,
  input  logic [2:0] reg_address,
  input  logic       reg_write,
  input  logic [7:0] reg_write_data,
  output logic [7:0] reg_read_data,
  input  logic       reset,
  output logic [4:0] band,
  output logic [4:0] tail,
  output logic       preset,
  output logic       fll_en,
  output logic       ss_en,
  output logic       dz_wide,
  output logic [3:0] duty_trim,
  output logic       clk_logic,
  output logic       lock,
  output logic [7:0] status
);

  logic reset_logic;

  clock_div4 clocks (.ref_clk(ref_clk), .reset(reset), .clk_logic(clk_logic), .reset_logic(reset_logic));

  // pump pulses
  logic caught_up;
  logic caught_dn;
  logic event_up;
  logic event_dn;

  pump_catch catch_up (.pulse(up), .clk(clk_logic), .reset(reset_logic), .caught(caught_up), .event_seen(event_up));
  pump_catch catch_dn (.pulse(dn), .clk(clk_logic), .reset(reset_logic), .caught(caught_dn), .event_seen(event_dn));

  // amp_detect is clocked by clk_logic, but its comparator can still resolve late
  logic amp_high_logic;
  sync2 #(.WIDTH(1)) amp_in (.clk(clk_logic), .reset(reset_logic), .d(amp_high), .q(amp_high_logic));

  // frequency counter
  logic        count_start;
  logic        count_long;
  logic        count_done;
  logic        count_busy;
  logic [9:0]  count_coarse;
  logic [11:0] count_fine;

  freq_counter counter (
    .clk(clk_logic), .reset(reset_logic), .fdiv(fdiv), .q(q),
    .start(count_start), .long_window(count_long),
    .done(count_done), .busy(count_busy), .coarse(count_coarse), .fine(count_fine)
  );

  // sequencer
  logic        enable;
  logic        manual;
  logic        relock_on_lol;
  logic [4:0]  manual_band;
  logic [4:0]  manual_tail;
  logic        lock_q;
  logic        lol_set;
  logic        lol;
  logic [3:0]  state;
  logic [11:0] last_fine;

  sequencer #(.TAIL_MAX(TAIL_MAX), .FINE_TOLERANCE(FINE_TOLERANCE)) control (
    .clk(clk_logic), .reset(reset_logic),
    .enable(enable), .manual(manual), .relock_on_lol(relock_on_lol),
    .manual_band(manual_band), .manual_tail(manual_tail),
    .amp_high(amp_high_logic), .pump_event(event_up | event_dn),
    .count_start(count_start), .count_long(count_long), .count_done(count_done),
    .count_busy(count_busy), .count_coarse(count_coarse), .count_fine(count_fine),
    .band(band), .tail(tail), .preset(preset), .fll_en(fll_en), .ss_en(ss_en),
    .dz_wide(dz_wide), .lock_q(lock_q), .lol_set(lol_set), .state(state), .last_fine(last_fine)
  );

  assign lock = lock_q & ~caught_up & ~caught_dn;
  assign status = {state, state == 4'd9, state == 4'd8, lol, lock};

  registers register_block (
    .clk(clk_logic), .reset(reset_logic),
    .address(reg_address), .write(reg_write), .write_data(reg_write_data), .read_data(reg_read_data),
    .enable(enable), .manual(manual), .relock_on_lol(relock_on_lol),
    .manual_band(manual_band), .manual_tail(manual_tail), .duty_trim(duty_trim),
    .lol(lol), .lol_set(lol_set),
    .band(band), .tail(tail), .status(status), .last_fine(last_fine)
  );

endmodule
