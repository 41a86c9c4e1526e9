module rx_fifo_wr #(parameter int DEPTH = 8) (
  input  logic                   ck1,
  input  logic                   rst_n,
  input  logic [7:0]             word,
  input  logic [2:0]             opening,
  output logic [$clog2(DEPTH):0] wptr_gray,
  output logic [DEPTH-1:0][19:0] pairs
);

  localparam int ADDR = $clog2(DEPTH);

  logic [ADDR:0] wptr;
  logic [ADDR:0] wptr_next;
  logic [2:0]    opening_last;
  logic          first;
  logic          half_full;
  logic          half_first;
  logic [7:0]    half;
  logic          write;

  // opening crosses without a synchroniser: it changes on the clk edge that opens
  // the gate, while div4 still holds ck1 stopped, and stays put while ck1 runs
  assign first     = opening != opening_last;
  assign write     = half_full && !first;
  assign wptr_next = wptr + 1'b1;

  // two words make a pair, and an opening's first word always starts one, so the
  // odd last word of an opening is left behind
  always_ff @(posedge ck1 or negedge rst_n) begin
    if (!rst_n) begin
      wptr         <= '0;
      wptr_gray    <= '0;
      opening_last <= '0;
      half_full    <= 1'b0;
      half_first   <= 1'b0;
      half         <= '0;
    end else begin
      opening_last <= opening;
      if (write) begin
        half_full <= 1'b0;
        wptr      <= wptr_next;
        wptr_gray <= wptr_next ^ (wptr_next >> 1);
      end else begin
        half_full  <= 1'b1;
        half_first <= first;
        half       <= word;
      end
    end
  end

  // pair storage: first mark, opening number, samples in time order
  always_ff @(posedge ck1 or negedge rst_n) begin
    if (!rst_n)
      pairs <= '0;
    else if (write)
      pairs[wptr[ADDR-1:0]] <= {half_first, opening, word, half};
  end

endmodule
