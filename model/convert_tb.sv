// Converts a list of pixel levels with the column model, one after another.
`timescale 1ns / 1ps

module convert_tb;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [4:0] ftrim = 5'd15;
  logic [1:0] sh_delay = 2'd1;
  logic [9:0] code;
  logic       valid, over, busy;

  thoramp_model dut (.clk, .rst_n, .start, .ftrim, .sh_delay, .code, .valid, .over, .busy);

  always #25 clk = !clk;                 // 20 MHz

  // INPUT LIST
  // One conversion a line: v_reset v_signal [ftrim sh_delay]; '#' starts a comment.
  // Lines without trims take +ftrim and +sh_delay.
  string inputs_file, codes_file, line;
  int    inputs, codes, status, line_number, conversions, ftrim_value, sh_delay_value;
  int    default_ftrim, default_sh_delay, cycles;
  real   reset_level, signal_level;
  string first;

  initial begin
    if (!$value$plusargs("inputs=%s", inputs_file))
      $fatal(1, "convert_tb: +inputs=FILE is missing");
    if (!$value$plusargs("codes=%s", codes_file))
      $fatal(1, "convert_tb: +codes=FILE is missing");
    if (!$value$plusargs("ftrim=%d", default_ftrim))
      default_ftrim = 15;
    if (!$value$plusargs("sh_delay=%d", default_sh_delay))
      default_sh_delay = 1;
    inputs = $fopen(inputs_file, "r");
    if (inputs == 0)
      $fatal(1, "convert_tb: cannot open %s", inputs_file);
    codes = $fopen(codes_file, "w");
    if (codes == 0)
      $fatal(1, "convert_tb: cannot write %s", codes_file);

    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (2) @(posedge clk);

    line_number = 0;
    conversions = 0;
    while (!$feof(inputs)) begin
      line = "";
      if ($fgets(line, inputs) == 0)
        break;
      line_number++;
      first = "";
      if ($sscanf(line, "%s", first) < 1 || first.substr(0, 0) == "#")
        continue;
      status = $sscanf(line, "%f %f %d %d", reset_level, signal_level, ftrim_value, sh_delay_value);
      if (status == 2) begin
        ftrim_value = default_ftrim;
        sh_delay_value = default_sh_delay;
      end else if (status != 4) begin
        $fatal(1, "convert_tb: %s line %0d is not 'v_reset v_signal [ftrim sh_delay]'",
               inputs_file, line_number);
      end
      if (ftrim_value < 0 || ftrim_value > 31 || sh_delay_value < 0 || sh_delay_value > 3)
        $fatal(1, "convert_tb: %s line %0d: ftrim or sh_delay out of range", inputs_file, line_number);

      // CONVERSION
      ftrim = 5'(ftrim_value);
      sh_delay = 2'(sh_delay_value);
      dut.set_pixel(reset_level, signal_level);
      #1 start = 1'b1;
      @(posedge clk);
      #1 start = 1'b0;
      cycles = 0;
      while (!valid) begin
        @(posedge clk);
        #1;
        cycles++;
        if (cycles > 200)
          $fatal(1, "convert_tb: no valid for line %0d", line_number);
      end
      if ((^{code, over}) === 1'bx)
        $fatal(1, "convert_tb: unknown code for line %0d", line_number);
      $fdisplay(codes, "%0d %0d", code, over);
      conversions++;
      @(posedge clk);
    end
    $fclose(codes);
    $display("convert_tb: %0d conversions", conversions);
    $finish;
  end
endmodule
