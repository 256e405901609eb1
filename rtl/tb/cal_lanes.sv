// Copies of olenta_cal side by side, so that one bench run calibrates every case at once.
module cal_lanes #(
    parameter int LANES = 1
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [LANES-1:0]   cal_start,
    input  logic [LANES-1:0]   bs,
    output logic [8*LANES-1:0] status  // one byte a lane: cal_done, cal_short, trim[5:0]
);

  for (genvar lane = 0; lane < LANES; lane++) begin : gen_lane
    logic cal_short, cal_done;
    logic [5:0] trim;

    olenta_cal dut (
        .clk(clk),
        .rst_n(rst_n),
        .cal_start(cal_start[lane]),
        .bs(bs[lane]),
        .cal_short(cal_short),
        .trim(trim),
        .cal_done(cal_done)
    );

    assign status[8*lane+:8] = {cal_done, cal_short, trim};
  end

endmodule
