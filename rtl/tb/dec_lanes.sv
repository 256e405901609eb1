// Copies of olenta_dec side by side, each with its own reset, bitstream and ratio.
module dec_lanes #(
    parameter int LANES = 1
) (
    input  logic                clk,
    input  logic [LANES-1:0]    rst_n,
    input  logic [LANES-1:0]    bs,
    input  logic [2*LANES-1:0]  ratio,
    output logic [28*LANES-1:0] word,
    output logic [LANES-1:0]    valid
);

  for (genvar lane = 0; lane < LANES; lane++) begin : gen_lane
    olenta_dec dut (
        .clk(clk),
        .rst_n(rst_n[lane]),
        .bs(bs[lane]),
        .ratio(ratio[2*lane+:2]),
        .word(word[28*lane+:28]),
        .valid(valid[lane])
    );
  end

endmodule
