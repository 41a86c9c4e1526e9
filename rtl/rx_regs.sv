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
  output logic                 bl32,
  output logic                 prbs_enable,
  output logic                 prbs_clear,
  output logic [1:0]           prbs_pattern,
  output logic [3:0]           wait_refdac,
  output logic [3:0]           wait_trim,
  output logic [3:0]           wait_sdl,
  output logic [3:0]           wait_deskew,
  output logic [4:0]           read_latency,
  output logic [12:0]          ui_units,
  output logic [15:0]          watchdog_cycles,
  output logic [15:0]          step_timeout,
  output logic [15:0]          align_pattern,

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
  input  logic [2:0]           step,
  input  logic [8:0]           step_flags,
  input  logic [2*BITS-1:0]    bit_flags,
  input  logic                 overflow,
  input  logic                 late,
  input  logic [7:0]           e1_code,
  input  logic [7:0]           e2_code,
  input  logic                 e1_rising,
  input  logic                 e2_rising,
  input  logic                 e2_found,
  input  logic [15:0]          cycles,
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
  localparam logic [7:0] CTRL          = 8'h00;
  localparam logic [7:0] STATUS        = 8'h01;
  localparam logic [7:0] STEP_FLAGS    = 8'h02;
  localparam logic [7:0] BIT_FLAGS     = 8'h03;
  localparam logic [7:0] WAIT_WORDS    = 8'h04;
  localparam logic [7:0] READ_LATENCY  = 8'h05;
  localparam logic [7:0] UI_UNITS      = 8'h06;
  localparam logic [7:0] WATCHDOG      = 8'h07;
  localparam logic [7:0] STEP_TIMEOUT  = 8'h08;
  localparam logic [7:0] ALIGN_PATTERN = 8'h09;
  localparam logic [7:0] TRAIN_CYCLES  = 8'h0a;
  localparam logic [7:0] EDGE_CODES    = 8'h0b;
  localparam logic [7:0] EDGE_KINDS    = 8'h0c;
  localparam logic [7:0] FIFO_FLAGS    = 8'h0d;
  localparam logic [7:0] CODE_R        = 8'h10;
  localparam logic [7:0] CODE_F        = 8'h18;
  localparam logic [7:0] DESKEW        = 8'h20;
  localparam logic [7:0] SLIP          = 8'h28;
  localparam logic [7:0] SDL           = 8'h30;
  localparam logic [7:0] TRIM          = 8'h31;
  localparam logic [7:0] PRBS_ERRORS   = 8'h40;
  localparam logic [7:0] PRBS_BITS_LOW = 8'h48;
  localparam logic [7:0] PRBS_BITS_HIGH = 8'h49;
  localparam logic [7:0] PRBS_LOCKED   = 8'h4a;

  logic overflow_seen;
  logic late_seen;
  logic [2:0] bit_index;

  assign bit_index  = reg_addr[2:0];
  assign load_value = reg_wdata[7:0];

  // write strobes, a cycle long; code overrides only while training is not running
  logic code_we;

  assign code_we     = reg_we && !busy;
  assign train_start = reg_we && reg_addr == CTRL && reg_wdata[0];
  assign prbs_clear  = reg_we && reg_addr == CTRL && reg_wdata[3];
  assign load_sdl    = code_we && reg_addr == SDL;
  assign load_trim   = code_we && reg_addr == TRIM;

  always_comb begin
    for (int i = 0; i < BITS; i++) begin
      load_code_r[i] = code_we && reg_addr == CODE_R + 8'(i);
      load_code_f[i] = code_we && reg_addr == CODE_F + 8'(i);
      load_deskew[i] = code_we && reg_addr == DESKEW + 8'(i);
      load_slip[i]   = code_we && reg_addr == SLIP + 8'(i);
    end
  end

  // settings, reset to the values that training needs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bl32            <= 1'b0;
      prbs_enable     <= 1'b0;
      prbs_pattern    <= 2'd0;
      wait_refdac     <= 4'd5;
      wait_trim       <= 4'd10;
      wait_sdl        <= 4'd11;
      wait_deskew     <= 4'd3;
      read_latency    <= 5'd14;
      ui_units        <= 13'd1741;
      watchdog_cycles <= 16'd64;
      step_timeout    <= 16'd8191;
      align_pattern   <= 16'h344f;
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
          READ_LATENCY:  read_latency    <= reg_wdata[4:0];
          UI_UNITS:      ui_units        <= reg_wdata[12:0];
          WATCHDOG:      watchdog_cycles <= reg_wdata;
          STEP_TIMEOUT:  step_timeout    <= reg_wdata;
          ALIGN_PATTERN: align_pattern   <= reg_wdata;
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

  // read data a cycle after the request
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata  <= '0;
      reg_rvalid <= 1'b0;
    end else begin
      reg_rvalid <= reg_re;
      if (reg_re) begin
        reg_rdata <= '0;
        casez (reg_addr)
          CTRL:           reg_rdata <= {10'd0, prbs_pattern, 1'b0, prbs_enable, bl32, 1'b0};
          STATUS:         reg_rdata <= {9'd0, step, 1'b0, failed, done, busy};
          STEP_FLAGS:     reg_rdata <= {7'd0, step_flags};
          BIT_FLAGS:      reg_rdata <= 16'(bit_flags);
          WAIT_WORDS:     reg_rdata <= {wait_deskew, wait_sdl, wait_trim, wait_refdac};
          READ_LATENCY:   reg_rdata <= {11'd0, read_latency};
          UI_UNITS:       reg_rdata <= {3'd0, ui_units};
          WATCHDOG:       reg_rdata <= watchdog_cycles;
          STEP_TIMEOUT:   reg_rdata <= step_timeout;
          ALIGN_PATTERN:  reg_rdata <= align_pattern;
          TRAIN_CYCLES:   reg_rdata <= cycles;
          EDGE_CODES:     reg_rdata <= {e2_code, e1_code};
          EDGE_KINDS:     reg_rdata <= {13'd0, e2_found, e2_rising, e1_rising};
          FIFO_FLAGS:     reg_rdata <= {14'd0, late_seen, overflow_seen};
          8'b0001_0???:   reg_rdata <= {8'd0, code_r[8*bit_index +: 8]};
          8'b0001_1???:   reg_rdata <= {8'd0, code_f[8*bit_index +: 8]};
          8'b0010_0???:   reg_rdata <= {10'd0, deskew[6*bit_index +: 6]};
          8'b0010_1???:   reg_rdata <= {12'd0, slip[4*bit_index +: 4]};
          SDL:            reg_rdata <= {8'd0, sdl_code};
          TRIM:           reg_rdata <= {10'd0, trim};
          8'b0100_0???:   reg_rdata <= prbs_errors[16*bit_index +: 16];
          PRBS_BITS_LOW:  reg_rdata <= prbs_bits[15:0];
          PRBS_BITS_HIGH: reg_rdata <= prbs_bits[31:16];
          PRBS_LOCKED:    reg_rdata <= 16'(prbs_locked);
          default:        reg_rdata <= '0;
        endcase
      end
    end
  end

endmodule
