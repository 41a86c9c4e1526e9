module train_seq
  import sdl_curve_pkg::*;
#(
  parameter int BITS = 8,
  parameter int LOOPS = BITS / 2
) (
  input  logic                 clk,
  input  logic                 rst_n,

  input  logic                 start,
  input  logic                 recentre_start,
  input  logic [3:0]           wait_sdl,
  input  logic [15:0]          watchdog_cycles,
  input  logic [15:0]          train_timeout,
  input  logic [15:0]          align_pattern,
  input  logic [7:0]           recentre_drift,

  input  logic [BITS*16-1:0]   data,
  input  logic                 valid,
  input  logic                 gate,
  input  logic [BITS-1:0]      moved,
  input  logic                 ring,

  output logic                 loop_start,
  output logic [1:0]           loop_kind,
  output logic                 loop_upper,
  output logic                 loop_resume,
  output logic                 loop_stop,
  output logic                 deskew_reset,
  output logic                 deskew_sign,
  input  logic [LOOPS-1:0]     loop_done,
  input  logic [LOOPS-1:0]     loop_timed_out,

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
  output logic                 gate_want,
  output logic                 rebase,
  output logic                 ring_en,
  output logic [1:0]           pattern_req,
  output logic                 train_read,

  output logic                 busy,
  output logic                 done,
  output logic                 failed,
  output logic [3:0]           step,
  output logic [12:0]          step_flags,
  output logic [2*BITS-1:0]    bit_flags,
  output logic [15:0]          ui_units,
  output logic [7:0]           e1_code,
  output logic [7:0]           e2_code,
  output logic                 e1_rising,
  output logic                 e2_rising,
  output logic                 e2_found,
  output logic                 lone_below,
  output logic [15:0]          cycles,
  output logic [11:0]          ring_count_0,
  output logic [11:0]          ring_count_255,
  output logic [15:0]          recentre_cycles
);

  localparam int PERSIST = 4;
  localparam int AVG_SETTLE_CYCLES = 25;
  localparam int ALIGN_WAIT_CYCLES = 64;
  localparam int SCALE_SETTLE_CYCLES = 16;
  localparam int RING_EDGES = 32;
  localparam int WINDOW_EXTRA = 5;

  // 5454 x 32: a table span of 2727 units, 32 loop delays a divided period, 2 ns a count, 125 ps a UI
  localparam int SCALE_DIVIDEND = 174528;
  localparam int QUOTIENT_BITS = 18;

  // middle of the line in table units, rounded down
  localparam int LINE_MIDDLE = (int'(NORM_FIRST) + int'(NORM_LAST)) / 2;

  localparam logic [3:0] STEP_IDLE     = 4'd0;
  localparam logic [3:0] STEP_TRIM     = 4'd1;
  localparam logic [3:0] STEP_SCALE    = 4'd2;
  localparam logic [3:0] STEP_OFFSET   = 4'd3;
  localparam logic [3:0] STEP_VREF     = 4'd4;
  localparam logic [3:0] STEP_STROBE   = 4'd5;
  localparam logic [3:0] STEP_DESKEW   = 4'd6;
  localparam logic [3:0] STEP_CENTRE   = 4'd7;
  localparam logic [3:0] STEP_ALIGN    = 4'd8;
  localparam logic [3:0] STEP_RECENTRE = 4'd9;

  localparam int FLAG_TRIM      = 0;
  localparam int FLAG_NO_STROBE = 1;
  localparam int FLAG_SCALE     = 2;
  localparam int FLAG_OFFSET    = 3;
  localparam int FLAG_VREF      = 4;
  localparam int FLAG_STROBE    = 5;
  localparam int FLAG_DESKEW    = 6;
  localparam int FLAG_CENTRE    = 7;
  localparam int FLAG_ALIGN     = 8;
  localparam int FLAG_LONE_EDGE = 9;
  localparam int FLAG_NO_EDGE   = 10;
  localparam int FLAG_LINE_END  = 11;
  localparam int FLAG_TIMEOUT   = 12;

  typedef enum logic [5:0] {
    IDLE,
    REBASE_WAIT,
    REBASE,
    TRIM_RUN,
    SCALE_SETTLE,
    SCALE_ARM,
    SCALE_COUNT,
    SCALE_DIVIDE,
    STROBE_WAIT,
    OFFSET_RUN,
    VREF_SETTLE,
    VREF_RUN,
    SWEEP_SET,
    SWEEP_WAIT,
    PARK,
    DESKEW_SETTLE,
    DESKEW_RUN,
    PARKED_NORM,
    PARKED_DELTA,
    PARKED_MOVE,
    CENTRE,
    CENTRE_SEARCH,
    SETTLE,
    ALIGN_SET,
    ALIGN_REQUEST,
    ALIGN_WAIT,
    RECENTRE_OPEN,
    RECENTRE_MULTIPLY,
    RECENTRE_HELD,
    RECENTRE_CHOOSE,
    RECENTRE_WINDOW,
    RECENTRE_LOW,
    RECENTRE_HIGH,
    RECENTRE_FIRST,
    RECENTRE_MOVE,
    RECENTRE_AIM,
    RECENTRE_TARGET,
    RECENTRE_OTHER
  } state_t;

  state_t state;
  state_t next_state;

  logic        training;
  logic        recentring;
  logic [11:0] count;
  logic [3:0]  words_left;
  logic [15:0] quiet_count;
  logic [9:0]  recentre_count;
  logic        watchdog_on;
  logic        starved;
  logic        expired;

  // ring count
  logic        ring_seen;
  logic        ring_rise;
  logic [4:0]  ring_edges;
  logic        scale_high;
  logic [11:0] ring_span;

  // serial division for UI_UNITS
  logic [QUOTIENT_BITS-1:0] quotient;
  logic [11:0] remainder;
  logic [12:0] remainder_shift;
  logic [13:0] difference;

  // serial product of the drift and the UI for the re-centre window
  logic [7:0]  multiplier;
  logic [12:0] product_high;
  logic        product_bit;
  logic [13:0] partial;
  logic [12:0] ui_limited;
  logic [13:0] drift_units;
  logic [11:0] drift_limited;
  logic [11:0] drift_window;
  logic [8:0]  min_step;
  logic [8:0]  sweep_step;

  // one adder for the targets, the edge moves and the UI figures
  logic signed [14:0] operand_a;
  logic signed [14:0] operand_b;
  logic               subtract;
  logic signed [14:0] sum;

  // table port
  logic [7:0]  table_addr;
  logic [12:0] table_data;

  // search for the code nearest a target
  logic               search_go;
  logic               search_busy;
  logic               search_phase;
  logic               search_done;
  logic signed [14:0] search_target;
  logic [7:0]         search_mask;
  logic [7:0]         search_probe;
  logic [7:0]         search_result;
  logic [7:0]         search_rejected;
  logic               search_have_rejected;
  logic [12:0]        search_low_norm;
  logic [12:0]        search_high_norm;
  logic               search_accept;
  logic               search_upper;
  logic [13:0]        search_pair;
  logic [7:0]         found_code;
  logic               past_end;

  // sweep
  logic        sweep_first;
  logic        sweep_settling;
  logic        sweep_last;
  logic [7:0]  next_code;
  logic [12:0] next_norm;
  logic [12:0] norm_cur;
  logic [12:0] norm_prev;
  logic        walk_busy;
  logic        walk_phase;
  logic        walk_found;
  logic [7:0]  walk_code;
  logic        previous_vote;
  logic        held_vote;
  logic        have_first;
  logic [1:0]  persist;
  logic [7:0]  first_code;
  logic [7:0]  last_code;
  logic [13:0] first_sum;
  logic [13:0] last_sum;
  logic        e1_found;
  logic [12:0] e1_position;
  logic [12:0] e2_position;
  logic [13:0] e2_min;

  // re-centre
  logic [7:0]         held_code;
  logic [12:0]        held_norm;
  logic               track_e2;
  logic               switched;
  logic signed [14:0] delta;

  // align
  logic [3:0]      trial;
  logic [BITS-1:0] matched;
  logic [BITS-1:0] now_matched;

  logic [7:0]  rising_samples;
  logic [3:0]  ones;
  logic        vote_now;
  logic [13:0] pair_sum;
  logic [14:0] edge_sum;
  logic [12:0] edge_position;
  logic [7:0]  edge_code;
  logic [12:0] tracked_position;
  logic        loops_over;
  logic        trim_over;
  logic        trim_timed_out;
  logic [1:0]  loop_phase;
  logic        phase_last;

  // events of the sequence
  logic        starve;
  logic        active;
  logic        fail_now;
  logic        take_start;
  logic        take_recentre;
  logic        settled;
  logic        vote_take;
  logic        changed;
  logic        edge_now;
  logic        e1_take;
  logic        e2_take;
  logic        sweep_stop;
  logic        sweep_over;
  logic        sweep_ends;
  logic        probe_miss;
  logic        probing;
  logic [2:0]  extra_votes;
  logic [7:0]  window_low;
  logic [7:0]  window_high;
  logic [7:0]  tracked_code;
  logic        scale_window;
  logic        divide_over;
  logic        align_over;
  logic        recentre_over;
  logic        other_take;
  logic        refdac_go;
  logic        phase_go;
  logic        deskew_go;
  logic        trim_go;
  logic [1:0]  phase_next;
  logic        rebase_go;
  logic        trim_ok;
  logic        scale_next;
  logic        offset_ok;
  logic        vref_ok;
  logic        sweep_go;
  logic        deskew_ok;
  logic        align_go;
  logic        open_go;
  logic        switch_go;
  logic        first_go;

  // majority of the reference bit's rising-slice samples, at the even places of a word at an even
  // slip and at the odd places at an odd one
  for (genvar k = 0; k < 8; k++) begin : g_rising
    assign rising_samples[k] = slip[0] ? data[2*k + 1] : data[2*k];
  end

  always_comb begin
    ones = '0;
    for (int k = 0; k < 8; k++) ones = ones + 4'(rising_samples[k]);
  end
  assign vote_now = ones >= 4'd5;

  always_comb
    for (int i = 0; i < BITS; i++)
      now_matched[i] = matched[i] || (valid && data[16*i +: 16] == align_pattern);

  assign pair_sum         = 14'(norm_prev) + 14'(norm_cur);
  assign edge_position    = edge_sum[14:2];
  assign tracked_position = track_e2 ? e2_position : e1_position;

  assign loops_over = !loop_start && &(loop_done | loop_timed_out);
  assign trim_timed_out = loop_timed_out[0];
  assign trim_over      = !loop_start && (loop_done[0] || trim_timed_out);

  assign busy            = training || recentring;
  assign recentre_cycles = 16'(recentre_count);

  // one lookup port: the search owns it while it runs, the sweep's walk otherwise
  assign search_probe = search_result | search_mask;
  assign table_addr   = search_busy ? search_probe : walk_code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) table_data <= '0;
    else        table_data <= sdl_norm(table_addr);
  end

  // search: successive approximation for the last code below the target, then the nearer of
  // it and the next code up, which is the last probe that failed
  assign search_accept = $signed({2'd0, table_data}) < search_target;
  assign search_done   = !search_go && !search_busy;
  assign past_end      = search_target < $signed({2'd0, NORM_FIRST}) ||
                         search_target > $signed({2'd0, NORM_LAST});

  // a target at or below code 0 leaves code 1 as the last failed probe, and 0 is nearer; the
  // choice takes a cycle of its own after the last probe
  assign search_pair  = 14'(search_low_norm) + 14'(search_high_norm);
  assign search_upper = search_have_rejected && $signed({search_target, 1'b0}) >= $signed({2'd0, search_pair});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      search_busy          <= 1'b0;
      search_phase         <= 1'b0;
      search_mask          <= '0;
      search_result        <= '0;
      search_rejected      <= '0;
      search_have_rejected <= 1'b0;
      search_low_norm      <= '0;
      search_high_norm     <= '0;
      found_code           <= '0;
    end else if (search_go) begin
      search_busy          <= 1'b1;
      search_phase         <= 1'b0;
      search_mask          <= 8'h80;
      search_result        <= '0;
      search_have_rejected <= 1'b0;
      search_low_norm      <= NORM_FIRST;
    end else if (search_busy && search_mask == '0) begin
      found_code  <= search_upper ? search_rejected : search_result;
      search_busy <= 1'b0;
    end else if (search_busy) begin
      search_phase <= !search_phase;
      if (search_phase) begin
        if (search_accept) begin
          search_result   <= search_probe;
          search_low_norm <= table_data;
        end else begin
          search_rejected      <= search_probe;
          search_have_rejected <= 1'b1;
          search_high_norm     <= table_data;
        end
        search_mask <= search_mask >> 1;
      end
    end
  end

  // serial division of the scale
  assign ring_rise       = ring && !ring_seen;
  assign ring_span       = ring_count_255 - ring_count_0;
  assign remainder_shift = {remainder, quotient[QUOTIENT_BITS-1]};
  assign difference      = {1'b0, remainder_shift} - {2'b0, ring_span};

  // 0.75 ps is ui x 3 / 500, taken as ui x 3 / 512; drift x ui / 125 is taken as 1/128 + 1/8192
  // of the product, 0.8 % short, which the window's 5 extra codes more than cover
  assign ui_limited    = (|ui_units[15:13]) ? 13'h1fff : ui_units[12:0];
  assign min_step      = 9'(ui_units >> 8) + 9'(ui_units >> 9);
  assign sweep_step    = recentring ? min_step : 9'd0;
  assign drift_units   = {product_high, product_bit} + 14'(product_high >> 5);
  assign drift_limited = (|drift_units[13:12]) ? 12'hfff : drift_units[11:0];
  assign partial       = 14'(product_high) + (multiplier[0] ? 14'(ui_limited) : 14'd0);

  assign sum = subtract ? operand_a - operand_b : operand_a + operand_b;

  always_comb begin
    operand_a = $signed(15'(e1_position));
    operand_b = $signed(15'(ui_limited >> 1));
    subtract  = 1'b0;
    case (state)
      STROBE_WAIT: begin
        operand_a = $signed(15'(ui_limited));
        operand_b = $signed(15'(ui_limited >> 2));
        subtract  = 1'b1;
      end
      SWEEP_WAIT: begin
        operand_a = $signed(15'(edge_position));
        operand_b = $signed(15'(e2_min));
      end
      PARK: begin
        operand_a = $signed(15'(e2_position));
        operand_b = $signed(15'(e1_position));
        subtract  = 1'b1;
      end
      CENTRE: subtract = lone_below;
      RECENTRE_WINDOW, RECENTRE_LOW: begin
        operand_a = $signed(15'(tracked_position));
        operand_b = $signed(15'(drift_window));
        subtract  = state == RECENTRE_WINDOW;
      end
      RECENTRE_MOVE: begin
        operand_a = $signed(15'(edge_position));
        operand_b = $signed(15'(tracked_position));
        subtract  = 1'b1;
      end
      RECENTRE_AIM: begin
        operand_a = $signed(15'(held_norm));
        operand_b = delta;
      end
      RECENTRE_CHOOSE: begin
        operand_a = $signed(15'(e1_position));
        operand_b = $signed(15'(e2_position));
      end
      PARKED_DELTA: begin
        operand_a = $signed(15'(held_norm));
        operand_b = $signed(15'(tracked_position));
        subtract  = 1'b1;
      end
      PARKED_MOVE, RECENTRE_TARGET: begin
        operand_a = $signed(15'(track_e2 ? e1_position : e2_position));
        operand_b = delta;
      end
      default: ;
    endcase
  end

  // events: a missing strobe stops a held-open step, the time-out stops a training, and
  // every other event only happens while neither does
  assign starve        = busy && starved;
  assign active        = !starve && !expired;
  assign take_start    = active && state == IDLE && start;
  assign take_recentre = active && state == IDLE && !start && recentre_start && done;
  assign settled       = valid && words_left == 4'd0;
  assign vote_take     = active && state == SWEEP_WAIT && settled && !sweep_settling && !walk_busy;
  assign changed       = !sweep_first && vote_now != previous_vote;

  // a flip counts once it has held for PERSIST votes, and a flicker back is forgotten
  assign edge_now   = vote_take && !sweep_first && !changed && have_first &&
                      persist == 2'(PERSIST - 1) && vote_now != held_vote;
  assign e1_take    = edge_now && !recentring && !e1_found;
  assign e2_take    = edge_now && !recentring && e1_found && 14'(edge_position) >= e2_min;
  assign sweep_stop = (edge_now && recentring) || e2_take;
  assign sweep_ends = sweep_last ||
                      recentring && sdl_code > window_high && extra_votes == 3'(WINDOW_EXTRA - 1);
  assign sweep_over = vote_take && (sweep_stop || sweep_ends);

  // the re-centre's first vote is at the stored edge: the level before the edge there means
  // that the edge lies above and the sweep goes on, the level after it sends the sweep back
  // to the window's low end
  assign tracked_code = track_e2 ? e2_code : e1_code;
  assign probe_miss   = vote_take && sweep_first && probing && vote_now == (track_e2 ? e2_rising : e1_rising);

  assign scale_window  = active && state == SCALE_COUNT && ring_rise && ring_edges == 5'(RING_EDGES - 1);
  assign divide_over   = active && state == SCALE_DIVIDE && count == 12'(QUOTIENT_BITS);
  assign align_over    = active && state == ALIGN_WAIT && (valid || count == 12'(ALIGN_WAIT_CYCLES));
  assign recentre_over = active && state == SETTLE && settled && recentring;
  assign other_take    = active && state == RECENTRE_OTHER && search_done;

  // each loop serves bits i and i + LOOPS: the reference loops run slice R of the lower bits, of
  // the upper bits, then slice F of each, and the deskew the lower bits and then the upper ones
  assign trim_go    = active && state == REBASE && count == 12'd1;
  assign refdac_go  = active && (state == STROBE_WAIT && valid ||
                                 state == VREF_SETTLE && count == 12'(AVG_SETTLE_CYCLES - 1));
  assign deskew_go  = active && state == DESKEW_SETTLE && settled;
  assign phase_last = state == DESKEW_RUN ? loop_phase[0] : &loop_phase;
  assign phase_go   = active && (state == OFFSET_RUN || state == VREF_RUN || state == DESKEW_RUN) &&
                      loops_over && !phase_last && !fail_now;
  assign phase_next = loop_phase + 2'd1;

  // transitions that other registers follow
  assign rebase_go  = active && state == REBASE_WAIT && !gate && count == 12'd3;
  assign trim_ok    = active && state == TRIM_RUN && trim_over && !trim_timed_out;
  assign scale_next = scale_window && !scale_high;
  assign offset_ok  = active && state == OFFSET_RUN && loops_over && phase_last && !(|loop_timed_out);
  assign vref_ok    = active && state == VREF_RUN && loops_over && phase_last && !(|loop_timed_out);
  assign sweep_go   = vref_ok || active && state == RECENTRE_FIRST && count == 12'd1;
  assign deskew_ok  = active && state == DESKEW_RUN && loops_over && phase_last && !(|loop_timed_out);
  assign align_go   = active && state == SETTLE && settled && !recentring;
  assign open_go    = active && state == RECENTRE_OPEN && !gate && count == 12'd1;
  assign switch_go  = active && state == RECENTRE_HIGH && search_done &&
                      found_code > 8'(255 - WINDOW_EXTRA) && e2_found && !switched;
  assign first_go   = active && state == RECENTRE_HIGH && search_done && !switch_go;

  always_comb begin
    case (state)
      TRIM_RUN:      fail_now = trim_over && trim_timed_out;
      SCALE_ARM:     fail_now = !ring_rise && &count;
      SCALE_COUNT:   fail_now = !scale_window && &count;
      SCALE_DIVIDE:  fail_now = divide_over && ring_count_255 <= ring_count_0;
      OFFSET_RUN,
      VREF_RUN:      fail_now = loops_over && |loop_timed_out;
      PARK:          fail_now = !e1_found;
      DESKEW_RUN:    fail_now = loops_over && |loop_timed_out;
      CENTRE_SEARCH: fail_now = past_end;
      ALIGN_WAIT:    fail_now = align_over && !(&now_matched) && trial == 4'd15;
      default:       fail_now = 1'b0;
    endcase
    fail_now = (active && fail_now) || (starve && !recentring) || (!starve && expired);
  end

  // sequence
  always_comb begin
    next_state = state;
    case (state)
      IDLE:              if (take_start) next_state = REBASE_WAIT;
                         else if (take_recentre) next_state = RECENTRE_OPEN;
      REBASE_WAIT:       if (!gate && count == 12'd3) next_state = REBASE;
      REBASE:            if (count == 12'd1) next_state = TRIM_RUN;
      TRIM_RUN:          if (trim_over) next_state = SCALE_SETTLE;
      SCALE_SETTLE:      if (count == 12'(SCALE_SETTLE_CYCLES - 1)) next_state = SCALE_ARM;
      SCALE_ARM:         if (ring_rise) next_state = SCALE_COUNT;
      SCALE_COUNT:       if (scale_window && scale_high) next_state = SCALE_DIVIDE;
                         else if (scale_window) next_state = SCALE_SETTLE;
      SCALE_DIVIDE:      if (divide_over) next_state = STROBE_WAIT;
      STROBE_WAIT:       if (valid) next_state = OFFSET_RUN;
      OFFSET_RUN:        if (loops_over && phase_last) next_state = VREF_SETTLE;
      VREF_SETTLE:       if (count == 12'(AVG_SETTLE_CYCLES - 1)) next_state = VREF_RUN;
      VREF_RUN:          if (loops_over && phase_last) next_state = SWEEP_SET;
      SWEEP_SET:         next_state = SWEEP_WAIT;
      SWEEP_WAIT:        if (probe_miss) next_state = RECENTRE_FIRST;
                         else if (vote_take && !sweep_over) next_state = SWEEP_SET;
                         else if (vote_take && !recentring) next_state = PARK;
                         else if (vote_take && sweep_stop) next_state = RECENTRE_MOVE;
                         else if (vote_take) next_state = SETTLE;
      PARK:              next_state = DESKEW_SETTLE;
      DESKEW_SETTLE:     if (settled) next_state = DESKEW_RUN;
      DESKEW_RUN:        if (loops_over && phase_last) next_state = PARKED_NORM;
      PARKED_NORM:       if (count == 12'd1) next_state = PARKED_DELTA;
      PARKED_DELTA:      next_state = PARKED_MOVE;
      PARKED_MOVE:       next_state = CENTRE;
      CENTRE:            next_state = CENTRE_SEARCH;
      CENTRE_SEARCH:     if (search_done) next_state = SETTLE;
      SETTLE:            if (settled && recentring) next_state = IDLE;
                         else if (settled) next_state = ALIGN_SET;
      ALIGN_SET:         next_state = ALIGN_REQUEST;
      ALIGN_REQUEST:     next_state = ALIGN_WAIT;
      ALIGN_WAIT:        if (align_over && &now_matched) next_state = IDLE;
                         else if (align_over) next_state = ALIGN_SET;
      RECENTRE_OPEN:     if (!gate && count == 12'd1) next_state = RECENTRE_MULTIPLY;
      RECENTRE_MULTIPLY: if (count == 12'd7) next_state = RECENTRE_HELD;
      RECENTRE_HELD:     if (count == 12'd1) next_state = RECENTRE_CHOOSE;
      RECENTRE_CHOOSE:   next_state = RECENTRE_WINDOW;
      RECENTRE_WINDOW:   next_state = RECENTRE_LOW;
      RECENTRE_LOW:      if (search_done) next_state = RECENTRE_HIGH;
      RECENTRE_HIGH:     if (switch_go) next_state = RECENTRE_WINDOW;
                         else if (search_done) next_state = RECENTRE_FIRST;
      RECENTRE_FIRST:    if (count == 12'd1) next_state = SWEEP_SET;
      RECENTRE_MOVE:     next_state = RECENTRE_AIM;
      RECENTRE_AIM:      next_state = RECENTRE_TARGET;
      RECENTRE_TARGET:   if (search_done && e2_found) next_state = RECENTRE_OTHER;
                         else if (search_done) next_state = SETTLE;
      RECENTRE_OTHER:    if (search_done) next_state = SETTLE;
      default:           next_state = IDLE;
    endcase
    if (!active || fail_now) next_state = IDLE;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) state <= IDLE;
    else        state <= next_state;
  end

  // counters
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ring_seen      <= 1'b0;
      quiet_count    <= '0;
      starved        <= 1'b0;
      expired        <= 1'b0;
      cycles         <= '0;
      recentre_count <= '0;
      count          <= '0;
      words_left     <= '0;
      ring_edges     <= '0;
    end else begin
      ring_seen   <= ring;
      quiet_count <= (valid || !watchdog_on) ? 16'd0 : quiet_count + 16'd1;
      starved     <= watchdog_on && !valid && quiet_count == watchdog_cycles;
      expired     <= training && cycles == train_timeout;

      if (take_start) cycles <= '0;
      else if (training && cycles != 16'hffff) cycles <= cycles + 16'd1;

      if (take_recentre) recentre_count <= '0;
      else if (recentring && !(&recentre_count)) recentre_count <= recentre_count + 10'd1;

      // one free-running count, cleared where a step starts timing
      if ((state == REBASE_WAIT || state == RECENTRE_OPEN) && gate || take_start || take_recentre ||
          rebase_go || trim_ok || state == SCALE_ARM && ring_rise || scale_window || offset_ok ||
          open_go || state == RECENTRE_MULTIPLY && count == 12'd7 || first_go || probe_miss ||
          deskew_ok || state == ALIGN_REQUEST)
        count <= '0;
      else
        count <= count + 12'd1;

      if (state == SWEEP_SET || state == PARK || state == SWEEP_WAIT && settled && sweep_settling ||
          vote_take && recentring && sweep_ends && !sweep_stop ||
          (state == CENTRE_SEARCH || state == RECENTRE_OTHER) && search_done ||
          state == RECENTRE_TARGET && search_done && !e2_found)
        words_left <= wait_sdl;
      else if (valid && words_left != 4'd0)
        words_left <= words_left - 4'd1;


      if (state == SCALE_ARM) ring_edges <= '0;
      else if (ring_rise)     ring_edges <= ring_edges + 5'd1;
    end
  end

  // scale
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      scale_high     <= 1'b0;
      ring_count_0   <= '0;
      ring_count_255 <= '0;
      quotient       <= '0;
      remainder      <= '0;
      ui_units       <= '0;
    end else begin
      if (state == TRIM_RUN) scale_high <= 1'b0;
      else if (scale_window) scale_high <= 1'b1;

      if (scale_window && !scale_high) ring_count_0 <= count + 12'd1;
      if (scale_window && scale_high)  ring_count_255 <= count + 12'd1;

      // the division outlasts the 2 cycles that the gate must stay shut after ring_en falls
      if (scale_window) begin
        quotient  <= QUOTIENT_BITS'(SCALE_DIVIDEND);
        remainder <= '0;
      end else if (state == SCALE_DIVIDE && !divide_over) begin
        quotient  <= {quotient[QUOTIENT_BITS-2:0], !difference[13]};
        remainder <= difference[13] ? remainder_shift[11:0] : difference[11:0];
      end

      // where E2 exists, E2 - E1 is one UI
      if (divide_over && !fail_now)
        ui_units <= (|quotient[QUOTIENT_BITS-1:16]) ? 16'hffff : quotient[15:0];
      else if (active && state == PARK && e1_found && e2_found)
        ui_units <= 16'(sum);
    end
  end

  // sequencer state, flags and lane controls
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      training      <= 1'b0;
      recentring    <= 1'b0;
      step          <= STEP_IDLE;
      done          <= 1'b0;
      failed        <= 1'b0;
      step_flags    <= '0;
      bit_flags     <= '0;
      watchdog_on   <= 1'b0;
      gate_want     <= 1'b0;
      rebase        <= 1'b0;
      ring_en       <= 1'b0;
      loop_start    <= 1'b0;
      loop_kind     <= '0;
      loop_upper    <= 1'b0;
      loop_resume   <= 1'b0;
      loop_phase    <= '0;
      deskew_reset  <= 1'b0;
      deskew_sign   <= 1'b0;
      loop_stop     <= 1'b0;
      train_read    <= 1'b0;
      search_go     <= 1'b0;
      lone_below    <= 1'b0;
    end else begin
      loop_start   <= trim_go || refdac_go || phase_go || deskew_go;
      deskew_reset <= take_start;
      loop_stop    <= take_start || fail_now;
      train_read   <= active && state == ALIGN_REQUEST;
      search_go    <= active && (state == CENTRE || state == RECENTRE_WINDOW || state == RECENTRE_AIM ||
                                 state == RECENTRE_LOW && search_done ||
                                 state == RECENTRE_TARGET && search_done && e2_found);

      if (trim_go || refdac_go || deskew_go) begin
        loop_phase <= '0;
        loop_upper <= 1'b0;
        loop_kind  <= trim_go ? 2'd3 : deskew_go ? 2'd2 : 2'd0;
      end else if (phase_go) begin
        loop_phase <= phase_next;
        loop_upper <= phase_next[0];
        loop_kind  <= state == DESKEW_RUN ? 2'd2 : {1'b0, phase_next[1]};
      end

      if (refdac_go || phase_go) loop_resume <= state == VREF_SETTLE || state == VREF_RUN;

      if (take_start) training <= 1'b1;
      else if (fail_now || align_over && &now_matched) training <= 1'b0;

      if (take_recentre) recentring <= 1'b1;
      else if (starve || recentre_over) recentring <= 1'b0;

      if (take_start) done <= 1'b0;
      else if (align_over && &now_matched) done <= 1'b1;

      if (take_start) failed <= 1'b0;
      else if (fail_now) failed <= 1'b1;

      // a failed step's number stays for STATUS to show
      if (take_start)
        step <= STEP_TRIM;
      else if (take_recentre)
        step <= STEP_RECENTRE;
      else if (starve && recentring || recentre_over || align_over && &now_matched)
        step <= STEP_IDLE;
      else if (trim_ok)
        step <= STEP_SCALE;
      else if (divide_over && !fail_now)
        step <= STEP_OFFSET;
      else if (offset_ok)
        step <= STEP_VREF;
      else if (vref_ok)
        step <= STEP_STROBE;
      else if (active && state == PARK && e1_found)
        step <= STEP_DESKEW;
      else if (active && state == PARKED_MOVE)
        step <= STEP_CENTRE;
      else if (align_go)
        step <= STEP_ALIGN;

      if (take_start) begin
        step_flags <= '0;
        bit_flags  <= '0;
      end else begin
        if (take_recentre) begin
          step_flags[FLAG_NO_EDGE]  <= 1'b0;
          step_flags[FLAG_LINE_END] <= 1'b0;
        end
        if (starve) begin
          step_flags[FLAG_NO_STROBE] <= 1'b1;
          bit_flags[BITS-1:0] <= bit_flags[BITS-1:0] | ~moved;
        end
        if (starve && recentring || vote_take && sweep_ends && !sweep_stop && recentring)
          step_flags[FLAG_NO_EDGE] <= 1'b1;
        if (!starve && expired)
          step_flags[FLAG_TIMEOUT] <= 1'b1;
        if (active && fail_now)
          case (state)
            TRIM_RUN:      step_flags[FLAG_TRIM] <= 1'b1;
            SCALE_ARM,
            SCALE_COUNT,
            SCALE_DIVIDE:  step_flags[FLAG_SCALE] <= 1'b1;
            OFFSET_RUN:    step_flags[FLAG_OFFSET] <= 1'b1;
            VREF_RUN:      step_flags[FLAG_VREF] <= 1'b1;
            PARK:          step_flags[FLAG_STROBE] <= 1'b1;
            DESKEW_RUN:    step_flags[FLAG_DESKEW] <= 1'b1;
            CENTRE_SEARCH: step_flags[FLAG_CENTRE] <= 1'b1;
            ALIGN_WAIT:    step_flags[FLAG_ALIGN] <= 1'b1;
            default: ;
          endcase
        if (active && state == PARK && e1_found)
          step_flags[FLAG_LONE_EDGE] <= !e2_found;
        if (active && state == RECENTRE_TARGET && search_done)
          step_flags[FLAG_LINE_END] <= past_end;
        if (active && fail_now && (state == OFFSET_RUN || state == VREF_RUN || state == DESKEW_RUN))
          bit_flags <= bit_flags | (2*BITS)'(loop_timed_out) << (LOOPS * loop_phase);
        if (active && fail_now && state == ALIGN_WAIT)
          bit_flags[2*BITS-1:BITS] <= bit_flags[2*BITS-1:BITS] | ~now_matched;
      end

      // dqs_rx on vfix gives no strobe, so the watchdog stays off until the gate opens
      if (fail_now || starve || recentre_over || active && state == SETTLE && settled)
        watchdog_on <= 1'b0;
      else if (divide_over || open_go)
        watchdog_on <= 1'b1;

      if (fail_now || starve || take_start || take_recentre || active && state == SETTLE && settled)
        gate_want <= 1'b0;
      else if (divide_over || open_go)
        gate_want <= 1'b1;

      // the fifos are re-based once the gate has been shut for 4 cycles, so ck1 has stopped
      if (fail_now) rebase <= 1'b0;
      else if (rebase_go) rebase <= 1'b1;
      else if (active && state == REBASE && count == 12'd1) rebase <= 1'b0;

      if (fail_now || scale_window && scale_high) ring_en <= 1'b0;
      else if (trim_ok) ring_en <= 1'b1;

      // a lone edge's centre goes to the side that leaves more of the line on both sides
      if (take_start) lone_below <= 1'b0;
      else if (active && state == PARK) lone_below <= !e2_found && e1_position > 13'(LINE_MIDDLE);

      if (active && state == PARK) deskew_sign <= e2_found ? e2_rising : e1_rising;
    end
  end

  // strobe delay code and word slips, overridden by the registers while idle
  logic       sdl_write;
  logic [7:0] sdl_value;

  always_comb begin
    sdl_write = active;
    sdl_value = held_code;
    case (state)
      IDLE:            begin sdl_write = take_start;  sdl_value = 8'd0; end
      TRIM_RUN:        begin sdl_write = trim_ok; sdl_value = 8'd0; end
      SCALE_COUNT:     begin sdl_write = scale_next; sdl_value = 8'd255; end
      SWEEP_SET:       sdl_value = next_code;
      SWEEP_WAIT:      sdl_write = vote_take && sweep_ends && !sweep_stop && recentring;
      PARK:            begin sdl_write = active && e1_found; sdl_value = e2_found ? e2_code : e1_code; end
      CENTRE_SEARCH:   begin sdl_write = active && search_done; sdl_value = found_code; end
      RECENTRE_TARGET: begin sdl_write = active && search_done && !e2_found; sdl_value = found_code; end
      RECENTRE_OTHER:  sdl_write = other_take;
      default:         sdl_write = 1'b0;
    endcase
    if (starve && recentring) begin
      sdl_write = 1'b1;
      sdl_value = held_code;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)         sdl_code <= '0;
    else if (sdl_load)  sdl_code <= load_value;
    else if (sdl_write) sdl_code <= sdl_value;
  end

  for (genvar i = 0; i < BITS; i++) begin : g_slip
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n)
        slip[4*i +: 4] <= '0;
      else if (take_start)
        slip[4*i +: 4] <= '0;
      else if (slip_load[i])
        slip[4*i +: 4] <= load_value[3:0];
      else if (active && state == ALIGN_SET && !matched[i])
        slip[4*i +: 4] <= trial;
    end
  end

  // align: one known burst for each trial slip, at the controller's read timing
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trial   <= '0;
      matched <= '0;
    end else if (align_go) begin
      trial   <= '0;
      matched <= '0;
    end else if (align_over) begin
      matched <= now_matched;
      trial   <= trial + 4'd1;
    end
  end

  // sweep: one vote a code after W words at it, while the walk finds the next code at least
  // min_step up the table
  assign walk_found = walk_phase && (&walk_code || table_data - norm_cur >= 13'(sweep_step));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sweep_first    <= 1'b0;
      sweep_settling <= 1'b0;
      sweep_last     <= 1'b0;
      next_code      <= '0;
      next_norm      <= '0;
      norm_cur       <= '0;
      norm_prev      <= '0;
      walk_busy      <= 1'b0;
      walk_phase     <= 1'b0;
      walk_code      <= '0;
      previous_vote  <= 1'b0;
      held_vote      <= 1'b0;
      have_first     <= 1'b0;
      persist        <= '0;
      first_code     <= '0;
      last_code      <= '0;
      first_sum      <= '0;
      last_sum       <= '0;
      edge_sum       <= '0;
      edge_code      <= '0;
    end else begin
      // the sweep's first code comes after a jump of the line, which settles for longer than
      // a step of one code, so its first vote waits twice W words
      if (sweep_go) begin
        sweep_first    <= 1'b1;
        sweep_settling <= 1'b1;
        have_first     <= 1'b0;
      end else begin
        if (state == SWEEP_WAIT && settled) sweep_settling <= 1'b0;
        if (vote_take) sweep_first <= 1'b0;
      end

      if (vref_ok) begin
        next_code <= 8'd0;
        next_norm <= NORM_FIRST;
      end else if (probe_miss) begin
        next_code <= window_low;
      end else if (active && state == RECENTRE_HIGH && search_done) begin
        next_code <= tracked_code;
      end else if (active && state == RECENTRE_FIRST && count == 12'd1) begin
        next_norm <= table_data;
      end else if (walk_busy && walk_found) begin
        next_code <= walk_code;
        next_norm <= table_data;
      end

      if (state == SWEEP_SET) begin
        norm_prev  <= norm_cur;
        norm_cur   <= next_norm;
        sweep_last <= &next_code;
      end

      if (state == SWEEP_SET) begin
        walk_code  <= next_code + 8'd1;
        walk_busy  <= !(&next_code);
        walk_phase <= 1'b0;
      end else if (sweep_over || !active) begin
        walk_busy <= 1'b0;
      end else if (probe_miss) begin
        walk_busy <= 1'b0;
        walk_code <= window_low;
      end else if (active && state == RECENTRE_MULTIPLY && count == 12'd7) begin
        walk_code <= held_code;
      end else if (active && state == DESKEW_RUN) begin
        walk_code <= sdl_code;
      end else if (active && state == RECENTRE_HIGH && search_done) begin
        walk_code <= tracked_code;
      end else if (walk_busy) begin
        walk_phase <= !walk_phase;
        if (walk_found) walk_busy <= 1'b0;
        else if (walk_phase) walk_code <= walk_code + 8'd1;
      end

      // an edge's position and code, a cycle behind its last change, which lies at least
      // PERSIST - 1 votes before the edge counts
      edge_sum  <= 15'(first_sum) + 15'(last_sum);
      edge_code <= 8'((9'(first_code) + 9'(last_code)) >> 1);

      // a missed probe counts no vote, and the sweep starts again at the window's low end
      if (vote_take && !probe_miss) begin
        previous_vote <= vote_now;
        if (sweep_first) begin
          held_vote <= vote_now;
        end else if (changed) begin
          last_code <= sdl_code;
          last_sum  <= pair_sum;
          persist   <= 2'd1;
          if (!have_first) begin
            have_first <= 1'b1;
            first_code <= sdl_code;
            first_sum  <= pair_sum;
          end
        end else if (have_first) begin
          persist <= persist + 2'd1;
          if (persist == 2'(PERSIST - 1)) begin
            have_first <= 1'b0;
            if (vote_now != held_vote) held_vote <= vote_now;
          end
        end
      end
    end
  end

  // edges
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      e1_found    <= 1'b0;
      e2_found    <= 1'b0;
      e1_position <= '0;
      e2_position <= '0;
      e2_min      <= '0;
      e1_code     <= '0;
      e2_code     <= '0;
      e1_rising   <= 1'b0;
      e2_rising   <= 1'b0;
    end else if (vref_ok) begin
      e1_found <= 1'b0;
      e2_found <= 1'b0;
    end else begin
      // e2_min holds 3/4 UI until E1 is found
      if (state == STROBE_WAIT || e1_take) e2_min <= 14'(sum);

      if (e1_take) begin
        e1_found    <= 1'b1;
        e1_position <= edge_position;
        e1_code     <= edge_code;
        e1_rising   <= vote_now;
      end

      if (e2_take) begin
        e2_found    <= 1'b1;
        e2_position <= edge_position;
        e2_code     <= edge_code;
        e2_rising   <= vote_now;
      end

      // the deskew loops bring bit 0's edge to the parked code, so both edges move by the
      // parked code's table delay less the parked edge
      if (active && state == PARKED_MOVE) begin
        if (track_e2) begin
          e2_position <= held_norm;
          e1_position <= 13'(sum);
        end else begin
          e1_position <= held_norm;
          e2_position <= 13'(sum);
        end
      end

      // the held code moves by the edge's change through the table, and so do both edges
      if (active && state == RECENTRE_TARGET && search_done) begin
        if (track_e2) begin
          e2_position <= edge_position;
          e2_code     <= edge_code;
          e1_position <= 13'(sum);
        end else begin
          e1_position <= edge_position;
          e1_code     <= edge_code;
          if (e2_found) e2_position <= 13'(sum);
        end
      end

      if (other_take) begin
        if (track_e2) e1_code <= found_code;
        else          e2_code <= found_code;
      end
    end
  end

  // re-centre: a window around the nearer stored edge, swept as in training
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      multiplier    <= '0;
      product_high  <= '0;
      product_bit   <= 1'b0;
      held_code     <= '0;
      held_norm     <= '0;
      track_e2      <= 1'b0;
      switched      <= 1'b0;
      delta         <= '0;
      drift_window  <= '0;
      search_target <= '0;
      window_low    <= '0;
      window_high   <= '0;
      probing       <= 1'b0;
      extra_votes   <= '0;
    end else begin
      if (take_recentre) held_code <= sdl_code;
      else if (active && state == RECENTRE_TARGET && search_done) held_code <= found_code;

      // drift x UI, one bit of the drift a cycle from the lowest; bits below 2^7 of the product
      // are never needed, so only the last one that leaves is kept
      if (active && state == RECENTRE_OPEN) begin
        multiplier   <= recentre_drift;
        product_high <= '0;
        product_bit  <= 1'b0;
      end else if (state == RECENTRE_MULTIPLY) begin
        product_high <= partial[13:1];
        product_bit  <= partial[0];
        multiplier   <= multiplier >> 1;
      end

      if (state == RECENTRE_HELD && count == 12'd1) begin
        held_norm    <= table_data;
        drift_window <= drift_limited;
        switched     <= 1'b0;
      end else if (state == PARKED_NORM && count == 12'd1) begin
        held_norm <= table_data;
      end

      // the nearer edge is E2 where the held code lies above the edges' midpoint; a window
      // past code 255 tracks the other edge instead
      if (state == PARK)
        track_e2 <= e2_found;
      else if (state == RECENTRE_CHOOSE)
        track_e2 <= e2_found && $signed({1'b0, held_norm, 1'b0}) > sum;
      else if (switch_go) begin
        track_e2 <= !track_e2;
        switched <= 1'b1;
      end

      if (state == RECENTRE_MOVE || state == PARKED_DELTA) delta <= sum;

      if (active && state == RECENTRE_LOW && search_done)
        window_low <= (found_code > 8'(WINDOW_EXTRA)) ? found_code - 8'(WINDOW_EXTRA) : 8'd0;
      if (active && state == RECENTRE_HIGH && search_done)
        window_high <= found_code;

      if (first_go) probing <= 1'b1;
      else if (vote_take && sweep_first) probing <= 1'b0;

      if (state == SWEEP_SET && sweep_first) extra_votes <= '0;
      else if (vote_take && recentring && sdl_code > window_high) extra_votes <= extra_votes + 3'd1;

      if (state == CENTRE || state == RECENTRE_WINDOW || state == RECENTRE_AIM ||
          state == RECENTRE_LOW && search_done || state == RECENTRE_TARGET && search_done)
        search_target <= sum;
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
    gate_hold   = busy;
    pattern_req = 2'd0;
    if (busy) begin
      case (step)
        STEP_TRIM: begin
          sel_dq  = 1'b0;
          sel_fix = 1'b1;
          vfix_en = 1'b1;
          dqs_cal = 1'b1;
        end
        STEP_OFFSET: begin
          sel_dq      = 1'b0;
          sel_fix     = 1'b1;
          vfix_en     = 1'b1;
          pattern_req = 2'd1;
        end
        STEP_VREF: begin
          sel_dq      = 1'b0;
          sel_avg     = 1'b1;
          avg_en      = 1'b1;
          pattern_req = 2'd1;
        end
        STEP_STROBE, STEP_DESKEW, STEP_CENTRE, STEP_RECENTRE: begin
          pattern_req = 2'd1;
        end
        STEP_ALIGN: begin
          gate_hold   = 1'b0;
          pattern_req = 2'd2;
        end
        default: ;
      endcase
    end
  end

endmodule
