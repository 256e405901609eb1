`timescale 1ns / 1ps

module reset_test;

  logic clk = 1'b0;
  logic rst_n;
  logic cal_start = 1'b0;
  logic bs = 1'b0;
  logic cal_short;
  logic [5:0] trim;
  logic cal_done;
  logic [1:0] dec_ratio = 2'd0;
  logic [27:0] dec_word;
  logic dec_valid;

  olenta_digital dut (
      .clk(clk),
      .rst_n(rst_n),
      .bs(bs),
      .cal_start(cal_start),
      .cal_short(cal_short),
      .trim(trim),
      .cal_done(cal_done),
      .dec_ratio(dec_ratio),
      .dec_word(dec_word),
      .dec_valid(dec_valid)
  );

  always #500 clk = ~clk;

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

  // CHECKS
  // An unknown BS reaches DEC_WORD through the decimator's sums, as any data would, so
  // the word is left out of the check while BS is unknown. DEC_VALID stays in.
  localparam int OUTPUTS = 37;
  logic [OUTPUTS-1:0] unknown_bits = '0;  // cal_short, trim, cal_done, dec_word, dec_valid
  logic [OUTPUTS-1:0] checked;
  int unknown_state = 0;
  int samples = 0;

  task automatic check_outputs();
    logic [OUTPUTS-1:0] outputs;
    outputs = {cal_short, trim, cal_done, dec_word, dec_valid};
    checked = bs_mode_x ? {8'hff, 28'h0, 1'b1} : '1;
    for (int i = 0; i < OUTPUTS; i++)
      if (checked[i] && $isunknown(outputs[i])) unknown_bits[i] = 1'b1;
    samples++;
  endtask

  // A default arm would clear an unreset state register after one clock, so the
  // registers themselves are checked at the first edge after reset.
  task automatic check_registers();
    unknown_state += $countbits({dut.cal.state, dut.cal.start_sync, dut.cal.count, dut.cal.step,
                                 dut.cal.last_code, dut.cal.last_magnitude, dut.cal.sum,
                                 dut.cal.run, dut.cal.last_bit},
                                'x, 'z);
    unknown_state += $countbits({dut.dec.ratio_q, dut.dec.count, dut.dec.filled,
                                 dut.dec.delay1, dut.dec.delay2, dut.dec.delay3,
                                 dut.dec.word, dut.dec.valid},
                                'x, 'z);

    // The first edge after reset already adds an unknown BS to the integrators
    if (!bs_mode_x)
      unknown_state += $countbits({dut.dec.integral1, dut.dec.integral2, dut.dec.integral3},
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

    // Known inputs, idle then a search, with decimator words at R = 64 and a ratio change
    run_cycles(100);
    pulse_start();
    run_cycles(300);
    @(negedge clk);
    dec_ratio = 2'd2;
    run_cycles(900);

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
