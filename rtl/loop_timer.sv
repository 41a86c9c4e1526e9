module loop_timer #(
  parameter int WIDTH = 8,
  parameter int NARROW_WIDTH = 6
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       narrow,
  input  logic [3:0] wait_words,
  input  logic       word_valid,
  input  logic       active,
  output logic       vote,
  output logic       moved,
  output logic       step_cap,
  output logic       word_cap
);

  localparam int STEP_CAP = 2 * ((1 << WIDTH) - 1);
  localparam int NARROW_STEP_CAP = 2 * ((1 << NARROW_WIDTH) - 1);
  localparam int STEP_BITS = WIDTH + 1;
  localparam int RUN_BITS = WIDTH + 3;

  logic [3:0]           wait_length;
  logic [3:0]           wait_count;
  logic                 narrow_run;
  logic [STEP_BITS-1:0] steps;
  logic [RUN_BITS-1:0]  run_steps;

  // every step takes exactly wait + 1 words, so the word cap of 4 x the step cap's steps falls on
  // the last word of a step, and it is only a backstop behind the step cap
  assign steps = run_steps[STEP_BITS-1:0];

  assign vote     = active && word_valid && wait_count == '0;
  assign moved    = steps != '0;
  assign step_cap = steps == STEP_BITS'(narrow_run ? NARROW_STEP_CAP - 1 : STEP_CAP - 1);
  assign word_cap = vote && run_steps == RUN_BITS'(narrow_run ? 4 * NARROW_STEP_CAP - 1 : 4 * STEP_CAP - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wait_length <= '0;
      wait_count  <= '0;
      narrow_run  <= 1'b0;
      run_steps   <= '0;
    end else if (start) begin
      wait_length <= wait_words;
      wait_count  <= wait_words;
      narrow_run  <= narrow;
      run_steps   <= '0;
    end else if (active && word_valid) begin
      if (wait_count != '0) begin
        wait_count <= wait_count - 1'b1;
      end else begin
        wait_count <= wait_length;
        run_steps  <= run_steps + 1'b1;
      end
    end
  end

endmodule
