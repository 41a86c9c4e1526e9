module rx_fifo #(parameter int BITS = 8, parameter int DEPTH = 8) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               rebase,
  input  logic [BITS-1:0]    ck1,
  input  logic [BITS*8-1:0]  word,
  input  logic               gate_request,
  input  logic               continuous,
  input  logic [3:0]         words,
  input  logic [3:0]         read_latency,
  input  logic [BITS*4-1:0]  slip,
  output logic               gate,
  output logic [BITS*16-1:0] data,
  output logic               valid,
  output logic [BITS-1:0]    moved,
  output logic               overflow,
  output logic               late
);

  localparam int ADDR = $clog2(DEPTH);

  function automatic logic [ADDR:0] gray_to_binary(input logic [ADDR:0] gray);
    for (int b = 0; b <= ADDR; b++)
      gray_to_binary[b] = ^(gray >> b);
  endfunction

  // gate and opening number, changed on the same edge
  logic              opens;
  logic              shuts;
  logic [2:0]        opening;
  logic [3:0]        words_of [8];
  logic [15:0]       pending;
  logic              held_open;
  logic              write_rst_n;

  assign opens = gate_request & ~gate;
  assign shuts = ~gate_request & gate;

  // the write sides leave reset only while the gate is shut, so ck1 is stopped
  // when their reset is released
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) write_rst_n <= 1'b0;
    else        write_rst_n <= ~rebase;
  end

  // write sides and pointer crossing
  logic [BITS-1:0][ADDR:0] wptr_gray;
  logic [BITS-1:0][ADDR:0] wptr_sync;

  // read state of each bit
  logic [BITS-1:0][ADDR:0] rptr;
  logic [BITS-1:0]         framed;
  logic [BITS-1:0]         held;
  logic [BITS-1:0][15:0]   earlier;
  logic [BITS-1:0][3:0]    shift;

  // release state
  logic [2:0]              release_no;
  logic                    releasing;
  logic                    unbounded;
  logic [3:0]              words_left;

  logic                    due;
  logic                    active;
  logic [2:0]              current_no;
  logic [3:0]              current_left;
  logic                    current_unbounded;
  logic [2:0]              expect_no;
  logic                    slot;
  logic                    ready_all;
  logic                    release_word;
  logic                    miss;
  logic                    frame_end;

  logic [BITS-1:0]         ready;
  logic [BITS-1:0]         drop;
  logic [BITS-1:0]         frame_now;
  logic [BITS-1:0]         fill;
  logic [BITS-1:0]         level_nonzero;
  logic [BITS-1:0][15:0]   head_samples;
  logic [BITS-1:0]         overrun;
  logic [BITS-1:0][31:0]   window;
  logic [BITS*16-1:0]      assembled;

  assign due               = pending[0];
  assign active            = releasing | due;
  assign current_no        = due ? release_no + 3'd1 : release_no;
  assign current_left      = due ? words_of[release_no + 3'd1] : words_left;
  assign current_unbounded = ~due & unbounded;
  assign expect_no         = releasing ? release_no : release_no + 3'd1;

  for (genvar i = 0; i < BITS; i++) begin : g_bit
    logic [DEPTH-1:0][19:0] pairs;
    logic [ADDR:0]          level;
    logic [19:0]            head;
    logic [2:0]             distance;
    logic [3:0]             bit_slip;

    rx_fifo_wr #(.DEPTH(DEPTH)) writer (
      .ck1       (ck1[i]),
      .rst_n     (write_rst_n),
      .word      (word[8*i +: 8]),
      .opening   (opening),
      .wptr_gray (wptr_gray[i]),
      .pairs     (pairs)
    );

    sync_2ff #(.WIDTH(ADDR + 1)) wptr_sync_ff (
      .clk   (clk),
      .rst_n (write_rst_n),
      .d     (wptr_gray[i]),
      .q     (wptr_sync[i])
    );

    assign bit_slip = slip[4*i +: 4];
    assign level    = gray_to_binary(wptr_sync[i]) - rptr[i];

    // the head by rptr bit 0, then bit 2, then bit 1, which abc maps far smaller than the index
    if (DEPTH == 8) begin : g_head
      logic [19:0] by_low [4];
      logic [19:0] by_high [2];

      for (genvar k = 0; k < 4; k++) begin : g_low
        assign by_low[k] = rptr[i][0] ? pairs[2*k + 1] : pairs[2*k];
      end
      for (genvar k = 0; k < 2; k++) begin : g_high
        assign by_high[k] = rptr[i][2] ? by_low[k + 2] : by_low[k];
      end
      assign head = rptr[i][1] ? by_high[1] : by_high[0];
    end else begin : g_head_index
      assign head = pairs[rptr[i][ADDR-1:0]];
    end

    assign overrun[i] = level > (ADDR + 1)'(DEPTH);
    assign level_nonzero[i] = level != '0;
    assign head_samples[i]  = head[15:0];

    // an entry of an opening before the expected one is stale, one of a later opening waits
    assign distance     = head[18:16] - expect_no;
    assign drop[i]      = ~framed[i] & (level != '0) & (distance[2] | (distance == 3'd0 & ~head[19]));
    assign frame_now[i] = ~framed[i] & (level != '0) & distance == 3'd0 & head[19];
    assign fill[i]      = framed[i] & ~held[i] & (level != '0);

    // a word is samples [8 + slip, 24 + slip) of its opening: the pair held back and the head
    assign ready[i]  = held[i] & (shift[i] == 4'd0 | level != '0);
    assign window[i] = {head[15:0], earlier[i]};

    // the shift in stages from the largest, each only as wide as the bits still needed
    logic [23:0] by_8;
    logic [19:0] by_4;
    logic [17:0] by_2;

    assign by_8 = shift[i][3] ? window[i][31:8] : window[i][23:0];
    assign by_4 = shift[i][2] ? by_8[23:4] : by_8[19:0];
    assign by_2 = shift[i][1] ? by_4[19:2] : by_4[17:0];
    assign assembled[16*i +: 16] = shift[i][0] ? by_2[16:1] : by_2[15:0];
  end

  // a timed opening must release every cycle from its due time, a held-open one
  // whenever every bit holds a whole word
  assign slot         = active & (current_unbounded | current_left != '0);
  assign ready_all    = &ready;
  assign release_word = slot & ready_all;
  assign miss         = slot & ~current_unbounded & ~ready_all;

  // every bit frames the next opening after the last word, a miss, or the end of a
  // held-open stream
  assign frame_end = miss | (release_word & ~current_unbounded & current_left == 4'd1)
                   | (shuts & held_open) | (opens & continuous);

  // opening, due times and release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gate       <= 1'b0;
      opening    <= '0;
      for (int n = 0; n < 8; n++) words_of[n] <= '0;
      pending    <= '0;
      held_open  <= 1'b0;
      release_no <= '0;
      releasing  <= 1'b0;
      unbounded  <= 1'b0;
      words_left <= '0;
    end else if (rebase) begin
      gate       <= gate_request;
      opening    <= '0;
      pending    <= '0;
      held_open  <= 1'b0;
      release_no <= '0;
      releasing  <= 1'b0;
      unbounded  <= 1'b0;
      words_left <= '0;
    end else begin
      gate    <= gate_request;
      pending <= pending >> 1;

      if (release_word) begin
        words_left <= current_left - 4'd1;
        releasing  <= current_unbounded | (current_left != 4'd1);
        unbounded  <= current_unbounded;
        release_no <= current_no;
      end else if (miss) begin
        releasing  <= 1'b0;
        release_no <= current_no;
      end else if (due) begin
        words_left <= current_left;
        releasing  <= current_left != '0;
        unbounded  <= 1'b0;
        release_no <= current_no;
      end

      // a held-open stream ends when the gate shuts
      if (shuts && held_open) begin
        held_open <= 1'b0;
        releasing <= 1'b0;
      end

      if (opens) begin
        opening                  <= opening + 3'd1;
        words_of[opening + 3'd1] <= words;
        held_open                <= continuous;
        if (continuous) begin
          pending    <= '0;
          release_no <= opening + 3'd1;
          releasing  <= 1'b1;
          unbounded  <= 1'b1;
        end else begin
          pending[read_latency == '0 ? 4'd0 : read_latency - 4'd1] <= 1'b1;
        end
      end
    end
  end

  // read pointers and framing of every bit
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rptr    <= '0;
      framed  <= '0;
      held    <= '0;
      earlier <= '0;
      shift   <= '0;
      moved   <= '0;
    end else if (rebase) begin
      rptr   <= '0;
      framed <= '0;
      held   <= '0;
      moved  <= '0;
    end else begin
      for (int i = 0; i < BITS; i++) begin
        if (wptr_sync[i] != '0)
          moved[i] <= 1'b1;

        if (release_word && level_nonzero[i]) begin
          earlier[i] <= head_samples[i];
          rptr[i]    <= rptr[i] + 1'b1;
        end else if (release_word) begin
          held[i] <= 1'b0;
        end else if (drop[i]) begin
          rptr[i] <= rptr[i] + 1'b1;
        end else if (frame_now[i]) begin
          // a slip of 8 or more leaves the opening's first pair out
          rptr[i]    <= rptr[i] + 1'b1;
          earlier[i] <= head_samples[i];
          held[i]    <= ~slip[4*i + 3];
          framed[i]  <= 1'b1;
          shift[i]   <= slip[4*i +: 4] ^ 4'd8;
        end else if (fill[i]) begin
          rptr[i]    <= rptr[i] + 1'b1;
          earlier[i] <= head_samples[i];
          held[i]    <= 1'b1;
        end

        if (frame_end) begin
          framed[i] <= 1'b0;
          held[i]   <= 1'b0;
        end
      end
    end
  end

  // outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data     <= '0;
      valid    <= 1'b0;
      late     <= 1'b0;
      overflow <= 1'b0;
    end else begin
      if (release_word)
        data <= assembled;
      valid    <= release_word;
      late     <= miss;
      overflow <= |overrun;
    end
  end

endmodule
