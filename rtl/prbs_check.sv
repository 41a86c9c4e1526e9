module prbs_check #(parameter bit COUNT_BITS = 1'b1) (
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

  logic [30:0]  history;
  logic [46:0]  stream;
  logic [1:0]   received;
  logic [1:0]   pattern_seen;
  logic         restart;
  logic         checking;
  logic         clean_word;
  logic         clean_before;
  logic [40:16] pair_next;
  logic [15:0]  pair_three;
  logic         long_taps;
  logic         middle_taps;
  logic [15:0]  taps;
  logic [15:0]  mismatch;
  logic [4:0]   word_errors;
  logic [16:0]  errors_sum;

  // received bits in time order, the newest at the top
  assign stream = {data, history};

  assign restart     = clear || pattern != pattern_seen;
  assign long_taps   = pattern[1];
  assign middle_taps = pattern[0];

  // each bit against the xor of its two taps, which lie next to each other for PRBS7 and PRBS15
  for (genvar j = 16; j <= 40; j++) begin : g_pair_next
    assign pair_next[j] = stream[j] ^ stream[j + 1];
  end

  for (genvar i = 0; i < 16; i++) begin : g_taps
    assign pair_three[i] = stream[i] ^ stream[i + 3];
    assign taps[i] = long_taps ? pair_three[i] : middle_taps ? pair_next[i + 16] : pair_next[i + 24];
  end

  assign mismatch = stream[46:31] ^ taps;

  // a word is checked once every tap of it was received; pattern 3 checks nothing
  always_comb begin
    case (pattern)
      2'd0, 2'd1: checking = received != 2'd0;
      2'd2:       checking = received == 2'd2;
      default:    checking = 1'b0;
    endcase
  end

  // a run of 32 good bits, counted at a word's end, always spans two clean words, so two clean
  // words in a row are the lock
  assign clean_word = checking && word_errors == '0;

  // a single flipped bit counts three errors, at itself and at the two later bits that take it as a tap
  always_comb begin
    word_errors = '0;
    for (int i = 0; i < 16; i++)
      word_errors = word_errors + 5'(mismatch[i]);
  end

  assign errors_sum = 17'(errors) + 17'(word_errors);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history      <= '0;
      received     <= '0;
      pattern_seen <= '0;
      clean_before <= 1'b0;
      locked       <= 1'b0;
      errors       <= '0;
    end else begin
      pattern_seen <= pattern;

      // the word that arrives with a restart is dropped
      if (restart) begin
        received     <= '0;
        clean_before <= 1'b0;
        locked       <= 1'b0;
        errors       <= '0;
      end else if (valid) begin
        history <= stream[46:16];
        if (received != 2'd2) received <= received + 2'd1;

        if (locked) begin
          errors <= errors_sum[16] ? '1 : errors_sum[15:0];
        end else begin
          clean_before <= clean_word;
          if (clean_word && clean_before) locked <= 1'b1;
        end
      end
    end
  end

  // bits checked since the lock, saturating
  if (COUNT_BITS) begin : g_bits
    logic [27:0] words_sum;

    assign words_sum = 28'(bits[31:4]) + 28'd1;

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n)
        bits <= '0;
      else if (restart)
        bits <= '0;
      else if (valid && locked)
        bits <= (&bits[31:4]) ? '1 : {words_sum, bits[3:0]};
    end
  end else begin : g_no_bits
    assign bits = '0;
  end

endmodule
