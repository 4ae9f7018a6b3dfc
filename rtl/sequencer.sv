// Start-up sequencer of the loop: bias, band search, amplitude trim, fine band choice,
// helper loop, subsampler handover and lock watch. Band search is a binary search on
// 0.5 us fdiv counts with vtune preset, trim is a successive approximation of the tail
// code against amp_high, and FINE steps from the found band towards 8 GHz on 1 us fine
// counts until the error changes sign. In LOCKED a pump event or a count off 256 per us
// sets lol and, with relock_on_lol, starts again from band search.
module sequencer #(
  parameter int TAIL_MAX = 26,
  parameter int FINE_TOLERANCE = 5
) (
  input  logic        clk,
  input  logic        reset,
  input  logic        enable,
  input  logic        manual,
  input  logic        relock_on_lol,
  input  logic [4:0]  manual_band,
  input  logic [4:0]  manual_tail,
  input  logic        amp_high,
  input  logic        pump_event,
  output logic        count_start,
  output logic        count_long,
  input  logic        count_done,
  input  logic        count_busy,
  input  logic [9:0]  count_coarse,
  input  logic [11:0] count_fine,
  output logic [4:0]  band,
  output logic [4:0]  tail,
  output logic        preset,
  output logic        fll_en,
  output logic        ss_en,
  output logic        dz_wide,
  output logic        lock_q,
  output logic        lol_set,
  output logic [3:0]  state,
  output logic [11:0] last_fine
);

  localparam logic [3:0] RESET = 4'd0;
  localparam logic [3:0] BIAS = 4'd1;
  localparam logic [3:0] BAND = 4'd2;
  localparam logic [3:0] TRIM = 4'd3;
  localparam logic [3:0] FINE = 4'd4;
  localparam logic [3:0] FLL = 4'd5;
  localparam logic [3:0] SS = 4'd6;
  localparam logic [3:0] LOCKED = 4'd7;
  localparam logic [3:0] NO_BAND = 4'd8;
  localparam logic [3:0] AMP_FAIL = 4'd9;

  // counts at 8.000 GHz: 32 logic cycles of fdiv, 64 cycles of div4 states, 64 cycles of fdiv
  localparam int BAND_TARGET = 128;
  localparam int FINE_TARGET = 1024;
  localparam int LOCK_TARGET = 256;

  localparam int BIAS_CYCLES = 64;
  localparam int BAND_SETTLE = 4;
  localparam int TRIM_SETTLE = 4;
  localparam int FLL_QUIET = 64;
  localparam int FLL_TIMEOUT = 313;
  localparam int SS_CYCLES = 64;
  localparam logic [4:0] TAIL_MID = 5'd16;

  logic [8:0]  timer;
  logic        counting;
  logic [2:0]  bit_index;
  logic [4:0]  search;
  logic [5:0]  tail_trial;
  logic        verify;
  logic        first;
  logic        step_up;
  logic [4:0]  previous_band;
  logic [12:0] previous_error;
  logic [6:0]  quiet;
  logic        pulse_in_window;

  // Band search keeps a bit while the oscillator is still at or above 8 GHz, because
  // a higher code adds tank capacitance
  logic band_keep;
  assign band_keep = count_coarse >= 10'(BAND_TARGET);

  logic        amp_allowed;
  logic [5:0]  tail_after;
  assign amp_allowed = tail_trial <= 6'(TAIL_MAX);
  assign tail_after = (amp_allowed && !amp_high) ? tail_trial : {1'b0, search};

  // signed error of the fine count and its size
  logic [12:0] error;
  logic [12:0] error_size;
  logic [12:0] previous_size;
  logic        sign_change;
  assign error = {1'b0, count_fine} - 13'(FINE_TARGET);
  assign error_size = error[12] ? -error : error;
  assign previous_size = previous_error[12] ? -previous_error : previous_error;
  assign sign_change = error == 13'd0 || error[12] != previous_error[12];

  // A count above target means a fast oscillator, so FINE steps to more capacitance
  logic fine_up;
  logic fine_finish;
  logic fine_edge;
  logic take_previous;
  logic [12:0] chosen_size;
  assign fine_up = first ? !error[12] : step_up;
  assign fine_finish = first ? error == 13'd0 : sign_change;
  assign fine_edge = fine_up ? band == 5'd31 : band == 5'd0;
  assign take_previous = !first && previous_size < error_size;
  assign chosen_size = take_previous ? previous_size : error_size;

  logic count_good;
  assign count_good = count_coarse >= 10'(LOCK_TARGET - 1) && count_coarse <= 10'(LOCK_TARGET + 1);

  // the clamp holds even a manual tail code
  assign tail = (tail_trial > 6'(TAIL_MAX)) ? 5'(TAIL_MAX) : tail_trial[4:0];

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      state           <= RESET;
      timer           <= '0;
      counting        <= 1'b0;
      count_start     <= 1'b0;
      count_long      <= 1'b0;
      bit_index       <= '0;
      search          <= '0;
      tail_trial      <= '0;
      verify          <= 1'b0;
      first           <= 1'b0;
      step_up         <= 1'b0;
      previous_band   <= '0;
      previous_error  <= '0;
      quiet           <= '0;
      pulse_in_window <= 1'b0;
      band            <= '0;
      preset          <= 1'b0;
      fll_en          <= 1'b0;
      ss_en           <= 1'b0;
      dz_wide         <= 1'b0;
      lock_q          <= 1'b0;
      lol_set         <= 1'b0;
      last_fine       <= '0;
    end else begin
      count_start <= 1'b0;
      lol_set     <= 1'b0;

      if (!enable) begin
        state      <= RESET;
        counting   <= 1'b0;
        band       <= '0;
        tail_trial <= '0;
        preset     <= 1'b0;
        fll_en     <= 1'b0;
        ss_en      <= 1'b0;
        dz_wide    <= 1'b0;
        lock_q     <= 1'b0;
      end else begin
        case (state)
          RESET: begin
            state      <= BIAS;
            timer      <= 9'(BIAS_CYCLES);
            band       <= 5'd16;
            tail_trial <= {1'b0, TAIL_MID};
          end

          BIAS: begin
            timer <= timer - 9'd1;
            if (timer == 9'd1) state <= BAND;
          end

          // enters with the band code of the state before
          BAND: begin
            preset  <= 1'b1;
            fll_en  <= 1'b0;
            ss_en   <= 1'b0;
            dz_wide <= 1'b0;
            lock_q  <= 1'b0;
            if (manual) begin
              band       <= manual_band;
              tail_trial <= {1'b0, manual_tail};
              state      <= FLL;
              timer      <= 9'(FLL_TIMEOUT);
              quiet      <= '0;
            end else if (!preset) begin
              // first cycle of a search
              search     <= '0;
              bit_index  <= 3'd4;
              band       <= 5'b10000;
              tail_trial <= {1'b0, TAIL_MID};
              timer      <= 9'(BAND_SETTLE);
              counting   <= 1'b0;
            end else if (timer != 9'd0) begin
              timer <= timer - 9'd1;
            end else if (!counting && !count_busy) begin
              count_start <= 1'b1;
              count_long  <= 1'b0;
              counting    <= 1'b1;
            end else if (counting && count_done) begin
              counting <= 1'b0;
              if (bit_index == 3'd0) begin
                band       <= band_keep ? band : search;
                state      <= TRIM;
                bit_index  <= 3'd4;
                search     <= '0;
                tail_trial <= 6'd16;
                verify     <= 1'b0;
                timer      <= 9'(TRIM_SETTLE);
              end else begin
                search    <= band_keep ? band : search;
                band      <= (band_keep ? band : search) | (5'd1 << (bit_index - 3'd1));
                bit_index <= bit_index - 3'd1;
                timer     <= 9'(BAND_SETTLE);
              end
            end
          end

          TRIM: begin
            if (timer != 9'd0) begin
              timer <= timer - 9'd1;
            end else if (verify) begin
              if (amp_high) begin
                state    <= FINE;
                first    <= 1'b1;
                timer    <= 9'(BAND_SETTLE);
                counting <= 1'b0;
              end else begin
                state <= AMP_FAIL;
              end
            end else if (bit_index == 3'd0) begin
              // the smallest code that asserts amp_high is one above the last kept
              if (tail_after + 6'd1 > 6'(TAIL_MAX)) begin
                state <= AMP_FAIL;
              end else begin
                tail_trial <= tail_after + 6'd1;
                verify     <= 1'b1;
                timer      <= 9'(TRIM_SETTLE);
              end
            end else begin
              search     <= tail_after[4:0];
              tail_trial <= tail_after | (6'd1 << (bit_index - 3'd1));
              bit_index  <= bit_index - 3'd1;
              timer      <= 9'(TRIM_SETTLE);
            end
          end

          FINE: begin
            if (timer != 9'd0) begin
              timer <= timer - 9'd1;
            end else if (!counting && !count_busy) begin
              count_start <= 1'b1;
              count_long  <= 1'b1;
              counting    <= 1'b1;
            end else if (counting && count_done) begin
              counting       <= 1'b0;
              last_fine      <= count_fine;
              first          <= 1'b0;
              previous_band  <= band;
              previous_error <= error;

              if (fine_finish || fine_edge) begin
                band  <= take_previous ? previous_band : band;
                if (take_previous) last_fine <= 12'(previous_error + 13'(FINE_TARGET));
                state <= chosen_size <= 13'(FINE_TOLERANCE) ? FLL : NO_BAND;
                timer <= 9'(FLL_TIMEOUT);
                quiet <= '0;
              end else begin
                step_up <= fine_up;
                band    <= fine_up ? band + 5'd1 : band - 5'd1;
                timer   <= 9'(BAND_SETTLE);
              end
            end
          end

          FLL: begin
            preset  <= 1'b0;
            fll_en  <= 1'b1;
            dz_wide <= 1'b0;
            timer   <= timer - 9'd1;
            quiet   <= pump_event ? 7'd0 : quiet + 7'd1;
            if (!pump_event && quiet == 7'(FLL_QUIET - 1)) begin
              state <= SS;
              timer <= 9'(SS_CYCLES);
            end else if (timer == 9'd1) begin
              state <= BAND;
            end
          end

          SS: begin
            ss_en   <= 1'b1;
            dz_wide <= 1'b1;
            timer   <= timer - 9'd1;
            if (timer == 9'd1) begin
              state           <= LOCKED;
              counting        <= 1'b0;
              pulse_in_window <= 1'b0;
            end
          end

          LOCKED: begin
            if (pump_event) pulse_in_window <= 1'b1;
            if (!counting && !count_busy) begin
              count_start     <= 1'b1;
              count_long      <= 1'b1;
              counting        <= 1'b1;
              pulse_in_window <= pump_event;
            end else if (counting && count_done) begin
              counting <= 1'b0;
              if (count_good && !pulse_in_window && !pump_event) lock_q <= 1'b1;
            end

            if (pump_event || (counting && count_done && !count_good)) begin
              lock_q  <= 1'b0;
              lol_set <= 1'b1;
              if (relock_on_lol) begin
                state    <= BAND;
                counting <= 1'b0;
              end
            end
          end

          // NO_BAND and AMP_FAIL hold the last codes until enable is cleared
          default: begin
            fll_en <= 1'b0;
            lock_q <= 1'b0;
          end
        endcase
      end
    end

endmodule
