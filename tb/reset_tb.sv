`timescale 1ps / 1ps

module reset_tb;

  localparam int BITS = 8;
  localparam int RESET_CYCLES = 4;
  localparam int RUN_CYCLES = 16;

  logic                clk = 1'b0;
  logic                rst_n;
  logic [BITS-1:0]     ck1;
  logic [BITS*8-1:0]   dq_word;
  logic                rx_mon;
  logic                ring_div;
  logic                rd_open;
  logic [2:0]          rd_bursts;
  logic [7:0]          reg_addr;
  logic [15:0]         reg_wdata;
  logic                reg_we;
  logic                reg_re;

  logic [BITS*8-1:0]   code_r;
  logic [BITS*8-1:0]   code_f;
  logic [BITS*6-1:0]   deskew;
  logic                sel_dq, sel_fix, sel_avg, vfix_en, avg_en;
  logic [7:0]          sdl_code;
  logic [5:0]          dqs_trim;
  logic                dqs_cal;
  logic                ring_en;
  logic                gate, gate_hold;
  logic [1:0]          pattern_req;
  logic                train_read;
  logic [BITS*16-1:0]  rd_data;
  logic                rd_valid;
  logic [15:0]         reg_rdata;
  logic                reg_rvalid;
  logic                train_busy, train_done, train_failed;

  bogrel_rx_ctrl #(.BITS(BITS)) dut (.*);

  always #1000 clk = ~clk;

  logic [BITS*8*2 + BITS*6 + 5 + 8 + 6 + 1 + 1 + 2 + 2 + 1 + BITS*16 + 1 + 16 + 1 + 3 - 1:0] outputs;
  assign outputs = {code_r, code_f, deskew, sel_dq, sel_fix, sel_avg, vfix_en, avg_en, sdl_code,
                    dqs_trim, dqs_cal, ring_en, gate, gate_hold, pattern_req, train_read, rd_data,
                    rd_valid, reg_rdata, reg_rvalid, train_busy, train_done, train_failed};

  function automatic int unknown_bits();
    int count = 0;
    for (int k = 0; k < $bits(outputs); k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) count++;
    return count;
  endfunction

  int in_reset;
  int after_release;

  // every input unknown while reset is asserted, idle inputs after its release
  initial begin
    rst_n     = 1'b0;
    ck1       = 'x;
    dq_word   = 'x;
    rx_mon    = 1'bx;
    ring_div  = 1'bx;
    rd_open   = 1'bx;
    rd_bursts = 'x;
    reg_addr  = 'x;
    reg_wdata = 'x;
    reg_we    = 1'bx;
    reg_re    = 1'bx;
    repeat (RESET_CYCLES) @(negedge clk);
    in_reset = unknown_bits();

    ck1       = '0;
    rd_open   = 1'b0;
    rd_bursts = '0;
    reg_we    = 1'b0;
    reg_re    = 1'b0;
    rx_mon    = 1'b0;
    ring_div  = 1'b0;
    rst_n     = 1'b1;
    repeat (RUN_CYCLES) @(negedge clk);
    after_release = unknown_bits();

    $display("reset_output_bits = %0d", $bits(outputs));
    $display("reset_unknown_in_reset = %0d", in_reset);
    $display("reset_unknown_after_release = %0d", after_release);
    $display("reset_unknown_outputs = %0d", in_reset + after_release);
    $finish;
  end

endmodule
