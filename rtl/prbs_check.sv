module prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  pattern,
  input  logic        clear,
  input  logic        valid,
  input  logic [15:0] data,
  output logic        locked,
  output logic [15:0] errors,
  output logic [31:0] bits
);

  localparam int LOCK_RUN = 32;

  logic [30:0] history;
  logic [46:0] stream;
  logic [5:0]  received;
  logic [5:0]  received_next;
  logic [5:0]  run;
  logic [5:0]  run_next;
  logic [1:0]  pattern_seen;
  logic        restart;
  logic [5:0]  order;
  logic [15:0] miss_prbs7;
  logic [15:0] miss_prbs15;
  logic [15:0] miss_prbs31;
  logic [15:0] mismatch;
  logic [15:0] checked;
  logic [4:0]  word_errors;
  logic [16:0] errors_sum;
  logic [32:0] bits_sum;

  // received bits in time order, the newest at the top
  assign stream = {data, history};

  assign restart = clear || pattern != pattern_seen;

  // each bit against the xor of its two taps
  always_comb begin
    for (int i = 0; i < 16; i++) begin
      miss_prbs7[i]  = stream[i + 31] ^ stream[i + 24] ^ stream[i + 25];
      miss_prbs15[i] = stream[i + 31] ^ stream[i + 16] ^ stream[i + 17];
      miss_prbs31[i] = stream[i + 31] ^ stream[i]      ^ stream[i + 3];
    end
  end

  // pattern 3 is given an order that is never reached, so it never locks
  always_comb begin
    case (pattern)
      2'd0:    begin order = 6'd7;  mismatch = miss_prbs7;  end
      2'd1:    begin order = 6'd15; mismatch = miss_prbs15; end
      2'd2:    begin order = 6'd31; mismatch = miss_prbs31; end
      default: begin order = 6'd63; mismatch = '0;          end
    endcase
  end

  // bits whose taps were both received
  always_comb begin
    for (int i = 0; i < 16; i++)
      checked[i] = 7'(received) + 7'(i) >= 7'(order);
  end

  assign received_next = received >= 6'd16 ? 6'd32 : received + 6'd16;

  // run of good bits up to lock
  always_comb begin
    run_next = run;
    for (int i = 0; i < 16; i++)
      if (checked[i])
        run_next = mismatch[i] ? 6'd0 : run_next + 6'd1;
  end

  // a single flipped bit counts three errors, at itself and at the two later bits that take it as a tap
  always_comb begin
    word_errors = '0;
    for (int i = 0; i < 16; i++)
      word_errors = word_errors + 5'(mismatch[i]);
  end

  assign errors_sum = 17'(errors) + 17'(word_errors);
  assign bits_sum   = 33'(bits) + 33'd16;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history      <= '0;
      received     <= '0;
      run          <= '0;
      pattern_seen <= '0;
      locked       <= 1'b0;
      errors       <= '0;
      bits         <= '0;
    end else begin
      pattern_seen <= pattern;

      // the word that arrives with a restart is dropped
      if (restart) begin
        received <= '0;
        run      <= '0;
        locked   <= 1'b0;
        errors   <= '0;
        bits     <= '0;
      end else if (valid) begin
        history  <= stream[46:16];
        received <= received_next;

        if (locked) begin
          errors <= errors_sum[16] ? '1 : errors_sum[15:0];
          bits   <= bits_sum[32]   ? '1 : bits_sum[31:0];
        end else begin
          run <= run_next;
          if (run_next >= 6'(LOCK_RUN))
            locked <= 1'b1;
        end
      end
    end
  end

endmodule
