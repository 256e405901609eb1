// Start-up offset calibration of the modulator by a binary search of TRIM on the shorted-input bitstream.
module olenta_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       bs,
    output logic       cal_short,
    output logic [5:0] trim,
    output logic       cal_done
);

  // TIMING
  localparam logic [15:0] SETTLE_CYCLES = 16'd256;
  localparam logic [15:0] WAIT_CYCLES = 16'd64;
  localparam logic [15:0] STEP_CYCLES = 16'd32832;  // 64 cycles of wait and a window of 32768
  localparam logic [6:0] RUN_LIMIT = 7'd64;
  localparam logic signed [16:0] FULL_WINDOW = 17'sd32768;
  localparam logic [5:0] MID_CODE = 6'd32;
  localparam logic [5:0] TOP_CODE = 6'd63;
  localparam logic [2:0] NEIGHBOUR_STEP = 3'd6;

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    SEARCH
  } state_t;

  state_t state;
  logic [2:0] start_sync;  // two synchroniser flops and the edge detector's flop
  logic [15:0] count;
  logic [2:0] step;  // 0 to 5 test bits 5 to 0, 6 counts the neighbouring code
  logic [5:0] last_code;
  logic [15:0] last_magnitude;
  logic signed [16:0] sum;
  logic [6:0] run;
  logic last_bit;

  // START EDGE
  logic start;
  assign start = start_sync[1] & ~start_sync[2];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) start_sync <= 3'b000;
    else start_sync <= {start_sync[1:0], cal_start};
  end

  // WINDOW COUNT
  logic in_window, window_end, stuck, all_equal;
  logic signed [16:0] next_sum;
  logic [6:0] next_run;
  logic [15:0] magnitude;

  always_comb begin
    in_window = (state == SEARCH) && (count >= WAIT_CYCLES);
    window_end = (state == SEARCH) && (count == STEP_CYCLES - 16'd1);
    next_sum = bs ? sum + 17'sd1 : sum - 17'sd1;
    if (count == WAIT_CYCLES || bs != last_bit) next_run = 7'd1;
    else next_run = run + 7'd1;
    stuck = in_window && (next_run == RUN_LIMIT);
    all_equal = (next_sum == FULL_WINDOW) || (next_sum == -FULL_WINDOW);
    magnitude = next_sum < 0 ? 16'(-next_sum) : 16'(next_sum);
  end

  // DECISIONS
  logic [5:0] test_bit, kept_code, next_trial, neighbour, chosen;

  always_comb begin
    test_bit = 6'b100000 >> step;
    kept_code = next_sum > 0 ? trim & ~test_bit : trim;
    next_trial = kept_code | (test_bit >> 1);

    // A positive sum points down. At the top code the neighbour is the code itself.
    if (next_sum > 0) neighbour = trim - 6'd1;
    else if (trim == TOP_CODE) neighbour = trim;
    else neighbour = trim + 6'd1;

    // On a tie the sixth window's code is kept
    chosen = magnitude < last_magnitude ? trim : last_code;
  end

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      step <= '0;
      last_code <= MID_CODE;
      last_magnitude <= '0;
      sum <= '0;
      run <= '0;
      last_bit <= 1'b0;
      trim <= MID_CODE;
      cal_short <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state <= SETTLE;
            count <= '0;
            trim <= MID_CODE;
            cal_short <= 1'b1;
            cal_done <= 1'b0;
          end
        end

        SETTLE: begin
          count <= count + 16'd1;
          if (count == SETTLE_CYCLES - 16'd1) begin
            state <= SEARCH;
            count <= '0;
            step <= '0;
            sum <= '0;
            trim <= MID_CODE;
          end
        end

        SEARCH: begin
          count <= count + 16'd1;
          if (in_window) begin
            sum <= next_sum;
            run <= next_run;
            last_bit <= bs;
          end

          if (stuck || (window_end && all_equal)) begin
            state <= IDLE;
            trim <= MID_CODE;
            cal_short <= 1'b0;
          end else if (window_end) begin
            count <= '0;
            sum <= '0;
            step <= step + 3'd1;
            if (step == NEIGHBOUR_STEP) begin
              state <= IDLE;
              trim <= chosen;
              cal_short <= 1'b0;
              cal_done <= 1'b1;
            end else if (step == NEIGHBOUR_STEP - 3'd1) begin
              last_code <= trim;
              last_magnitude <= magnitude;
              trim <= neighbour;
            end else begin
              trim <= next_trial;
            end
          end
        end

        default: begin
          state <= IDLE;
          trim <= MID_CODE;
          cal_short <= 1'b0;
          cal_done <= 1'b0;
        end
      endcase
    end
  end

endmodule
