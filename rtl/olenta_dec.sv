// Sinc3 decimator of the modulator bitstream, with a word every R = 64 to 512 clocks.
module olenta_dec (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bs,
    input  logic [1:0]  ratio,  // R = 64 << ratio
    output logic [27:0] word,
    output logic        valid
);

  localparam int WIDTH = 28;

  logic [1:0] ratio_q;
  logic [8:0] count;  // clocks since the last output instant
  logic [1:0] filled;  // output instants since the restart, up to 2
  logic [WIDTH-1:0] integral1, integral2, integral3;
  logic [WIDTH-1:0] delay1, delay2, delay3;

  // RESTART
  // A new ratio restarts the filter at the edge that samples it. The state is taken as
  // zero on that edge, so its bit is the first bit of the new stream, as after reset.
  logic restart;
  logic [8:0] count_now, last_count;
  logic [1:0] filled_now;
  logic [WIDTH-1:0] integral1_now, integral2_now, integral3_now;
  logic [WIDTH-1:0] delay1_now, delay2_now, delay3_now;

  always_comb begin
    restart = ratio != ratio_q;
    count_now = restart ? '0 : count;
    filled_now = restart ? '0 : filled;
    integral1_now = restart ? '0 : integral1;
    integral2_now = restart ? '0 : integral2;
    integral3_now = restart ? '0 : integral3;
    delay1_now = restart ? '0 : delay1;
    delay2_now = restart ? '0 : delay2;
    delay3_now = restart ? '0 : delay3;

    case (ratio)
      2'd0: last_count = 9'd63;
      2'd1: last_count = 9'd127;
      2'd2: last_count = 9'd255;
      default: last_count = 9'd511;
    endcase
  end

  // INTEGRATORS
  // Sums wrap modulo 2^28. Every word lies in 0 to R^3 <= 2^27, so the combs still
  // give it exactly.
  logic [WIDTH-1:0] next1, next2, next3;
  logic sample;

  always_comb begin
    next1 = integral1_now + WIDTH'(bs);
    next2 = integral2_now + next1;
    next3 = integral3_now + next2;
    sample = count_now == last_count;
  end

  // COMBS
  logic [WIDTH-1:0] comb1, comb2, comb3;

  always_comb begin
    comb1 = next3 - delay1_now;
    comb2 = comb1 - delay2_now;
    comb3 = comb2 - delay3_now;
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio_q <= '0;
      count <= '0;
      filled <= '0;
      integral1 <= '0;
      integral2 <= '0;
      integral3 <= '0;
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      word <= '0;
      valid <= 1'b0;
    end else begin
      ratio_q <= ratio;
      integral1 <= next1;
      integral2 <= next2;
      integral3 <= next3;
      count <= sample ? '0 : count_now + 9'd1;
      filled <= filled_now;
      delay1 <= delay1_now;
      delay2 <= delay2_now;
      delay3 <= delay3_now;
      valid <= 1'b0;

      if (sample) begin
        delay1 <= next3;
        delay2 <= comb1;
        delay3 <= comb2;
        word <= comb3;
        valid <= filled_now == 2'd2;
        if (filled_now != 2'd2) filled <= filled_now + 2'd1;
      end
    end
  end

endmodule
