module anstel_cal #(
  parameter int unsigned SETTLE5 = 5,
  parameter int unsigned SETTLE4 = 5,
  parameter int unsigned SETTLE3 = 4,
  parameter int unsigned SETTLE2 = 4,
  parameter int unsigned SETTLE1 = 3,
  parameter int unsigned SETTLE0 = 3,
  // full-range step with the reference power-down: 0.1% of span after 443 ns at ss_cold
  // (conditioner bench), 23 cycles, plus one and one to spare
  parameter int unsigned VALID_DELAY = 25
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [5:0] trim,
  output logic       cal,
  output logic       done,
  output logic       valid
);

  // parameter limits
  // An interval of one cycle would read the decision of the conversion that
  // ran on the previous code, and the counters hold 4 bits.
  localparam int unsigned START_CYCLES = 2;
  localparam int unsigned MAX_CYCLES = 40;
  localparam int unsigned SEARCH_CYCLES =
      START_CYCLES + SETTLE5 + SETTLE4 + SETTLE3 + SETTLE2 + SETTLE1 + SETTLE0;

  generate
    if (SETTLE5 < 2 || SETTLE4 < 2 || SETTLE3 < 2 || SETTLE2 < 2 || SETTLE1 < 2 || SETTLE0 < 2)
    begin : gen_short_interval
      $error("anstel_cal: every settling interval must be 2 cycles or more");
    end
    if (SETTLE5 > 15 || SETTLE4 > 15 || SETTLE3 > 15 || SETTLE2 > 15 || SETTLE1 > 15 || SETTLE0 > 15)
    begin : gen_long_interval
      $error("anstel_cal: a settling interval must fit in 4 bits");
    end
    if (SEARCH_CYCLES > MAX_CYCLES) begin : gen_long_search
      $error("anstel_cal: the search takes more than 40 cycles");
    end
    if (VALID_DELAY < 1 || VALID_DELAY > 127) begin : gen_valid_delay
      $error("anstel_cal: VALID_DELAY must lie between 1 and 127");
    end
  endgenerate

  function automatic logic [3:0] interval(input logic [2:0] position);
    case (position)
      3'd5:    interval = 4'(SETTLE5);
      3'd4:    interval = 4'(SETTLE4);
      3'd3:    interval = 4'(SETTLE3);
      3'd2:    interval = 4'(SETTLE2);
      3'd1:    interval = 4'(SETTLE1);
      default: interval = 4'(SETTLE0);
    endcase
  endfunction

  // reset synchronizer
  // The search is released on the second edge after rst_n rises. Code 32 is
  // already on trim by then, so that edge counts as the first trial edge.
  logic [1:0] sync;
  logic       run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      sync <= '0;
    else
      sync <= {sync[0], 1'b1};

  assign run = sync[1];

  // successive approximation
  logic [2:0] position;
  logic [3:0] settle;

  always_ff @(posedge clk or negedge run)
    if (!run) begin
      trim     <= 6'd32;
      position <= 3'd5;
      settle   <= interval(3'd5);
      cal      <= 1'b1;
      done     <= 1'b0;
    end else if (!done) begin
      if (settle != 4'd1) begin
        settle <= settle - 4'd1;
      end else begin
        trim[position] <= cmp;
        if (position == 3'd0) begin
          cal  <= 1'b0;
          done <= 1'b1;
        end else begin
          trim[position - 3'd1] <= 1'b1;
          position              <= position - 3'd1;
          settle                <= interval(position - 3'd1);
        end
      end
    end

  // input settling after the selector turns to vin
  // A full-range input step settles to 0.1% of span in 475 ns at most (ss_cold), so valid waits
  // that long plus one cycle.
  logic [6:0] hold;

  always_ff @(posedge clk or negedge run)
    if (!run) begin
      hold  <= 7'(VALID_DELAY);
      valid <= 1'b0;
    end else if (done && !valid) begin
      if (hold == 7'd1)
        valid <= 1'b1;
      else
        hold <= hold - 7'd1;
    end

endmodule
