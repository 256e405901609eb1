// Plays a file of bits into olenta_dec from the first clock after reset and prints its valid words.
module dec_measure #(
    parameter int BITS = 1
) ();

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bs = 1'b0;
  logic [1:0] ratio;
  logic [27:0] word;
  logic valid;

  olenta_dec dut (
      .clk(clk),
      .rst_n(rst_n),
      .bs(bs),
      .ratio(ratio),
      .word(word),
      .valid(valid)
  );

  always #500 clk = ~clk;

  bit stream[0:BITS-1];
  string bits_file;
  int code;

  // SEQUENCE
  // Bits and reset change at the falling edge, and the outputs of each rising edge are
  // read there too. Icarus 13 can report a concatenation of port nets as unknown when
  // every bit is known, so each output is checked alone.
  initial begin
    if (!$value$plusargs("bits=%s", bits_file) || !$value$plusargs("ratio=%d", code))
      $fatal(1, "dec_measure needs +bits and +ratio");
    $readmemb(bits_file, stream);
    ratio = 2'(code);

    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    bs = stream[0];
    for (int clock = 1; clock <= BITS; clock++) begin
      @(negedge clk);
      if ($isunknown(valid) || $isunknown(word)) $fatal(1, "unknown output after clock %0d", clock);
      if (valid) $display("word %0d %0d", clock, word);
      if (clock < BITS) bs = stream[clock];
    end
    $display("clocks %0d", BITS);
    $finish;
  end

endmodule
