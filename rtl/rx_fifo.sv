module rx_fifo #(parameter int BITS = 8, parameter int DEPTH = 16) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                rst_pin_n,     // asynchronous, for the write sides
  input  logic [BITS-1:0]     ck1,
  input  logic [BITS*8-1:0]   word,          // bit i at [8*i +: 8]
  input  logic                gate,
  input  logic                continuous,
  input  logic                bl32,
  input  logic [4:0]          read_latency,
  input  logic [BITS*4-1:0]   slip,          // bit i at [4*i +: 4]
  output logic [BITS*16-1:0]  data,          // bit i at [16*i +: 16], bit 0 earliest
  output logic                valid,
  output logic                written,
  output logic                overflow,
  output logic                late
);

  localparam int ADDR   = $clog2(DEPTH);
  localparam int BUFFER = 48;
  localparam int COUNT  = $clog2(BUFFER + 1);
  localparam int QUEUE  = 4;

  function automatic logic [ADDR:0] gray_to_binary(input logic [ADDR:0] gray);
    for (int b = 0; b <= ADDR; b++)
      gray_to_binary[b] = ^(gray >> b);
  endfunction

  // gate edge and burst tag
  logic        gate_q;
  logic        gate_rise;
  logic        burst_tag;
  logic [3:0]  opened_id;
  logic [15:0] long_table;

  logic        continuous_q;
  logic        leave;

  assign gate_rise = gate & ~gate_q;

  // the rest of a held-open stream is dropped when the gate returns to the read timing
  assign leave = continuous_q & ~continuous;

  // the tag toggles on the first clk edge that samples gate high, and a burst's
  // first ck1 edge must come after that edge. bl32 is taken with the opening and
  // kept by burst number, because the gearbox and the due times reach a burst
  // several openings later.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gate_q       <= 1'b0;
      continuous_q <= 1'b0;
      burst_tag    <= 1'b0;
      opened_id  <= '0;
      long_table <= '0;
    end else begin
      gate_q       <= gate;
      continuous_q <= continuous;
      burst_tag    <= burst_tag ^ gate_rise;
      if (gate_rise) begin
        opened_id             <= opened_id + 4'd1;
        long_table[opened_id] <= bl32;
      end
    end
  end

  // write sides and pointer crossing
  logic [BITS-1:0][ADDR:0]            wptr_gray;
  logic [BITS-1:0][ADDR:0]            wptr_sync;
  logic [BITS-1:0][ADDR:0]            wptr_seen;
  logic [BITS-1:0]                    older_flag;
  logic [BITS-1:0]                    newer_flag;
  logic [BITS-1:0][7:0]               older_samples;
  logic [BITS-1:0][7:0]               newer_samples;
  logic                               older_first;
  logic                               newer_first;
  logic [ADDR:0]                      rptr;

  for (genvar i = 0; i < BITS; i++) begin : g_bit
    logic [DEPTH-1:0][8:0] entries;

    rx_fifo_wr #(.DEPTH(DEPTH)) writer (
      .ck1       (ck1[i]),
      .rst_n     (rst_pin_n),
      .word      (word[8*i +: 8]),
      .burst_tag (burst_tag),
      .wptr_gray (wptr_gray[i]),
      .entries   (entries)
    );

    sync_2ff #(.WIDTH(ADDR + 1)) wptr_sync_ff (
      .clk   (clk),
      .rst_n (rst_n),
      .d     (wptr_gray[i]),
      .q     (wptr_sync[i])
    );

    // the two oldest entries
    logic [8:0] older;
    logic [8:0] newer;

    assign older            = entries[rptr[ADDR-1:0]];
    assign newer            = entries[rptr[ADDR-1:0] + 1'b1];
    assign older_flag[i]   = older[8];
    assign newer_flag[i]   = newer[8];
    assign older_samples[i] = older[7:0];
    assign newer_samples[i] = newer[7:0];
  end

  assign older_first = |older_flag;
  assign newer_first = |newer_flag;

  // read state
  logic [BITS-1:0][BUFFER-1:0]  buffer;
  logic [BITS-1:0][COUNT-1:0]   count;
  logic [BITS-1:0][3:0]         skip;
  logic                         active;
  logic                         first_word;
  logic                         long_burst;
  logic [3:0]                   burst_id;

  // release state
  logic [30:0]                  pending;
  logic                         second_due;
  logic [3:0]                   due_id;
  logic [4:0]                   last_due;
  logic [QUEUE-1:0][BITS*16-1:0] queue_data;
  logic [QUEUE-1:0][4:0]         queue_tag;
  logic [$clog2(QUEUE):0]        queue_count;

  // next state
  logic [ADDR:0]                level [BITS];
  logic [ADDR:0]                available;
  logic                         overflow_now;
  logic [BITS-1:0][15:0]        samples;
  logic [BITS*16-1:0]           assembled;
  logic                         ready;
  logic                         extract;
  logic                         active_after;
  logic                         first_after;
  logic                         ready_after;
  logic                         room_one;
  logic                         room_two;
  logic [1:0]                   take;
  logic                         start;
  logic [BITS-1:0][BUFFER-1:0]  buffer_after;
  logic [BITS-1:0][COUNT-1:0]   count_after;
  logic [BITS-1:0][BUFFER-1:0]  buffer_next;
  logic [BITS-1:0][COUNT-1:0]   count_next;

  logic                         first_due;
  logic                         due;
  logic [4:0]                   due_tag;
  logic [4:0]                   word_tag;
  logic [4:0]                   reference;
  logic [3:0]                   distance;
  logic                         stale;
  logic                         push;
  logic                         release_word;

  always_comb begin
    // fill level of every bit
    available    = '1;
    overflow_now = 1'b0;
    for (int i = 0; i < BITS; i++) begin
      level[i] = gray_to_binary(wptr_sync[i]) - rptr;
      if (level[i] < available)
        available = level[i];
      if (level[i] > (ADDR + 1)'(DEPTH))
        overflow_now = 1'b1;
    end

    // word assembly
    ready = 1'b1;
    for (int i = 0; i < BITS; i++) begin
      if (count[i] < COUNT'(16) + (first_word ? COUNT'(skip[i]) : COUNT'(0)))
        ready = 1'b0;
      assembled[16*i +: 16] = 16'(buffer[i] >> (first_word ? skip[i] : 4'd0));
    end
    extract      = active & ready & (queue_count < QUEUE);
    active_after = active & ~(extract & ~continuous & (~first_word | ~long_burst));
    first_after  = first_word & ~extract;

    ready_after = 1'b1;
    room_one    = 1'b1;
    room_two    = 1'b1;
    for (int i = 0; i < BITS; i++) begin
      if (extract) begin
        count_after[i]  = count[i] - COUNT'(16) - (first_word ? COUNT'(skip[i]) : COUNT'(0));
        buffer_after[i] = buffer[i] >> (16 + (first_word ? skip[i] : 4'd0));
      end else begin
        count_after[i]  = count[i];
        buffer_after[i] = buffer[i];
      end
      if (count_after[i] < COUNT'(16) + (first_after ? COUNT'(skip[i]) : COUNT'(0)))
        ready_after = 1'b0;
      if (count_after[i] > COUNT'(BUFFER - 8))
        room_one = 1'b0;
      if (count_after[i] > COUNT'(BUFFER - 16))
        room_two = 1'b0;
    end

    // pops: a burst's first entry is taken only as the older of two, and only
    // once the gearbox holds no complete word of the previous burst
    start = 1'b0;
    take  = 2'd0;
    if (available != '0) begin
      if (older_first) begin
        start = ~active_after | ~ready_after;
        if (start)
          take = (available > 1 && !newer_first) ? 2'd2 : 2'd1;
      end else if (!active_after) begin
        take = (available > 1 && !newer_first) ? 2'd2 : 2'd1;
      end else if (room_one) begin
        take = (available > 1 && !newer_first && room_two) ? 2'd2 : 2'd1;
      end
    end

    for (int i = 0; i < BITS; i++) begin
      samples[i] = {take == 2'd2 ? newer_samples[i] : 8'd0, older_samples[i]};
      // a read burst's first entry holds only stale and preamble samples at every
      // divider start state, so it is dropped and the slip counts from the next one.
      // a held-open stream keeps it, so its framing in training is unchanged
      if (start && !continuous) begin
        buffer_next[i] = BUFFER'(samples[i] >> 8);
        count_next[i]  = COUNT'(8) * take - COUNT'(8);
      end else if (start) begin
        buffer_next[i] = BUFFER'(samples[i]);
        count_next[i]  = COUNT'(8) * take;
      end else if (active_after) begin
        buffer_next[i] = buffer_after[i] | (BUFFER'(samples[i]) << count_after[i]);
        count_next[i]  = count_after[i] + COUNT'(8) * take;
      end else begin
        buffer_next[i] = buffer[i];
        count_next[i]  = '0;
      end
    end
  end

  // due words
  assign first_due = pending[0] | (gate_rise & read_latency == 5'd0);
  assign due       = first_due | second_due;
  assign due_tag   = first_due ? {due_id, 1'b0} : {due_id - 4'd1, 1'b1};

  // a word whose due time has passed is dropped, so that a late burst does
  // not shift the bursts behind it
  assign word_tag  = {burst_id, ~first_word};
  assign reference = due ? due_tag : last_due;
  assign distance  = burst_id - reference[4:1];
  assign stale     = ~continuous & (distance[3] | (distance == 4'd0 & (first_word | reference[0])));
  assign push      = extract & ~stale;

  assign release_word = continuous ? queue_count != '0
                                   : due && queue_count != '0 && queue_tag[0] == due_tag;

  // read pointer and gearbox
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rptr       <= '0;
      buffer     <= '0;
      count      <= '0;
      skip       <= '0;
      active     <= 1'b0;
      first_word <= 1'b0;
      long_burst <= 1'b0;
      burst_id   <= '1;  // numbers the first burst after reset 0
    end else begin
      rptr   <= rptr + take;
      buffer <= buffer_next;
      count  <= count_next;
      if (leave) begin
        active     <= 1'b0;
        first_word <= 1'b0;
      end else if (start) begin
        skip       <= slip;
        active     <= 1'b1;
        first_word <= 1'b1;
        long_burst <= long_table[burst_id + 4'd1];
        burst_id   <= burst_id + 4'd1;
      end else begin
        active     <= active_after;
        first_word <= first_after;
      end
    end
  end

  // due times
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pending    <= '0;
      second_due <= 1'b0;
      due_id     <= '0;
      last_due   <= '1;
    end else begin
      // read_latency is taken at each gate opening
      pending <= pending >> 1;
      if (gate_rise && read_latency != 5'd0)
        pending[read_latency - 5'd1] <= 1'b1;
      second_due <= first_due & long_table[due_id];
      if (first_due)
        due_id <= due_id + 4'd1;
      if (due)
        last_due <= due_tag;
    end
  end

  // output queue
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      queue_data  <= '0;
      queue_tag   <= '0;
      queue_count <= '0;
    end else begin
      if (release_word) begin
        for (int q = 0; q < QUEUE - 1; q++) begin
          queue_data[q] <= queue_data[q + 1];
          queue_tag[q]  <= queue_tag[q + 1];
        end
      end
      if (push) begin
        queue_data[queue_count - release_word] <= assembled;
        queue_tag[queue_count - release_word]  <= word_tag;
      end
      queue_count <= leave ? '0 : queue_count + push - release_word;
    end
  end

  // outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data      <= '0;
      valid     <= 1'b0;
      late      <= 1'b0;
      overflow  <= 1'b0;
      written   <= 1'b0;
      wptr_seen <= '0;
    end else begin
      if (release_word)
        data <= queue_data[0];
      valid     <= release_word;
      late      <= ~continuous & due & ~release_word;
      overflow  <= overflow_now;
      written   <= wptr_sync != wptr_seen;
      wptr_seen <= wptr_sync;
    end
  end

endmodule
