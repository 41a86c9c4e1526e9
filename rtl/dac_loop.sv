module dac_loop #(parameter int WIDTH = 8) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] start_code,
  input  logic             load,
  input  logic [WIDTH-1:0] load_code,
  input  logic             sign,
  input  logic [3:0]       wait_words,
  input  logic             word_valid,
  input  logic [7:0]       samples,
  output logic [WIDTH-1:0] code,
  output logic             busy,
  output logic             done,
  output logic             timed_out
);

  localparam int REVERSALS = 4;
  localparam int TOP = (1 << WIDTH) - 1;
  localparam int STEP_CAP = 2 * TOP;
  localparam int STEP_BITS = WIDTH + 1;
  localparam int WORD_BITS = WIDTH + 7;

  logic [3:0]           wait_length;
  logic [3:0]           wait_count;
  logic [STEP_BITS-1:0] steps;
  logic [WORD_BITS-1:0] words_left;
  logic [1:0]           reversals;
  logic [WIDTH-1:0]     last_turn;
  logic                 moved;
  logic                 moved_up;

  logic [3:0]           ones;
  logic                 vote;
  logic                 up;
  logic                 reversal;
  logic                 finish;
  logic [WIDTH-1:0]     next_code;
  logic [WIDTH:0]       turn_sum;
  logic [WORD_BITS-1:0] cycle_cap;

  // vote on one word
  always_comb begin
    ones = '0;
    for (int i = 0; i < 8; i++) ones = ones + 4'(samples[i]);
  end

  assign vote = ones >= 4'd5;
  assign up = vote ^ sign;
  assign reversal = moved && (up != moved_up);
  assign finish = reversal && (reversals == 2'(REVERSALS - 1));
  assign turn_sum = {1'b0, last_turn} + {1'b0, code} + 1'b1;

  // every step takes exactly wait + 1 words, so this cap is only a backstop behind the step cap
  assign cycle_cap = WORD_BITS'(4 * STEP_CAP) * WORD_BITS'(wait_words + 5'd1);

  // one step, held at the ends
  always_comb begin
    next_code = code;
    if (up && code != WIDTH'(TOP)) next_code = code + 1'b1;
    if (!up && code != '0) next_code = code - 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code        <= '0;
      busy        <= 1'b0;
      done        <= 1'b0;
      timed_out   <= 1'b0;
      wait_length <= '0;
      wait_count  <= '0;
      steps       <= '0;
      words_left  <= '0;
      reversals   <= '0;
      last_turn   <= '0;
      moved       <= 1'b0;
      moved_up    <= 1'b0;
    end else if (start) begin
      code        <= start_code;
      busy        <= 1'b1;
      done        <= 1'b0;
      timed_out   <= 1'b0;
      wait_length <= wait_words;
      wait_count  <= wait_words;
      steps       <= '0;
      words_left  <= cycle_cap;
      reversals   <= '0;
      last_turn   <= '0;
      moved       <= 1'b0;
      moved_up    <= 1'b0;
    end else if (!busy) begin
      if (load) code <= load_code;
    end else if (word_valid) begin
      words_left <= words_left - 1'b1;

      // settle, then vote
      if (wait_count != '0) begin
        wait_count <= wait_count - 1'b1;
      end else if (finish) begin
        code <= turn_sum[WIDTH:1];
        busy <= 1'b0;
        done <= 1'b1;
      end else begin
        if (reversal) begin
          reversals <= reversals + 1'b1;
          last_turn <= code;
        end
        moved      <= 1'b1;
        moved_up   <= up;
        code       <= next_code;
        steps      <= steps + 1'b1;
        wait_count <= wait_length;
        if (steps == STEP_BITS'(STEP_CAP - 1)) begin
          busy      <= 1'b0;
          timed_out <= 1'b1;
        end
      end

      // word cap, unless this word finished the loop
      if (words_left == WORD_BITS'(1) && !(wait_count == '0 && finish)) begin
        busy      <= 1'b0;
        timed_out <= 1'b1;
      end
    end
  end

endmodule
