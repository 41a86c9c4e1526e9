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

  input  logic                gate,
  output logic                gate_hold,
  output logic                gate_open,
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

  localparam logic [7:0] REFDAC_START = 8'd64;
  localparam logic [5:0] MID_CODE     = 6'd32;

  logic rst_sync_n;

  logic train_start, bl32, prbs_enable, prbs_clear;
  logic [1:0] prbs_pattern;
  logic [3:0] wait_refdac, wait_trim, wait_sdl, wait_deskew;
  logic [4:0] read_latency;
  logic [12:0] ui_units;
  logic [15:0] watchdog_cycles, step_timeout, align_pattern;
  logic [7:0] load_value;
  logic [BITS-1:0] load_code_r, load_code_f, load_deskew, load_slip;
  logic load_sdl, load_trim;

  logic written, overflow, late;
  logic [BITS*4-1:0] slip;

  logic trim_start, trim_done, trim_timed_out;
  logic refdac_start, refdac_from_current;
  logic [2*BITS-1:0] refdac_done, refdac_timed_out;
  logic deskew_reset, deskew_start, deskew_sign;
  logic [BITS-1:0] deskew_done, deskew_timed_out;

  logic [2:0] step;
  logic [8:0] step_flags;
  logic [2*BITS-1:0] bit_flags;
  logic [7:0] e1_code, e2_code;
  logic e1_rising, e2_rising, e2_found;
  logic [15:0] cycles;

  logic [BITS*16-1:0] prbs_errors;
  logic [BITS*32-1:0] prbs_bits;
  logic [BITS-1:0] prbs_locked;

  reset_sync u_reset_sync (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  // the sequencer holds the gate open for the continuous training steps
  rx_fifo #(.BITS(BITS)) u_rx_fifo (
    .clk          (clk),
    .rst_n        (rst_sync_n),
    .rst_pin_n    (rst_n),
    .ck1          (ck1),
    .word         (dq_word),
    .gate         (gate),
    .continuous   (gate_hold),
    .bl32         (bl32),
    .read_latency (read_latency),
    .slip         (slip),
    .data         (rd_data),
    .valid        (rd_valid),
    .written      (written),
    .overflow     (overflow),
    .late         (late)
  );

  // reference dac loops, slice R even samples and slice F odd ones at slip 0
  for (genvar i = 0; i < BITS; i++) begin : g_bit
    logic [7:0] samples_r, samples_f;
    for (genvar k = 0; k < 8; k++) begin : g_sample
      assign samples_r[k] = rd_data[16*i + 2*k];
      assign samples_f[k] = rd_data[16*i + 2*k + 1];
    end

    dac_loop #(.WIDTH(8)) u_loop_r (
      .clk        (clk),
      .rst_n      (rst_sync_n),
      .start      (refdac_start),
      .start_code (refdac_from_current ? code_r[8*i +: 8] : REFDAC_START),
      .load       (load_code_r[i]),
      .load_code  (load_value),
      .sign       (1'b0),
      .wait_words (wait_refdac),
      .word_valid (rd_valid),
      .samples    (samples_r),
      .code       (code_r[8*i +: 8]),
      .busy       (),
      .done       (refdac_done[i]),
      .timed_out  (refdac_timed_out[i])
    );

    dac_loop #(.WIDTH(8)) u_loop_f (
      .clk        (clk),
      .rst_n      (rst_sync_n),
      .start      (refdac_start),
      .start_code (refdac_from_current ? code_f[8*i +: 8] : REFDAC_START),
      .load       (load_code_f[i]),
      .load_code  (load_value),
      .sign       (1'b0),
      .wait_words (wait_refdac),
      .word_valid (rd_valid),
      .samples    (samples_f),
      .code       (code_f[8*i +: 8]),
      .busy       (),
      .done       (refdac_done[BITS + i]),
      .timed_out  (refdac_timed_out[BITS + i])
    );

    // each deskew on its own bit's rising slice, reset to mid-range before every training
    dac_loop #(.WIDTH(6)) u_loop_deskew (
      .clk        (clk),
      .rst_n      (rst_sync_n),
      .start      (deskew_start),
      .start_code (MID_CODE),
      .load       (deskew_reset || load_deskew[i]),
      .load_code  (deskew_reset ? MID_CODE : load_value[5:0]),
      .sign       (deskew_sign),
      .wait_words (wait_deskew),
      .word_valid (rd_valid),
      .samples    (samples_r),
      .code       (deskew[6*i +: 6]),
      .busy       (),
      .done       (deskew_done[i]),
      .timed_out  (deskew_timed_out[i])
    );

    prbs_check u_prbs_check (
      .clk     (clk),
      .rst_n   (rst_sync_n),
      .pattern (prbs_pattern),
      .clear   (prbs_clear),
      .valid   (rd_valid && prbs_enable),
      .data    (rd_data[16*i +: 16]),
      .locked  (prbs_locked[i]),
      .errors  (prbs_errors[16*i +: 16]),
      .bits    (prbs_bits[32*i +: 32])
    );
  end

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

  // a high monitor output means a trim code above the receiver's trip
  dac_loop #(.WIDTH(6)) u_loop_trim (
    .clk        (clk),
    .rst_n      (rst_sync_n),
    .start      (trim_start),
    .start_code (MID_CODE),
    .load       (load_trim),
    .load_code  (load_value[5:0]),
    .sign       (1'b1),
    .wait_words (wait_trim),
    .word_valid (1'b1),
    .samples    (rx_mon_samples),
    .code       (dqs_trim),
    .busy       (),
    .done       (trim_done),
    .timed_out  (trim_timed_out)
  );

  train_seq #(.BITS(BITS)) u_train_seq (
    .clk                 (clk),
    .rst_n               (rst_sync_n),
    .start               (train_start),
    .wait_sdl            (wait_sdl),
    .ui_units            (ui_units),
    .watchdog_cycles     (watchdog_cycles),
    .step_timeout        (step_timeout),
    .align_pattern       (align_pattern),
    .data                (rd_data),
    .valid               (rd_valid),
    .written             (written),
    .trim_start          (trim_start),
    .trim_done           (trim_done),
    .trim_timed_out      (trim_timed_out),
    .refdac_start        (refdac_start),
    .refdac_from_current (refdac_from_current),
    .refdac_done         (refdac_done),
    .refdac_timed_out    (refdac_timed_out),
    .deskew_reset        (deskew_reset),
    .deskew_start        (deskew_start),
    .deskew_sign         (deskew_sign),
    .deskew_done         (deskew_done),
    .deskew_timed_out    (deskew_timed_out),
    .sdl_load            (load_sdl),
    .slip_load           (load_slip),
    .load_value          (load_value),
    .sdl_code            (sdl_code),
    .slip                (slip),
    .sel_dq              (sel_dq),
    .sel_fix             (sel_fix),
    .sel_avg             (sel_avg),
    .vfix_en             (vfix_en),
    .avg_en              (avg_en),
    .dqs_cal             (dqs_cal),
    .gate_hold           (gate_hold),
    .gate_open           (gate_open),
    .pattern_req         (pattern_req),
    .train_read          (train_read),
    .busy                (train_busy),
    .done                (train_done),
    .failed              (train_failed),
    .step                (step),
    .step_flags          (step_flags),
    .bit_flags           (bit_flags),
    .e1_code             (e1_code),
    .e2_code             (e2_code),
    .e1_rising           (e1_rising),
    .e2_rising           (e2_rising),
    .e2_found            (e2_found),
    .cycles              (cycles)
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
    .bl32            (bl32),
    .prbs_enable     (prbs_enable),
    .prbs_clear      (prbs_clear),
    .prbs_pattern    (prbs_pattern),
    .wait_refdac     (wait_refdac),
    .wait_trim       (wait_trim),
    .wait_sdl        (wait_sdl),
    .wait_deskew     (wait_deskew),
    .read_latency    (read_latency),
    .ui_units        (ui_units),
    .watchdog_cycles (watchdog_cycles),
    .step_timeout    (step_timeout),
    .align_pattern   (align_pattern),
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
    .e1_code         (e1_code),
    .e2_code         (e2_code),
    .e1_rising       (e1_rising),
    .e2_rising       (e2_rising),
    .e2_found        (e2_found),
    .cycles          (cycles),
    .code_r          (code_r),
    .code_f          (code_f),
    .deskew          (deskew),
    .slip            (slip),
    .sdl_code        (sdl_code),
    .trim            (dqs_trim),
    .prbs_errors     (prbs_errors),
    .prbs_bits       (prbs_bits[31:0]),
    .prbs_locked     (prbs_locked)
  );

endmodule
