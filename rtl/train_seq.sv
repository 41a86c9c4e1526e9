module train_seq
  import sdl_curve_pkg::*;
#(
  parameter int BITS = 8
) (
  input  logic                 clk,
  input  logic                 rst_n,

  input  logic                 start,
  input  logic [3:0]           wait_sdl,
  input  logic [12:0]          ui_units,
  input  logic [15:0]          watchdog_cycles,
  input  logic [15:0]          step_timeout,
  input  logic [15:0]          align_pattern,

  input  logic [BITS*16-1:0]   data,
  input  logic                 valid,
  input  logic                 written,

  output logic                 trim_start,
  input  logic                 trim_done,
  input  logic                 trim_timed_out,
  output logic                 refdac_start,
  output logic                 refdac_from_current,
  input  logic [2*BITS-1:0]    refdac_done,
  input  logic [2*BITS-1:0]    refdac_timed_out,
  output logic                 deskew_reset,
  output logic                 deskew_start,
  output logic                 deskew_sign,
  input  logic [BITS-1:0]      deskew_done,
  input  logic [BITS-1:0]      deskew_timed_out,

  input  logic                 sdl_load,
  input  logic [BITS-1:0]      slip_load,
  input  logic [7:0]           load_value,
  output logic [7:0]           sdl_code,
  output logic [BITS*4-1:0]    slip,

  output logic                 sel_dq,
  output logic                 sel_fix,
  output logic                 sel_avg,
  output logic                 vfix_en,
  output logic                 avg_en,
  output logic                 dqs_cal,
  output logic                 gate_hold,
  output logic                 gate_open,
  output logic [1:0]           pattern_req,
  output logic                 train_read,

  output logic                 busy,
  output logic                 done,
  output logic                 failed,
  output logic [2:0]           step,
  output logic [8:0]           step_flags,
  output logic [2*BITS-1:0]    bit_flags,
  output logic [7:0]           e1_code,
  output logic [7:0]           e2_code,
  output logic                 e1_rising,
  output logic                 e2_rising,
  output logic                 e2_found,
  output logic [15:0]          cycles
);

  localparam int PERSIST = 4;
  localparam int AVG_SETTLE_CYCLES = 25;
  localparam int ALIGN_WAIT_CYCLES = 64;

  // step numbers, as the status register shows them
  localparam logic [2:0] STEP_IDLE   = 3'd0;
  localparam logic [2:0] STEP_TRIM   = 3'd1;
  localparam logic [2:0] STEP_OFFSET = 3'd2;
  localparam logic [2:0] STEP_VREF   = 3'd3;
  localparam logic [2:0] STEP_STROBE = 3'd4;
  localparam logic [2:0] STEP_DESKEW = 3'd5;
  localparam logic [2:0] STEP_CENTRE = 3'd6;
  localparam logic [2:0] STEP_ALIGN  = 3'd7;

  // flag bits
  localparam int FLAG_TRIM      = 0;
  localparam int FLAG_NO_STROBE = 1;
  localparam int FLAG_OFFSET    = 2;
  localparam int FLAG_VREF      = 3;
  localparam int FLAG_STROBE    = 4;
  localparam int FLAG_DESKEW    = 5;
  localparam int FLAG_CENTRE    = 6;
  localparam int FLAG_ALIGN     = 7;
  localparam int FLAG_LONE_EDGE = 8;

  typedef enum logic [4:0] {
    IDLE,
    INIT,
    TRIM_RUN,
    STROBE_WAIT,
    OFFSET_START,
    OFFSET_RUN,
    VREF_SETTLE,
    VREF_START,
    VREF_RUN,
    SWEEP_SET,
    SWEEP_WAIT,
    PARK,
    DESKEW_START,
    DESKEW_RUN,
    CENTRE_SEARCH,
    CENTRE_PICK,
    CENTRE_SETTLE,
    ALIGN_SET,
    ALIGN_REQUEST,
    ALIGN_WAIT,
    FINISH,
    FAIL
  } state_t;

  state_t state;

  logic [15:0] step_count;
  logic [15:0] quiet_count;
  logic [3:0]  words_left;
  logic        watchdog_on;

  // strobe sweep
  logic        previous_vote;
  logic        held_vote;
  logic        have_first;
  logic [7:0]  first_code;
  logic [7:0]  last_code;
  logic [13:0] first_sum;
  logic [13:0] last_sum;
  logic        e1_found;
  logic [12:0] e1_position;
  logic [12:0] e2_position;

  // centre search
  logic [12:0] target;
  logic [7:0]  low;
  logic [7:0]  high;

  // align
  logic [3:0]  trial;
  logic [BITS-1:0] matched;
  logic [6:0]  align_count;

  logic [13:0] pair_sum;
  logic [7:0]  code_below;
  logic [13:0] half_ui;
  logic [12:0] edge_position;
  logic [7:0]  edge_code;
  logic [13:0] lone_target;
  logic [2*BITS-1:0] refdac_finished;
  logic [BITS-1:0]   deskew_finished;
  logic        step_expired;
  logic        strobe_lost;

  // majority of the reference bit's rising-slice samples (even places at slip 0)
  logic [3:0] ones;
  logic       vote_now;
  always_comb begin
    ones = '0;
    for (int k = 0; k < 8; k++) ones = ones + 4'(data[2*k]);
  end
  assign vote_now = (ones > 4'd4);

  assign code_below    = (sdl_code == 8'd0) ? 8'd0 : sdl_code - 8'd1;
  assign pair_sum      = 14'(sdl_norm(code_below)) + 14'(sdl_norm(sdl_code));
  assign half_ui       = 14'(ui_units >> 1);
  assign edge_position = 13'((15'(first_sum) + 15'(last_sum)) >> 2);
  assign edge_code     = 8'((9'(first_code) + 9'(last_code)) >> 1);
  assign lone_target   = 14'(e1_position) + half_ui;

  logic [BITS-1:0] now_matched;
  always_comb
    for (int i = 0; i < BITS; i++)
      now_matched[i] = matched[i] || (valid && data[16*i +: 16] == align_pattern);

  function automatic int step_flag(input logic [2:0] number);
    case (number)
      STEP_TRIM:   return FLAG_TRIM;
      STEP_OFFSET: return FLAG_OFFSET;
      STEP_VREF:   return FLAG_VREF;
      STEP_STROBE: return FLAG_STROBE;
      STEP_DESKEW: return FLAG_DESKEW;
      STEP_CENTRE: return FLAG_CENTRE;
      default:     return FLAG_ALIGN;
    endcase
  endfunction

  assign refdac_finished = refdac_done | refdac_timed_out;
  assign deskew_finished = deskew_done | deskew_timed_out;
  assign step_expired    = (step_count >= step_timeout);
  assign strobe_lost     = watchdog_on && (quiet_count >= watchdog_cycles);

  assign busy = (state != IDLE) && (state != FINISH) && (state != FAIL);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      step            <= STEP_IDLE;
      done            <= 1'b0;
      failed          <= 1'b0;
      step_flags      <= '0;
      bit_flags       <= '0;
      cycles          <= '0;
      step_count      <= '0;
      quiet_count     <= '0;
      watchdog_on     <= 1'b0;
      words_left      <= '0;
      sdl_code        <= '0;
      slip            <= '0;
      previous_vote   <= 1'b0;
      held_vote       <= 1'b0;
      have_first      <= 1'b0;
      first_code      <= '0;
      last_code       <= '0;
      first_sum       <= '0;
      last_sum        <= '0;
      e1_found        <= 1'b0;
      e2_found        <= 1'b0;
      e1_position     <= '0;
      e2_position     <= '0;
      e1_code         <= '0;
      e2_code         <= '0;
      e1_rising       <= 1'b0;
      e2_rising       <= 1'b0;
      target          <= '0;
      low             <= '0;
      high            <= '0;
      trial           <= '0;
      matched         <= '0;
      align_count     <= '0;
      trim_start      <= 1'b0;
      refdac_start    <= 1'b0;
      refdac_from_current <= 1'b0;
      deskew_reset    <= 1'b0;
      deskew_start    <= 1'b0;
      deskew_sign     <= 1'b0;
      train_read      <= 1'b0;
    end else begin
      trim_start   <= 1'b0;
      refdac_start <= 1'b0;
      deskew_reset <= 1'b0;
      deskew_start <= 1'b0;
      train_read   <= 1'b0;

      if (busy && cycles != 16'hffff) cycles <= cycles + 16'd1;
      step_count  <= (step_count == 16'hffff) ? step_count : step_count + 16'd1;
      quiet_count <= (written || !watchdog_on) ? 16'd0 : quiet_count + 16'd1;

      // register overrides
      if (sdl_load) sdl_code <= load_value;
      for (int i = 0; i < BITS; i++)
        if (slip_load[i]) slip[4*i +: 4] <= load_value[3:0];

      // watchdog and time-out of every step
      if (busy && strobe_lost) begin
        step_flags[FLAG_NO_STROBE] <= 1'b1;
        state <= FAIL;
      end else if (busy && state != INIT && step_expired) begin
        step_flags[step_flag(step)] <= 1'b1;
        state <= FAIL;
      end else begin
        case (state)
          IDLE, FINISH, FAIL: begin
            watchdog_on <= 1'b0;
            if (start) begin
              state      <= INIT;
              done       <= 1'b0;
              failed     <= 1'b0;
              step_flags <= '0;
              bit_flags  <= '0;
              cycles     <= '0;
            end
          end

          // a retrain must never vote through an old slip, so every slip is cleared first
          INIT: begin
            slip         <= '0;
            sdl_code     <= '0;
            deskew_reset <= 1'b1;
            trim_start   <= 1'b1;
            step         <= STEP_TRIM;
            step_count   <= '0;
            state        <= TRIM_RUN;
          end

          // dqs_rx on vfix gives no strobe, so the watchdog stays off until the gate opens
          TRIM_RUN: begin
            if (!trim_start && trim_timed_out) begin
              step_flags[FLAG_TRIM] <= 1'b1;
              state <= FAIL;
            end else if (!trim_start && trim_done) begin
              step        <= STEP_OFFSET;
              step_count  <= '0;
              watchdog_on <= 1'b1;
              state       <= STROBE_WAIT;
            end
          end

          STROBE_WAIT: begin
            if (written) begin
              state <= OFFSET_START;
            end
          end

          OFFSET_START: begin
            refdac_start        <= 1'b1;
            refdac_from_current <= 1'b0;
            step_count          <= '0;
            state               <= OFFSET_RUN;
          end

          OFFSET_RUN: begin
            if (!refdac_start && &refdac_finished) begin
              if (|refdac_timed_out) begin
                step_flags[FLAG_OFFSET] <= 1'b1;
                bit_flags <= bit_flags | refdac_timed_out;
                state <= FAIL;
              end else begin
                step       <= STEP_VREF;
                step_count <= '0;
                state      <= VREF_SETTLE;
              end
            end
          end

          VREF_SETTLE: begin
            if (step_count >= 16'(AVG_SETTLE_CYCLES)) begin
              state <= VREF_START;
            end
          end

          VREF_START: begin
            refdac_start        <= 1'b1;
            refdac_from_current <= 1'b1;
            step_count          <= '0;
            state               <= VREF_RUN;
          end

          VREF_RUN: begin
            if (!refdac_start && &refdac_finished) begin
              if (|refdac_timed_out) begin
                step_flags[FLAG_VREF] <= 1'b1;
                bit_flags <= bit_flags | refdac_timed_out;
                state <= FAIL;
              end else begin
                step          <= STEP_STROBE;
                step_count    <= '0;
                sdl_code      <= '0;
                have_first    <= 1'b0;
                e1_found      <= 1'b0;
                e2_found      <= 1'b0;
                state         <= SWEEP_SET;
              end
            end
          end

          // strobe sweep: one vote a code after the line has settled
          SWEEP_SET: begin
            words_left <= wait_sdl;
            state      <= SWEEP_WAIT;
          end

          SWEEP_WAIT: begin
            if (valid && words_left != 4'd0) begin
              words_left <= words_left - 4'd1;
            end else if (valid) begin
              previous_vote <= vote_now;
              if (sdl_code == 8'd0) begin
                held_vote <= vote_now;
              end else begin
                if (vote_now != previous_vote) begin
                  last_code <= sdl_code;
                  last_sum  <= pair_sum;
                  if (!have_first) begin
                    have_first <= 1'b1;
                    first_code <= sdl_code;
                    first_sum  <= pair_sum;
                  end

                // a flip counts once it has held for PERSIST votes, and a flicker back is forgotten
                end else if (have_first && 9'(sdl_code) - 9'(last_code) + 9'd1 >= 9'(PERSIST)) begin
                  have_first <= 1'b0;
                  if (vote_now != held_vote) begin
                    held_vote <= vote_now;
                    if (!e1_found) begin
                      e1_found    <= 1'b1;
                      e1_position <= edge_position;
                      e1_code     <= edge_code;
                      e1_rising   <= vote_now;
                    end else if (14'(edge_position) >= 14'(e1_position) + 14'((15'(ui_units) * 15'd3) >> 2)) begin
                      e2_found    <= 1'b1;
                      e2_position <= edge_position;
                      e2_code     <= edge_code;
                      e2_rising   <= vote_now;
                    end
                  end
                end
              end

              if (e2_found || sdl_code == 8'd255) begin
                state <= PARK;
              end else begin
                sdl_code <= sdl_code + 8'd1;
                state    <= SWEEP_SET;
              end
            end
          end

          PARK: begin
            if (!e1_found) begin
              step_flags[FLAG_STROBE] <= 1'b1;
              state <= FAIL;
            end else begin
              step_flags[FLAG_LONE_EDGE] <= !e2_found;
              sdl_code    <= e2_found ? e2_code : e1_code;
              deskew_sign <= e2_found ? e2_rising : e1_rising;
              words_left  <= wait_sdl;
              step        <= STEP_DESKEW;
              step_count  <= '0;
              state       <= DESKEW_START;
            end
          end

          // the line settles at the parked code before the deskew loops vote
          DESKEW_START: begin
            if (valid && words_left != 4'd0) begin
              words_left <= words_left - 4'd1;
            end else if (valid) begin
              deskew_start <= 1'b1;
              state        <= DESKEW_RUN;
            end
          end

          DESKEW_RUN: begin
            if (!deskew_start && &deskew_finished) begin
              if (|deskew_timed_out) begin
                step_flags[FLAG_DESKEW] <= 1'b1;
                bit_flags <= bit_flags | {{BITS{1'b0}}, deskew_timed_out};
                state <= FAIL;
              end else begin
                step       <= STEP_CENTRE;
                step_count <= '0;
                low        <= 8'd0;
                high       <= 8'd255;
                if (e2_found)
                  target <= 13'((14'(e1_position) + 14'(e2_position)) >> 1);
                else if (lone_target <= 14'd4096)
                  target <= 13'(lone_target);
                else
                  target <= 13'(14'(e1_position) - half_ui);
                state <= CENTRE_SEARCH;
              end
            end
          end

          // binary search of the monotonic table for the first code at or above the target
          CENTRE_SEARCH: begin
            if (low == high) begin
              state <= CENTRE_PICK;
            end else if (sdl_norm(8'((9'(low) + 9'(high)) >> 1)) >= target) begin
              high <= 8'((9'(low) + 9'(high)) >> 1);
            end else begin
              low <= 8'((9'(low) + 9'(high)) >> 1) + 8'd1;
            end
          end

          CENTRE_PICK: begin
            if (low != 8'd0 && (14'(target) - 14'(sdl_norm(low - 8'd1))) < (14'(sdl_norm(low)) - 14'(target)))
              sdl_code <= low - 8'd1;
            else
              sdl_code <= low;
            words_left <= wait_sdl;
            state      <= CENTRE_SETTLE;
          end

          CENTRE_SETTLE: begin
            if (valid && words_left != 4'd0) begin
              words_left <= words_left - 4'd1;
            end else if (valid) begin
              step        <= STEP_ALIGN;
              step_count  <= '0;
              watchdog_on <= 1'b0;
              trial       <= '0;
              matched     <= '0;
              state       <= ALIGN_SET;
            end
          end

          // align: one known burst for each trial slip, at the controller's read timing
          ALIGN_SET: begin
            for (int i = 0; i < BITS; i++)
              if (!matched[i]) slip[4*i +: 4] <= trial;
            state <= ALIGN_REQUEST;
          end

          ALIGN_REQUEST: begin
            train_read  <= 1'b1;
            align_count <= '0;
            state       <= ALIGN_WAIT;
          end

          ALIGN_WAIT: begin
            align_count <= align_count + 7'd1;
            if (valid || align_count == 7'(ALIGN_WAIT_CYCLES)) begin
              matched <= now_matched;
              if (&now_matched) begin
                step  <= STEP_IDLE;
                done  <= 1'b1;
                state <= FINISH;
              end else if (trial == 4'd15) begin
                step_flags[FLAG_ALIGN] <= 1'b1;
                bit_flags <= bit_flags | {~now_matched, {BITS{1'b0}}};
                state <= FAIL;
              end else begin
                trial <= trial + 4'd1;
                state <= ALIGN_SET;
              end
            end
          end

          default: state <= IDLE;
        endcase
      end

      if (state == FAIL) failed <= 1'b1;
    end
  end

  // lane settings of each step
  always_comb begin
    sel_dq      = 1'b1;
    sel_fix     = 1'b0;
    sel_avg     = 1'b0;
    vfix_en     = 1'b0;
    avg_en      = 1'b0;
    dqs_cal     = 1'b0;
    gate_hold   = 1'b0;
    gate_open   = 1'b0;
    pattern_req = 2'd0;
    if (busy) begin
      case (step)
        STEP_TRIM: begin
          sel_dq    = 1'b0;
          sel_fix   = 1'b1;
          vfix_en   = 1'b1;
          dqs_cal   = 1'b1;
          gate_hold = 1'b1;
        end
        STEP_OFFSET: begin
          sel_dq      = 1'b0;
          sel_fix     = 1'b1;
          vfix_en     = 1'b1;
          gate_hold   = 1'b1;
          gate_open   = 1'b1;
          pattern_req = 2'd1;
        end
        STEP_VREF: begin
          sel_dq      = 1'b0;
          sel_avg     = 1'b1;
          avg_en      = 1'b1;
          gate_hold   = 1'b1;
          gate_open   = 1'b1;
          pattern_req = 2'd1;
        end
        STEP_STROBE, STEP_DESKEW, STEP_CENTRE: begin
          gate_hold   = 1'b1;
          gate_open   = 1'b1;
          pattern_req = 2'd1;
        end
        STEP_ALIGN: begin
          pattern_req = 2'd2;
        end
        default: ;
      endcase
    end
  end

endmodule
