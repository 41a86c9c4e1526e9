module rx_fifo_wr #(parameter int DEPTH = 16) (
  input  logic                   ck1,
  input  logic                   rst_n,
  input  logic [7:0]             word,
  input  logic                   burst_tag,
  output logic [$clog2(DEPTH):0] wptr_gray,
  output logic [DEPTH-1:0][8:0]  entries
);

  localparam int ADDR = $clog2(DEPTH);

  logic            rst_ck1_n;
  logic [ADDR:0]   wptr;
  logic [ADDR:0]   wptr_next;
  logic            tag_last;
  logic            first;

  // ck1 is usually stopped when reset is released, so this synchroniser lets
  // go on the second ck1 edge and the first two words after reset are not stored
  reset_sync reset_ck1 (
    .clk        (ck1),
    .rst_n      (rst_n),
    .rst_sync_n (rst_ck1_n)
  );

  // burst_tag is sampled without a synchroniser because it only changes while
  // the gate is shut, and div4 holds ck1 stopped for that whole time
  assign first     = burst_tag != tag_last;
  assign wptr_next = wptr + 1'b1;

  always_ff @(posedge ck1 or negedge rst_ck1_n) begin
    if (!rst_ck1_n) begin
      wptr      <= '0;
      wptr_gray <= '0;
      tag_last  <= 1'b0;
    end else begin
      wptr      <= wptr_next;
      wptr_gray <= wptr_next ^ (wptr_next >> 1);
      tag_last  <= burst_tag;
    end
  end

  // entry storage
  always_ff @(posedge ck1 or negedge rst_ck1_n) begin
    if (!rst_ck1_n) begin
      entries <= '0;
    end else begin
      entries[wptr[ADDR-1:0]] <= {first, word};
    end
  end

endmodule
