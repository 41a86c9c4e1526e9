module bogrel_rx_ctrl #(
  parameter int BITS = 8
) (
  input  logic                clk,
  input  logic                rst_n,

  input  logic [BITS-1:0]     ck1,
  input  logic [BITS*8-1:0]   dq_word,
  output logic [BITS*8-1:0]   code_r,
  output logic [BITS*8-1:0]   code_f,
  output logic [BITS*6-1:0]   deskew,
  output logic                sel_dq,
  output logic                sel_fix,
  output logic                sel_avg,
  output logic                vfix_en,
  output logic                avg_en,

  output logic [7:0]          sdl_code,
  output logic [5:0]          dqs_trim,
  output logic                dqs_cal,
  input  logic                rx_mon,
  output logic                ring_en,
  input  logic                ring_div,

  input  logic                rd_open,
  input  logic [2:0]          rd_bursts,
  output logic                gate,
  output logic                gate_hold,
  output logic [1:0]          pattern_req,
  output logic                train_read,
  output logic [BITS*16-1:0]  rd_data,
  output logic                rd_valid,

  input  logic [7:0]          reg_addr,
  input  logic [15:0]         reg_wdata,
  input  logic                reg_we,
  input  logic                reg_re,
  output logic [15:0]         reg_rdata,
  output logic                reg_rvalid,
  output logic                train_busy,
  output logic                train_done,
  output logic                train_failed
);

  localparam int LOOPS = BITS / 2;
  localparam logic [7:0] REFDAC_START = 8'd64;
  localparam logic [5:0] MID_CODE     = 6'd32;

  logic rst_sync_n;

  logic train_start, recentre_start, bl32, prbs_enable, prbs_clear;
  logic [1:0] prbs_pattern;
  logic [3:0] wait_refdac, wait_trim, wait_sdl, wait_deskew;
  logic [3:0] read_latency;
  logic [15:0] watchdog_cycles, train_timeout, align_pattern;
  logic [7:0] recentre_drift;
  logic [7:0] load_value;
  logic [BITS-1:0] load_code_r, load_code_f, load_deskew, load_slip;
  logic load_sdl, load_trim;

  logic gate_want, rebase, gate_request;
  logic [3:0] words;
  logic [BITS-1:0] moved;
  logic overflow, late;
  logic [BITS*4-1:0] slip;
  logic ring_sync;

  logic loop_start, loop_upper, loop_resume, loop_stop, deskew_reset, deskew_sign;
  logic [1:0] loop_kind;
  logic [LOOPS-1:0] loop_busy, loop_done, loop_timed_out;
  logic [LOOPS*6-1:0] loop_trim;

  logic [3:0] step;
  logic [12:0] step_flags;
  logic [2*BITS-1:0] bit_flags;
  logic [15:0] ui_units;
  logic [7:0] e1_code, e2_code;
  logic e1_rising, e2_rising, e2_found, lone_below;
  logic [15:0] cycles, recentre_cycles;
  logic [11:0] ring_count_0, ring_count_255;

  logic [BITS*16-1:0] prbs_errors;
  logic [31:0] prbs_bits;
  logic [BITS*32-1:0] prbs_bits_each;
  logic [BITS-1:0] prbs_locked;

  reset_sync u_reset_sync (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  // training owns the gate while it holds it; the controller's read timing otherwise
  assign gate_request = gate_hold ? gate_want : rd_open;
  assign words        = bl32 ? {rd_bursts, 1'b0} : {1'b0, rd_bursts};

  rx_fifo #(.BITS(BITS)) u_rx_fifo (
    .clk          (clk),
    .rst_n        (rst_sync_n),
    .rebase       (rebase),
    .ck1          (ck1),
    .word         (dq_word),
    .gate_request (gate_request),
    .continuous   (gate_hold),
    .words        (words),
    .read_latency (read_latency),
    .slip         (slip),
    .gate         (gate),
    .data         (rd_data),
    .valid        (rd_valid),
    .moved        (moved),
    .overflow     (overflow),
    .late         (late)
  );

  // dqs_rx trim on its monitor output, one synchronised sample a cycle
  logic rx_mon_sync;
  logic [7:0] rx_mon_samples;

  sync_2ff u_rx_mon_sync (
    .clk   (clk),
    .rst_n (rst_sync_n),
    .d     (rx_mon),
    .q     (rx_mon_sync)
  );

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) rx_mon_samples <= '0;
    else             rx_mon_samples <= {rx_mon_samples[6:0], rx_mon_sync};
  end

  // each loop serves two bits, i and i + LOOPS, and works on one of their slice-R, slice-F and
  // deskew codes at a time, loop 0 on the dqs_rx trim first; the loops of a step start together
  // and vote on the same words, so they share one timer
  logic loop_vote, loop_moved, loop_step_cap, loop_word_cap, trimming;
  logic [3:0] loop_wait;

  assign trimming  = loop_kind == 2'd3;
  assign loop_wait = trimming ? wait_trim : loop_kind == 2'd2 ? wait_deskew : wait_refdac;

  loop_timer #(.WIDTH(8), .NARROW_WIDTH(6)) u_loop_timer (
    .clk        (clk),
    .rst_n      (rst_sync_n),
    .start      (loop_start),
    .narrow     (loop_kind[1]),
    .wait_words (loop_wait),
    .word_valid (rd_valid || trimming),
    .active     (|loop_busy),
    .vote       (loop_vote),
    .moved      (loop_moved),
    .step_cap   (loop_step_cap),
    .word_cap   (loop_word_cap)
  );

  // slice R on the even samples and slice F on the odd ones at slip 0
  for (genvar i = 0; i < LOOPS; i++) begin : g_loop
    localparam bit FIRST = i == 0;
    localparam int UPPER = i + LOOPS;

    logic [7:0] samples;
    logic [7:0] samples_lower, samples_upper;
    logic       sign;

    for (genvar k = 0; k < 8; k++) begin : g_sample
      assign samples_lower[k] = loop_kind[0] ? rd_data[16*i + 2*k + 1] : rd_data[16*i + 2*k];
      assign samples_upper[k] = loop_kind[0] ? rd_data[16*UPPER + 2*k + 1] : rd_data[16*UPPER + 2*k];
    end

    // a high monitor output means a trim code above the receiver's trip, and a rising data edge
    // at the parked strobe steps the deskew down on a vote of 1
    assign samples = (FIRST && trimming) ? rx_mon_samples : loop_upper ? samples_upper : samples_lower;
    assign sign    = trimming || (loop_kind == 2'd2 && deskew_sign);

    dac_loop #(.WIDTH(8), .NARROW_WIDTH(6), .TRIM(FIRST)) u_loop (
      .clk               (clk),
      .rst_n             (rst_sync_n),
      .start             (loop_start && (FIRST || !trimming)),
      .kind              (loop_kind),
      .upper             (loop_upper),
      .resume            (loop_resume),
      .start_code        (REFDAC_START),
      .narrow_start_code (MID_CODE),
      .stop              (loop_stop),
      .deskew_reset      (deskew_reset),
      .load              ({1'b0, load_deskew[UPPER], load_code_f[UPPER], load_code_r[UPPER],
                           load_trim && FIRST, load_deskew[i], load_code_f[i], load_code_r[i]}),
      .load_code         (load_value),
      .sign              (sign),
      .vote              (loop_vote),
      .moved             (loop_moved),
      .step_cap          (loop_step_cap),
      .word_cap          (loop_word_cap),
      .samples           (samples),
      .code_r            ({code_r[8*UPPER +: 8], code_r[8*i +: 8]}),
      .code_f            ({code_f[8*UPPER +: 8], code_f[8*i +: 8]}),
      .deskew            ({deskew[6*UPPER +: 6], deskew[6*i +: 6]}),
      .trim              (loop_trim[6*i +: 6]),
      .busy              (loop_busy[i]),
      .done              (loop_done[i]),
      .timed_out         (loop_timed_out[i])
    );
  end

  for (genvar i = 0; i < BITS; i++) begin : g_bit
    localparam bit FIRST = i == 0;

    // only bit 0's checker counts bits, which is what the registers read
    prbs_check #(.COUNT_BITS(FIRST)) u_prbs_check (
      .clk     (clk),
      .rst_n   (rst_sync_n),
      .pattern (prbs_pattern),
      .clear   (prbs_clear),
      .valid   (rd_valid && prbs_enable),
      .data    (rd_data[16*i +: 16]),
      .locked  (prbs_locked[i]),
      .errors  (prbs_errors[16*i +: 16]),
      .bits    (prbs_bits_each[32*i +: 32])
    );
  end

  assign prbs_bits = prbs_bits_each[31:0];
  assign dqs_trim  = loop_trim[5:0];

  sync_2ff u_ring_sync (
    .clk   (clk),
    .rst_n (rst_sync_n),
    .d     (ring_div),
    .q     (ring_sync)
  );

  train_seq #(.BITS(BITS), .LOOPS(LOOPS)) u_train_seq (
    .clk              (clk),
    .rst_n            (rst_sync_n),
    .start            (train_start),
    .recentre_start   (recentre_start),
    .wait_sdl         (wait_sdl),
    .watchdog_cycles  (watchdog_cycles),
    .train_timeout    (train_timeout),
    .align_pattern    (align_pattern),
    .recentre_drift   (recentre_drift),
    .data             (rd_data),
    .valid            (rd_valid),
    .gate             (gate),
    .moved            (moved),
    .ring             (ring_sync),
    .loop_start       (loop_start),
    .loop_kind        (loop_kind),
    .loop_upper       (loop_upper),
    .loop_resume      (loop_resume),
    .loop_stop        (loop_stop),
    .deskew_reset     (deskew_reset),
    .deskew_sign      (deskew_sign),
    .loop_done        (loop_done),
    .loop_timed_out   (loop_timed_out),
    .sdl_load         (load_sdl),
    .slip_load        (load_slip),
    .load_value       (load_value),
    .sdl_code         (sdl_code),
    .slip             (slip),
    .sel_dq           (sel_dq),
    .sel_fix          (sel_fix),
    .sel_avg          (sel_avg),
    .vfix_en          (vfix_en),
    .avg_en           (avg_en),
    .dqs_cal          (dqs_cal),
    .gate_hold        (gate_hold),
    .gate_want        (gate_want),
    .rebase           (rebase),
    .ring_en          (ring_en),
    .pattern_req      (pattern_req),
    .train_read       (train_read),
    .busy             (train_busy),
    .done             (train_done),
    .failed           (train_failed),
    .step             (step),
    .step_flags       (step_flags),
    .bit_flags        (bit_flags),
    .ui_units         (ui_units),
    .e1_code          (e1_code),
    .e2_code          (e2_code),
    .e1_rising        (e1_rising),
    .e2_rising        (e2_rising),
    .e2_found         (e2_found),
    .lone_below       (lone_below),
    .cycles           (cycles),
    .ring_count_0     (ring_count_0),
    .ring_count_255   (ring_count_255),
    .recentre_cycles  (recentre_cycles)
  );

  rx_regs #(.BITS(BITS)) u_rx_regs (
    .clk             (clk),
    .rst_n           (rst_sync_n),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_we          (reg_we),
    .reg_re          (reg_re),
    .reg_rdata       (reg_rdata),
    .reg_rvalid      (reg_rvalid),
    .train_start     (train_start),
    .recentre_start  (recentre_start),
    .bl32            (bl32),
    .prbs_enable     (prbs_enable),
    .prbs_clear      (prbs_clear),
    .prbs_pattern    (prbs_pattern),
    .wait_refdac     (wait_refdac),
    .wait_trim       (wait_trim),
    .wait_sdl        (wait_sdl),
    .wait_deskew     (wait_deskew),
    .read_latency    (read_latency),
    .watchdog_cycles (watchdog_cycles),
    .train_timeout   (train_timeout),
    .align_pattern   (align_pattern),
    .recentre_drift  (recentre_drift),
    .load_value      (load_value),
    .load_code_r     (load_code_r),
    .load_code_f     (load_code_f),
    .load_deskew     (load_deskew),
    .load_slip       (load_slip),
    .load_sdl        (load_sdl),
    .load_trim       (load_trim),
    .busy            (train_busy),
    .done            (train_done),
    .failed          (train_failed),
    .step            (step),
    .step_flags      (step_flags),
    .bit_flags       (bit_flags),
    .overflow        (overflow),
    .late            (late),
    .ui_units        (ui_units),
    .e1_code         (e1_code),
    .e2_code         (e2_code),
    .e1_rising       (e1_rising),
    .e2_rising       (e2_rising),
    .e2_found        (e2_found),
    .lone_below      (lone_below),
    .cycles          (cycles),
    .ring_count_0    (ring_count_0),
    .ring_count_255  (ring_count_255),
    .recentre_cycles (recentre_cycles),
    .code_r          (code_r),
    .code_f          (code_f),
    .deskew          (deskew),
    .slip            (slip),
    .sdl_code        (sdl_code),
    .trim            (dqs_trim),
    .prbs_errors     (prbs_errors),
    .prbs_bits       (prbs_bits),
    .prbs_locked     (prbs_locked)
  );

endmodule
