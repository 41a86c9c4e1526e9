module rx_regs #(
  parameter int BITS = 8
) (
  input  logic                 clk,
  input  logic                 rst_n,

  input  logic [7:0]           reg_addr,
  input  logic [15:0]          reg_wdata,
  input  logic                 reg_we,
  input  logic                 reg_re,
  output logic [15:0]          reg_rdata,
  output logic                 reg_rvalid,

  output logic                 train_start,
  output logic                 recentre_start,
  output logic                 bl32,
  output logic                 prbs_enable,
  output logic                 prbs_clear,
  output logic [1:0]           prbs_pattern,
  output logic [3:0]           wait_refdac,
  output logic [3:0]           wait_trim,
  output logic [3:0]           wait_sdl,
  output logic [3:0]           wait_deskew,
  output logic [3:0]           read_latency,
  output logic [15:0]          watchdog_cycles,
  output logic [15:0]          train_timeout,
  output logic [15:0]          align_pattern,
  output logic [7:0]           recentre_drift,

  output logic [7:0]           load_value,
  output logic [BITS-1:0]      load_code_r,
  output logic [BITS-1:0]      load_code_f,
  output logic [BITS-1:0]      load_deskew,
  output logic [BITS-1:0]      load_slip,
  output logic                 load_sdl,
  output logic                 load_trim,

  input  logic                 busy,
  input  logic                 done,
  input  logic                 failed,
  input  logic [3:0]           step,
  input  logic [12:0]          step_flags,
  input  logic [2*BITS-1:0]    bit_flags,
  input  logic                 overflow,
  input  logic                 late,
  input  logic [15:0]          ui_units,
  input  logic [7:0]           e1_code,
  input  logic [7:0]           e2_code,
  input  logic                 e1_rising,
  input  logic                 e2_rising,
  input  logic                 e2_found,
  input  logic                 lone_below,
  input  logic [15:0]          cycles,
  input  logic [11:0]          ring_count_0,
  input  logic [11:0]          ring_count_255,
  input  logic [15:0]          recentre_cycles,
  input  logic [BITS*8-1:0]    code_r,
  input  logic [BITS*8-1:0]    code_f,
  input  logic [BITS*6-1:0]    deskew,
  input  logic [BITS*4-1:0]    slip,
  input  logic [7:0]           sdl_code,
  input  logic [5:0]           trim,
  input  logic [BITS*16-1:0]   prbs_errors,
  input  logic [31:0]          prbs_bits,
  input  logic [BITS-1:0]      prbs_locked
);

  // register map
  localparam logic [7:0] CTRL            = 8'h00;
  localparam logic [7:0] STATUS          = 8'h01;
  localparam logic [7:0] STEP_FLAGS      = 8'h02;
  localparam logic [7:0] BIT_FLAGS       = 8'h03;
  localparam logic [7:0] WAIT_WORDS      = 8'h04;
  localparam logic [7:0] READ_LATENCY    = 8'h05;
  localparam logic [7:0] UI_UNITS        = 8'h06;
  localparam logic [7:0] WATCHDOG        = 8'h07;
  localparam logic [7:0] TRAIN_TIMEOUT   = 8'h08;
  localparam logic [7:0] ALIGN_PATTERN   = 8'h09;
  localparam logic [7:0] TRAIN_CYCLES    = 8'h0a;
  localparam logic [7:0] EDGE_CODES      = 8'h0b;
  localparam logic [7:0] EDGE_KINDS      = 8'h0c;
  localparam logic [7:0] FIFO_FLAGS      = 8'h0d;
  localparam logic [7:0] RING_COUNT_0    = 8'h0e;
  localparam logic [7:0] RING_COUNT_255  = 8'h0f;
  localparam logic [7:0] CODE_R          = 8'h10;
  localparam logic [7:0] CODE_F          = 8'h18;
  localparam logic [7:0] DESKEW          = 8'h20;
  localparam logic [7:0] SLIP            = 8'h28;
  localparam logic [7:0] SDL             = 8'h30;
  localparam logic [7:0] TRIM            = 8'h31;
  localparam logic [7:0] RECENTRE_DRIFT  = 8'h32;
  localparam logic [7:0] RECENTRE_CYCLES = 8'h33;
  localparam logic [7:0] PRBS_ERRORS     = 8'h40;
  localparam logic [7:0] PRBS_BITS_LOW   = 8'h48;
  localparam logic [7:0] PRBS_BITS_HIGH  = 8'h49;
  localparam logic [7:0] PRBS_LOCKED     = 8'h4a;

  logic overflow_seen;
  logic late_seen;
  logic [2:0] bit_index;

  assign bit_index  = reg_addr[2:0];
  assign load_value = reg_wdata[7:0];

  // write strobes, a cycle long; code overrides only while neither training nor a re-centre runs
  logic code_we;
  logic ctrl_we;

  assign code_we        = reg_we && !busy;
  assign ctrl_we        = reg_we && reg_addr == CTRL;
  assign train_start    = ctrl_we && reg_wdata[0];
  assign prbs_clear     = ctrl_we && reg_wdata[3];
  assign recentre_start = ctrl_we && reg_wdata[6];
  assign load_sdl       = code_we && reg_addr == SDL;
  assign load_trim      = code_we && reg_addr == TRIM;

  logic [4:0] group;

  assign group = reg_addr[7:3];

  for (genvar i = 0; i < BITS; i++) begin : g_load
    assign load_code_r[i] = code_we && group == CODE_R[7:3] && bit_index == 3'(i);
    assign load_code_f[i] = code_we && group == CODE_F[7:3] && bit_index == 3'(i);
    assign load_deskew[i] = code_we && group == DESKEW[7:3] && bit_index == 3'(i);
    assign load_slip[i]   = code_we && group == SLIP[7:3] && bit_index == 3'(i);
  end

  // settings, reset to the values that training needs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bl32            <= 1'b0;
      prbs_enable     <= 1'b0;
      prbs_pattern    <= 2'd0;
      wait_refdac     <= 4'd5;
      wait_trim       <= 4'd10;
      wait_sdl        <= 4'd13;
      wait_deskew     <= 4'd3;
      read_latency    <= 4'd7;
      watchdog_cycles <= 16'd64;
      train_timeout   <= 16'd7800;
      align_pattern   <= 16'h344f;
      recentre_drift  <= 8'd12;
      overflow_seen   <= 1'b0;
      late_seen       <= 1'b0;
    end else begin
      if (reg_we) begin
        case (reg_addr)
          CTRL: begin
            bl32         <= reg_wdata[1];
            prbs_enable  <= reg_wdata[2];
            prbs_pattern <= reg_wdata[5:4];
          end
          WAIT_WORDS: begin
            wait_refdac <= reg_wdata[3:0];
            wait_trim   <= reg_wdata[7:4];
            wait_sdl    <= reg_wdata[11:8];
            wait_deskew <= reg_wdata[15:12];
          end
          READ_LATENCY:   read_latency    <= reg_wdata[3:0];
          WATCHDOG:       watchdog_cycles <= reg_wdata;
          TRAIN_TIMEOUT:  train_timeout   <= reg_wdata;
          ALIGN_PATTERN:  align_pattern   <= reg_wdata;
          RECENTRE_DRIFT: recentre_drift  <= reg_wdata[7:0];
          default: ;
        endcase
      end

      // sticky fifo flags, cleared by writing ones
      if (overflow)
        overflow_seen <= 1'b1;
      else if (reg_we && reg_addr == FIFO_FLAGS && reg_wdata[0])
        overflow_seen <= 1'b0;
      if (late)
        late_seen <= 1'b1;
      else if (reg_we && reg_addr == FIFO_FLAGS && reg_wdata[1])
        late_seen <= 1'b0;
    end
  end

  // the read mux is a tree of 2:1 stages on the address bits; its stages are kept, because abc
  // otherwise decodes the address into an and-or that is about twice the size
  logic [15:0] entry [16][8];
  logic [15:0] bits_low;
  logic [15:0] bits_high;

  assign bits_low  = prbs_bits[15:0];
  assign bits_high = prbs_bits[31:16];

  always_comb begin
    for (int g = 0; g < 16; g++)
      for (int k = 0; k < 8; k++)
        entry[g][k] = '0;

    entry[CTRL[6:3]][CTRL[2:0]]                       = {10'd0, prbs_pattern, 1'b0, prbs_enable, bl32, 1'b0};
    entry[STATUS[6:3]][STATUS[2:0]]                   = {8'd0, step, 1'b0, failed, done, busy};
    entry[STEP_FLAGS[6:3]][STEP_FLAGS[2:0]]           = {3'd0, step_flags};
    entry[BIT_FLAGS[6:3]][BIT_FLAGS[2:0]]             = 16'(bit_flags);
    entry[WAIT_WORDS[6:3]][WAIT_WORDS[2:0]]           = {wait_deskew, wait_sdl, wait_trim, wait_refdac};
    entry[READ_LATENCY[6:3]][READ_LATENCY[2:0]]       = {12'd0, read_latency};
    entry[UI_UNITS[6:3]][UI_UNITS[2:0]]               = ui_units;
    entry[WATCHDOG[6:3]][WATCHDOG[2:0]]               = watchdog_cycles;
    entry[TRAIN_TIMEOUT[6:3]][TRAIN_TIMEOUT[2:0]]     = train_timeout;
    entry[ALIGN_PATTERN[6:3]][ALIGN_PATTERN[2:0]]     = align_pattern;
    entry[TRAIN_CYCLES[6:3]][TRAIN_CYCLES[2:0]]       = cycles;
    entry[EDGE_CODES[6:3]][EDGE_CODES[2:0]]           = {e2_code, e1_code};
    entry[EDGE_KINDS[6:3]][EDGE_KINDS[2:0]]           = {12'd0, lone_below, e2_found, e2_rising, e1_rising};
    entry[FIFO_FLAGS[6:3]][FIFO_FLAGS[2:0]]           = {14'd0, late_seen, overflow_seen};
    entry[RING_COUNT_0[6:3]][RING_COUNT_0[2:0]]       = {4'd0, ring_count_0};
    entry[RING_COUNT_255[6:3]][RING_COUNT_255[2:0]]   = {4'd0, ring_count_255};
    for (int i = 0; i < BITS; i++) begin
      entry[CODE_R[6:3]][i]      = {8'd0, code_r[8*i +: 8]};
      entry[CODE_F[6:3]][i]      = {8'd0, code_f[8*i +: 8]};
      entry[DESKEW[6:3]][i]      = {10'd0, deskew[6*i +: 6]};
      entry[SLIP[6:3]][i]        = {12'd0, slip[4*i +: 4]};
      entry[PRBS_ERRORS[6:3]][i] = prbs_errors[16*i +: 16];
    end
    entry[SDL[6:3]][SDL[2:0]]                         = {8'd0, sdl_code};
    entry[TRIM[6:3]][TRIM[2:0]]                       = {10'd0, trim};
    entry[RECENTRE_DRIFT[6:3]][RECENTRE_DRIFT[2:0]]   = {8'd0, recentre_drift};
    entry[RECENTRE_CYCLES[6:3]][RECENTRE_CYCLES[2:0]] = recentre_cycles;
    entry[PRBS_BITS_LOW[6:3]][PRBS_BITS_LOW[2:0]]     = bits_low;
    entry[PRBS_BITS_HIGH[6:3]][PRBS_BITS_HIGH[2:0]]   = bits_high;
    entry[PRBS_LOCKED[6:3]][PRBS_LOCKED[2:0]]         = 16'(prbs_locked);
  end

  (* keep *) logic [15:0] pick_1 [16][4];
  (* keep *) logic [15:0] pick_2 [16][2];
  (* keep *) logic [15:0] pick_3 [16];
  (* keep *) logic [15:0] pick_4 [8];
  (* keep *) logic [15:0] pick_5 [4];
  (* keep *) logic [15:0] pick_6 [2];
  logic [15:0] read_value;
  logic [7:0]  address;

  assign address = reg_addr;

  for (genvar g = 0; g < 16; g++) begin : g_group
    for (genvar k = 0; k < 4; k++) begin : g_1
      assign pick_1[g][k] = address[0] ? entry[g][2*k + 1] : entry[g][2*k];
    end
    for (genvar k = 0; k < 2; k++) begin : g_2
      assign pick_2[g][k] = address[1] ? pick_1[g][2*k + 1] : pick_1[g][2*k];
    end
    assign pick_3[g] = address[2] ? pick_2[g][1] : pick_2[g][0];
  end

  for (genvar k = 0; k < 8; k++) begin : g_4
    assign pick_4[k] = address[3] ? pick_3[2*k + 1] : pick_3[2*k];
  end
  for (genvar k = 0; k < 4; k++) begin : g_5
    assign pick_5[k] = address[4] ? pick_4[2*k + 1] : pick_4[2*k];
  end
  for (genvar k = 0; k < 2; k++) begin : g_6
    assign pick_6[k] = address[5] ? pick_5[2*k + 1] : pick_5[2*k];
  end

  assign read_value = address[7] ? 16'd0 : address[6] ? pick_6[1] : pick_6[0];

  // read data a cycle after the request
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata  <= '0;
      reg_rvalid <= 1'b0;
    end else begin
      reg_rvalid <= reg_re;
      if (reg_re) reg_rdata <= read_value;
    end
  end

endmodule
