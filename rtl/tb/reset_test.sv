`timescale 1ns / 1ps

module reset_test;

  logic clk = 1'b0;
  logic rst_n;
  logic cal_start = 1'b0;
  logic bs = 1'b0;
  logic cal_short;
  logic [5:0] trim;
  logic cal_done;

  olenta_cal dut (
      .clk(clk),
      .rst_n(rst_n),
      .cal_start(cal_start),
      .bs(bs),
      .cal_short(cal_short),
      .trim(trim),
      .cal_done(cal_done)
  );

  always #500 clk = ~clk;

  // CHECKS
  logic [7:0] unknown_bits = '0;  // cal_short, trim[5:0], cal_done ever X or Z
  int unknown_state = 0;
  int samples = 0;

  task automatic check_outputs();
    logic [7:0] outputs;
    outputs = {cal_short, trim, cal_done};
    for (int i = 0; i < 8; i++) if ($isunknown(outputs[i])) unknown_bits[i] = 1'b1;
    samples++;
  endtask

  // A default arm would clear an unreset state register after one clock, so the
  // registers themselves are checked at the first edge after reset.
  task automatic check_registers();
    unknown_state += $countbits({dut.state, dut.start_sync, dut.count, dut.step, dut.last_code,
                                 dut.last_magnitude, dut.sum, dut.run, dut.last_bit},
                                'x, 'z);
  endtask

  task automatic run_cycles(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #1 check_outputs();
    end
  endtask

  task automatic reset_mid_cycle();
    @(negedge clk);
    #100 rst_n = 1'b0;
    #1 check_outputs();
    @(posedge clk);
    #1 check_outputs();
    check_registers();
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #1 check_outputs();
    check_registers();
  endtask

  task automatic pulse_start();
    @(negedge clk);
    cal_start = 1'b1;
    run_cycles(8);
    @(negedge clk);
    cal_start = 1'b0;
  endtask

  // BITSTREAM
  logic [15:0] lfsr = 16'hace1;
  logic bs_mode_x = 1'b0;
  logic bs_mode_stuck = 1'b0;

  always @(negedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    if (bs_mode_x) bs <= 1'bx;
    else if (bs_mode_stuck) bs <= 1'b0;
    else bs <= lfsr[0];
  end

  // SEQUENCE
  initial begin
    #10 rst_n = 1'b0;
    #1 check_outputs();
    check_registers();
    @(posedge clk);
    #1 check_outputs();
    check_registers();
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #1 check_outputs();
    check_registers();

    // Known inputs, idle then a search
    run_cycles(100);
    pulse_start();
    run_cycles(600);

    // Known inputs, a stuck bitstream that aborts, then a restart
    reset_mid_cycle();
    bs_mode_stuck = 1'b1;
    pulse_start();
    run_cycles(500);
    bs_mode_stuck = 1'b0;
    pulse_start();
    run_cycles(400);

    // Unknown bitstream from reset on
    bs_mode_x = 1'b1;
    reset_mid_cycle();
    run_cycles(100);
    pulse_start();
    run_cycles(600);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown_bits));
    $display("unknown_state = %0d", unknown_state);
    $finish;
  end

endmodule
