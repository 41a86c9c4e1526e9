module dac_loop #(
  parameter int WIDTH = 8,
  parameter int NARROW_WIDTH = 6,
  parameter bit TRIM = 1'b0
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      start,
  input  logic [1:0]                kind,
  input  logic                      upper,
  input  logic                      resume,
  input  logic [WIDTH-1:0]          start_code,
  input  logic [NARROW_WIDTH-1:0]   narrow_start_code,
  input  logic                      stop,
  input  logic                      deskew_reset,
  input  logic [7:0]                load,
  input  logic [WIDTH-1:0]          load_code,
  input  logic                      sign,
  input  logic                      vote,
  input  logic                      moved,
  input  logic                      step_cap,
  input  logic                      word_cap,
  input  logic [7:0]                samples,
  output logic [2*WIDTH-1:0]        code_r,
  output logic [2*WIDTH-1:0]        code_f,
  output logic [2*NARROW_WIDTH-1:0] deskew,
  output logic [NARROW_WIDTH-1:0]   trim,
  output logic                      busy,
  output logic                      done,
  output logic                      timed_out
);

  localparam int REVERSALS = 4;

  // kinds of code, and a code's number {upper, kind}: the lower bit's codes, the trim, then the
  // upper bit's codes
  localparam logic [1:0] KIND_R      = 2'd0;
  localparam logic [1:0] KIND_F      = 2'd1;
  localparam logic [1:0] KIND_DESKEW = 2'd2;
  localparam logic [1:0] KIND_TRIM   = 2'd3;

  logic [1:0]         reversals;
  logic [WIDTH-1:0]   last_turn;
  logic               moved_up;
  logic [2:0]         running_on;

  logic [3:0]         ones;
  logic               up;
  logic               reversal;
  logic               finish;
  logic               narrow;
  logic [8*WIDTH-1:0] held;
  logic [WIDTH-1:0]   work;
  logic [WIDTH:0]     carry;
  logic               at_end;
  logic [WIDTH-1:0]   stepped;
  logic [WIDTH:0]     turn_sum;
  logic [WIDTH-1:0]   mean;
  logic               running;
  logic               voting;
  logic               moving;
  logic [WIDTH-1:0]   result;
  logic [2:0]         selected;
  logic [7:0]         write;
  logic [WIDTH-1:0]   value;

  // majority of one word
  always_comb begin
    ones = '0;
    for (int i = 0; i < 8; i++) ones = ones + 4'(samples[i]);
  end

  assign up       = (ones >= 4'd5) ^ sign;
  assign reversal = moved && (up != moved_up);
  assign finish   = reversal && (reversals == 2'(REVERSALS - 1));
  assign selected = {upper, kind};

  // the code of this run, by its number
  assign held = {WIDTH'(0), WIDTH'(deskew[2*NARROW_WIDTH-1:NARROW_WIDTH]), code_f[2*WIDTH-1:WIDTH],
                 code_r[2*WIDTH-1:WIDTH], WIDTH'(trim), WIDTH'(deskew[NARROW_WIDTH-1:0]),
                 code_f[WIDTH-1:0], code_r[WIDTH-1:0]};

  // chosen on the kind's low bit, the upper bit, then the kind's high bit, which abc maps smaller
  // than the plain index
  logic [WIDTH-1:0] by_kind_low [4];
  logic [WIDTH-1:0] by_upper [2];

  for (genvar k = 0; k < 4; k++) begin : g_kind_low
    assign by_kind_low[k] = running_on[0] ? held[WIDTH*(2*k + 1) +: WIDTH] : held[WIDTH*2*k +: WIDTH];
  end
  for (genvar k = 0; k < 2; k++) begin : g_upper
    assign by_upper[k] = running_on[2] ? by_kind_low[k + 2] : by_kind_low[k];
  end
  assign work = running_on[1] ? by_upper[1] : by_upper[0];

  // one step up or down flips every bit up to the first that differs from the direction; a code
  // whose bits all equal it sits at its end and holds
  always_comb begin
    carry[0] = 1'b1;
    for (int i = 0; i < WIDTH; i++) carry[i+1] = carry[i] && (work[i] == up);
  end

  assign narrow   = running_on[1];
  assign at_end   = narrow ? carry[NARROW_WIDTH] : carry[WIDTH];
  assign stepped  = work ^ carry[WIDTH-1:0];
  assign turn_sum = {1'b0, last_turn} + {1'b0, work} + 1'b1;
  assign mean     = turn_sum[WIDTH:1];

  // a run's steps and its mean go to the code that it works on; a start sets the code, unless
  // it resumes from a reference code
  assign running = busy && !stop && !start;
  assign voting  = running && vote;
  assign moving  = voting && (finish || !at_end);
  assign result  = finish ? mean : stepped;
  assign value   = start ? (kind[1] ? WIDTH'(narrow_start_code) : start_code) : running ? result : load_code;

  for (genvar k = 0; k < 8; k++) begin : g_write
    assign write[k] = start ? selected == 3'(k) && !(resume && (k & 2) == 0) :
                      running ? moving && running_on == 3'(k) :
                      load[k] && !busy;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_r <= '0;
      code_f <= '0;
      deskew <= '0;
    end else begin
      for (int b = 0; b < 2; b++) begin
        if (write[4*b + KIND_R]) code_r[WIDTH*b +: WIDTH] <= value;
        if (write[4*b + KIND_F]) code_f[WIDTH*b +: WIDTH] <= value;
        if (deskew_reset && !busy) deskew[NARROW_WIDTH*b +: NARROW_WIDTH] <= narrow_start_code;
        else if (write[4*b + KIND_DESKEW]) deskew[NARROW_WIDTH*b +: NARROW_WIDTH] <= value[NARROW_WIDTH-1:0];
      end
    end
  end

  if (TRIM) begin : g_trim
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n)                trim <= '0;
      else if (write[KIND_TRIM]) trim <= value[NARROW_WIDTH-1:0];
    end
  end else begin : g_no_trim
    assign trim = '0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      done       <= 1'b0;
      timed_out  <= 1'b0;
      reversals  <= '0;
      last_turn  <= '0;
      moved_up   <= 1'b0;
      running_on <= '0;
    end else if (start) begin
      running_on <= selected;
      busy       <= 1'b1;
      done       <= 1'b0;
      timed_out  <= 1'b0;
      reversals  <= '0;
    end else if (stop || !busy) begin
      busy <= 1'b0;
    end else begin
      if (voting && finish) begin
        busy <= 1'b0;
        done <= 1'b1;
      end else if (voting) begin
        if (reversal) begin
          reversals <= reversals + 1'b1;
          last_turn <= work;
        end
        moved_up <= up;
        if (step_cap) begin
          busy      <= 1'b0;
          timed_out <= 1'b1;
        end
      end

      // word cap, unless this word finished the loop
      if (word_cap && !(voting && finish)) begin
        busy      <= 1'b0;
        timed_out <= 1'b1;
      end
    end
  end

endmodule
