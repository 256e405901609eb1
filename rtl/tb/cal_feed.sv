// Copies of olenta_cal fed their planned bits, each only with the TRIM it was planned for.
module cal_feed #(
    parameter int LANES = 1,
    parameter int EDGES = 1,
    parameter int PLANS = 4096
) ();

  localparam int BITS_WIDTH = 8 * ((LANES + 7) / 8);
  localparam int PLAN_WIDTH = 32 + 8 * LANES;

  logic clk = 1'b1;
  logic rst_n;
  logic [LANES-1:0] cal_start;
  logic [LANES-1:0] bs;
  logic [8*LANES-1:0] status;

  cal_lanes #(
      .LANES(LANES)
  ) lanes (
      .clk(clk),
      .rst_n(rst_n),
      .cal_start(cal_start),
      .bs(bs),
      .status(status)
  );

  always #500 clk = ~clk;

  // SET BY THE BENCH
  logic play = 1'b0;
  logic waiting = 1'b0;
  logic stopped = 1'b0;
  logic [8*LANES-1:0] trim_mask;  // 6'h3f in the byte of each copy that searches
  logic [8*LANES-1:0] short_mask;  // the CAL_SHORT bit of the same bytes
  int total_edges;
  int hold_edges;
  int planned_edges;
  int play_edge;

  bit [BITS_WIDTH-1:0] bits[0:EDGES+1];  // bits[n] is sampled at edge n
  bit [PLAN_WIDTH-1:0] plan[0:PLANS-1];  // first edge, then one TRIM byte a copy
  string bits_file, plan_file, log_file;

  initial begin
    if (!$value$plusargs("bits=%s", bits_file) || !$value$plusargs("plan=%s", plan_file) ||
        !$value$plusargs("log=%s", log_file))
      $fatal(1, "cal_feed needs +bits, +plan and +log");
  end

  // PLAN
  int entry;
  logic [8*LANES-1:0] planned;
  logic off_plan;

  // Entries are read in edge order, up to the one that holds for the given edge
  task automatic look_up(input int sampling_edge);
    while (entry + 1 < PLANS && plan[entry+1][PLAN_WIDTH-1-:32] <= sampling_edge) entry++;
    planned = plan[entry][8*LANES-1:0];
    off_plan = sampling_edge > planned_edges || ((status ^ planned) & trim_mask) !== '0;
  endtask

  task automatic ask(input int last_edge);
    play_edge = last_edge;
    waiting = 1'b1;
    wait (!waiting);
    $readmemh(bits_file, bits);
    $readmemh(plan_file, plan);
    entry = 0;
  endtask

  // SEARCH
  // The bench's loop of one round, from the edge at which CAL_SHORT rose. The bit for the
  // next edge goes on BS by a nonblocking write at each rising edge, so that the copies
  // settle once a cycle. Where a copy leaves its plan, the loop waits at the falling edge
  // for the bench to plan again from the TRIM driven, and puts the new bit on BS there.
  task automatic search();
    int last_edge, hold, log;
    logic [8*LANES-1:0] running, logged;

    log = $fopen(log_file, "w");
    $readmemh(bits_file, bits);
    $readmemh(plan_file, plan);
    entry = 0;
    last_edge = 0;
    hold = 0;
    running = short_mask;
    logged = status;
    $fdisplay(log, "0 %h", status);

    forever begin
      running = running & status;
      if (running == '0) begin
        hold++;
        if (hold > hold_edges) break;
      end else if (last_edge >= total_edges) break;

      look_up(last_edge + 1);
      if (off_plan) begin
        ask(last_edge);
        look_up(last_edge + 1);
        if (off_plan)
          $fdisplay(log, "unplanned %0d %h", last_edge + 1, (status ^ planned) & trim_mask);
        bs = bits[last_edge+1][LANES-1:0];
      end else if (last_edge == 0) bs = bits[1][LANES-1:0];

      @(posedge clk);
      last_edge++;
      bs <= bits[last_edge+1][LANES-1:0];
      @(negedge clk);
      if (status !== logged) begin
        $fdisplay(log, "%0d %h", last_edge, status);
        logged = status;
      end
    end

    $fdisplay(log, "stop %0d", last_edge);
    $fclose(log);
    play_edge = last_edge;
    stopped = 1'b1;
    waiting = 1'b1;
    wait (!waiting);
    stopped = 1'b0;
  endtask

  always @(posedge play) begin
    search();
    play = 1'b0;
  end

endmodule
