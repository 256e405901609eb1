// Logic of the modulator, with the calibration and the decimator on one clock and bitstream.
module olenta_digital (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bs,
    input  logic        cal_start,
    output logic        cal_short,
    output logic [5:0]  trim,
    output logic        cal_done,
    input  logic [1:0]  dec_ratio,
    output logic [27:0] dec_word,
    output logic        dec_valid
);

  olenta_cal cal (
      .clk(clk),
      .rst_n(rst_n),
      .cal_start(cal_start),
      .bs(bs),
      .cal_short(cal_short),
      .trim(trim),
      .cal_done(cal_done)
  );

  olenta_dec dec (
      .clk(clk),
      .rst_n(rst_n),
      .bs(bs),
      .ratio(dec_ratio),
      .word(dec_word),
      .valid(dec_valid)
  );

endmodule
