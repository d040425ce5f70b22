// Self-checking testbench of the conversion sequencer around a behavioural comparator.
`timescale 1ns / 1ps

module seq_column_tb;
  localparam real PERIOD = 50.0;
  localparam int MAX_CONVERSIONS = 128;
  localparam int NONE = -1000;

  // DUT
  // GATES selects the synthesised column, which carries no parameters.
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [1:0] sh_delay = 2'd0;
  logic       comp;
  wire        busy, px_rs, px_rst, px_tx, s_s, s_r, s_a, s_c, s_h, s_bw, valid, over;
  wire        sc_load, coarse, fine, done;
  wire  [5:0] cg, fg;
  wire  [9:0] code;
  int         fine_latency;

  thoramp_seq_shared shared (
    .clk, .rst_n, .start, .busy, .px_rs, .px_rst, .px_tx, .s_s, .s_r, .s_a, .sc_load, .coarse,
    .fine, .done, .cg, .fg
  );

`ifdef GATES
  thoramp_seq_column_gates column (
`else
  thoramp_seq_column column (
`endif
    .clk, .rst_n, .comp, .sc_load, .coarse, .fine, .done, .cg, .fg, .sh_delay, .s_c, .s_h, .s_bw,
    .code, .valid, .over
  );

`ifdef GATES
  initial fine_latency = `FINE_LATENCY;
`else
  initial fine_latency = column.FINE_LATENCY;
`endif

  always #(PERIOD / 2) clk = !clk;

  // CONVERSION RECORDS
  int  conversions = 0;
  int  start_tick    [MAX_CONVERSIONS];
  real input_lsb     [MAX_CONVERSIONS];
  int  expect_code   [MAX_CONVERSIONS];  // NONE: formation check only
  int  expect_alt    [MAX_CONVERSIONS];  // a second accepted code
  int  expect_over   [MAX_CONVERSIONS];
  int  decision_cycle[MAX_CONVERSIONS];
  int  trip_cycle    [MAX_CONVERSIONS];
  int  return_cycle  [MAX_CONVERSIONS];
  int  hold_delay    [MAX_CONVERSIONS];

  int  tick = 0;
  int  failures = 0;
  int  reset_x_outputs = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      if (failures <= 40)
        $display("FAIL t=%0t ns tick %0d: %s", $time, tick, what);
    end
  endtask

  function automatic int gray(input int value);
    return value ^ (value >> 1);
  endfunction

  function automatic int binary(input logic [5:0] code_gray);
    int value = 0;
    for (int i = 5; i >= 0; i--)
      value = (value << 1) | (((value & 1) ^ code_gray[i]) & 1);
    return value;
  endfunction

  function automatic bit between(input int cycle, input int first, input int last);
    return cycle >= first && cycle <= last;
  endfunction

  // cycle of the latest accepted conversion, or NONE
  function automatic int current_cycle();
    if (conversions == 0)
      return NONE;
    return tick - start_tick[conversions - 1];
  endfunction

  // COMPARATOR MODEL
  // The comparator sees the held or tracked coarse level plus the fine offset, in LSB.
  // Its output follows with a transport delay that differs in the coarse and fine phases.
  real x = 0.0;
  real coarse_delay = 8.0;
  real fine_delay = 40.0;
  int  force_cycle = NONE;
  real held = 0.0;
  int  last_tap = 0;
  logic ideal = 1'b0;
  logic delayed = 1'b0;
  logic forced = 1'b0;

  always @(cg)
    if (cg != 0)
      last_tap = binary(cg);

  always @(negedge s_c)
    held = 32.0 * last_tap;

  always @(cg or fg or s_c or x or held) begin
    real level;
    level = (s_c ? 32.0 * binary(cg) : held) + binary(fg) - 48.0;
    ideal = level > x;
  end

  always @(ideal)
    delayed <= #(s_bw ? fine_delay : coarse_delay) ideal;

  assign comp = delayed || forced;

  // noise: one tripped sample at the falling edge of force_cycle
  always @(posedge clk) begin
    #2;
    if (current_cycle() == force_cycle) begin
      forced = 1'b1;
      @(negedge clk);
      #5 forced = 1'b0;
    end
  end

  // REGISTERED SAMPLES, AS THE COLUMN SHOULD SEE THEM
  always @(negedge clk) begin
    int cycle, index;
    cycle = current_cycle();
    index = conversions - 1;
    if (cycle != NONE) begin
      if (between(cycle, 20, 51) && comp && decision_cycle[index] == NONE)
        decision_cycle[index] = cycle;
      if (between(cycle, 52, 115)) begin
        if (trip_cycle[index] == NONE && comp)
          trip_cycle[index] = cycle;
        else if (trip_cycle[index] != NONE && return_cycle[index] == NONE && !comp)
          return_cycle[index] = cycle;
      end
    end
  end

  // EXPECTED OUTPUTS
  function automatic bit expect_s_c(input int cycle, input bit second_half);
    int decision;
    if (cycle == NONE || cycle > 116)
      return 1'b0;
    // with no decision, tap 32 is held at the falling edge of cycle 51
    decision = decision_cycle[conversions - 1] == NONE ? 51 : decision_cycle[conversions - 1];
    if (between(cycle, 6, 9) || cycle == 19)
      return 1'b1;
    if (!between(cycle, 20, 51))
      return 1'b0;
    return !(cycle > decision || (cycle == decision && second_half));
  endfunction

  function automatic bit expect_s_h(input int cycle, input bit second_half);
    int decision, opening;
    if (cycle == NONE || !between(cycle, 20, 51))
      return 1'b1;
    decision = decision_cycle[conversions - 1] == NONE ? 51 : decision_cycle[conversions - 1];
    opening = decision + hold_delay[conversions - 1];
    if (opening > 51)
      opening = 51;
    return !(cycle > opening || (cycle == opening && second_half));
  endfunction

  task automatic check_outputs(input bit second_half);
    int  cycle;
    bit  run;
    int  expected_cg, expected_fg;
    cycle = current_cycle();
    run = cycle != NONE && cycle <= 116;
    expected_cg = run && between(cycle, 20, 51) ? gray(cycle - 19)
                : run && between(cycle, 52, 115) ? gray(32) : gray(0);
    expected_fg = run && between(cycle, 52, 115) ? gray(63 - (cycle - 52)) : gray(48);

    check(busy == run, $sformatf("busy %b in cycle %0d", busy, cycle));
    check(px_rs == (run && between(cycle, 0, 17)), $sformatf("px_rs in cycle %0d", cycle));
    check(px_rst == (run && between(cycle, 1, 2)), $sformatf("px_rst in cycle %0d", cycle));
    check(px_tx == (run && between(cycle, 12, 13)), $sformatf("px_tx in cycle %0d", cycle));
    check(s_s == (run && (between(cycle, 0, 4) || between(cycle, 11, 17))),
          $sformatf("s_s in cycle %0d", cycle));
    check(s_r == (run && (between(cycle, 0, 3) || between(cycle, 11, 16))),
          $sformatf("s_r in cycle %0d", cycle));
    check(s_a == (run && between(cycle, 0, 9)), $sformatf("s_a in cycle %0d", cycle));
    check(sc_load == (run && (between(cycle, 6, 9) || between(cycle, 19, 20))),
          $sformatf("sc_load in cycle %0d", cycle));
    check(coarse == (run && between(cycle, 20, 51)), $sformatf("coarse in cycle %0d", cycle));
    check(fine == (run && between(cycle, 52, 115)), $sformatf("fine in cycle %0d", cycle));
    check(done == (run && cycle == 116), $sformatf("done in cycle %0d", cycle));
    check(cg == expected_cg, $sformatf("cg %b in cycle %0d", cg, cycle));
    check(fg == expected_fg, $sformatf("fg %b in cycle %0d", fg, cycle));
    check(s_bw == (run && between(cycle, 52, 115)), $sformatf("s_bw in cycle %0d", cycle));
    check(s_c === expect_s_c(cycle, second_half),
          $sformatf("s_c %b in cycle %0d half %0d", s_c, cycle, second_half));
    check(s_h === expect_s_h(cycle, second_half),
          $sformatf("s_h %b in cycle %0d half %0d, sh_delay %0d", s_h, cycle, second_half, sh_delay));
  endtask

  // RESULT
  function automatic int clip(input int value);
    return value < 0 ? 0 : (value > 1023 ? 1023 : value);
  endfunction

  task automatic check_result(input int index);
    int  k, j, sum;
    bit  over_ref;
    k = decision_cycle[index] == NONE ? 32 : decision_cycle[index] - 19;
    if (trip_cycle[index] == NONE)
      j = 0;
    else if (return_cycle[index] == NONE)
      j = 63;
    else
      j = return_cycle[index] - 52;
    sum = 32 * k + 15 - j + fine_latency;
    over_ref = return_cycle[index] == NONE || sum > 1023;

    check(valid === 1'b1, $sformatf("valid low in cycle 117 of conversion %0d", index));
    check(code === clip(sum) && over === over_ref,
          $sformatf("conversion %0d: code %0d over %b, formed from k %0d j %0d should be %0d %b",
                    index, code, over, k, j, clip(sum), over_ref));
    if (expect_code[index] != NONE)
      check((code == expect_code[index] || code == expect_alt[index]) && over == expect_over[index],
            $sformatf("conversion %0d at %.2f LSB: code %0d over %b, expected %0d (or %0d) over %0d",
                      index, input_lsb[index], code, over, expect_code[index], expect_alt[index],
                      expect_over[index]));
  endtask

  // CYCLE CHECKS
  logic [9:0] code_before;
  logic       over_before;

  always @(posedge clk) begin
    bit result_due;
    int index;
    tick++;
    #1;
    result_due = 1'b0;
    for (int i = 0; i < conversions; i++)
      if (tick - start_tick[i] == 117) begin
        result_due = 1'b1;
        index = i;
      end
    if (rst_n) begin
      check_outputs(1'b0);
      if (result_due)
        check_result(index);
      else
        check(valid === 1'b0, "valid outside cycle 117");
      check(result_due || (code === code_before && over === over_before),
            "code or over changed outside a result");
    end
    code_before = code;
    over_before = over;
  end

  always @(negedge clk) begin
    #1;
    if (rst_n)
      check_outputs(1'b1);
  end

  // STIMULUS
  function automatic int fine_latency_cycles(input real delay);
    return delay < PERIOD / 2 ? 0 : $rtoi((delay - PERIOD / 2) / PERIOD) + 1;
  endfunction

  // Starts a conversion in the next cycle and returns in its done cycle, so a following
  // call starts the next conversion back to back.
  task automatic convert(input real input_level, input int hold, input int code_expected,
                         input int over_expected, input real coarse_ns = 8.0,
                         input real fine_ns = 40.0, input int noise_cycle = NONE,
                         input int code_alt = NONE);
    int index;
    @(negedge clk);
    x = input_level;
    sh_delay = 2'(hold);
    coarse_delay = coarse_ns;
    fine_delay = fine_ns;
    force_cycle = noise_cycle;
    start = 1'b1;
    @(posedge clk);
    #0.5;  // after the tick count, before the checks
    index = conversions;
    start_tick[index] = tick;
    input_lsb[index] = input_level;
    hold_delay[index] = hold;
    expect_code[index] = code_expected;
    expect_alt[index] = code_alt == NONE ? code_expected : code_alt;
    expect_over[index] = over_expected;
    decision_cycle[index] = NONE;
    trip_cycle[index] = NONE;
    return_cycle[index] = NONE;
    conversions++;
    @(negedge clk);
    start = 1'b0;
    while (current_cycle() < 116)
      @(negedge clk);
  endtask

  // ideal code of a comparator whose fine-phase delay is fine_ns
  function automatic int ideal_code(input real input_level, input real fine_ns = 40.0);
    return clip($rtoi($floor(input_level)) + fine_latency - fine_latency_cycles(fine_ns));
  endfunction

  task automatic idle(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  wire [34:0] outputs = {busy, px_rs, px_rst, px_tx, s_s, s_r, s_a, s_c, s_h, s_bw, cg, fg, code,
                         valid, over};

  real range_levels[14] = '{0.5, 15.5, 31.5, 32.5, 63.25, 100.25, 255.5, 511.5, 512.5, 700.7,
                            767.9, 960.5, 1000.5, 1023.5};
  real top_levels[3] = '{940.5, 975.5, 1010.5};       // decisions at taps 30, 31 and 32
  int  ignored_starts[4] = '{3, 40, 80, 115};

  initial begin
    // RESET
    #30;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        reset_x_outputs++;
    check({busy, px_rs, px_rst, px_tx, s_s, s_r, s_a, s_c, s_bw, valid, over} === '0 && s_h === 1'b1
          && cg === 6'(gray(0)) && fg === 6'(gray(48)) && code === '0,
          "outputs not at rest in reset");
    @(negedge clk);
    rst_n = 1'b1;
    idle(3);

    // RANGE, EVERY SH_DELAY
    foreach (range_levels[i])
      for (int hold = 0; hold < 4; hold++) begin
        convert(range_levels[i], hold, ideal_code(range_levels[i]), 0);
        idle(2);
      end

    // R4: DECISIONS AT TAPS 30 TO 32, EVERY SH_DELAY
    foreach (top_levels[i])
      for (int hold = 0; hold < 4; hold++)
        convert(top_levels[i], hold, ideal_code(top_levels[i]), 0);
    idle(2);

    // CASE A: A NOISE TRIP AT TAP 1 LEAVES THE COMPARATOR UNTRIPPED AT THE FINE START
    convert(40.5, 1, ideal_code(40.5), 0, 8.0, 40.0, 20);
    idle(2);

    // CASE B: DARK PIXEL WITH NONE, ONE OR TWO CYCLES OF FINE LATENCY
    convert(0.5, 0, 1, 0, 8.0, 10.0, NONE, 0);
    convert(0.5, 0, 1, 0, 8.0, 40.0, NONE, 0);
    convert(0.5, 0, 1, 0, 8.0, 90.0, NONE, 0);
    idle(2);

    // CASE C: LATE COMPARATOR, IN THE FINE PHASE AND IN THE COARSE PHASE
    convert(600.5, 2, ideal_code(600.5, 40.0), 0, 8.0, 40.0);
    convert(318.5, 2, ideal_code(318.5, 40.0), 0, 40.0, 40.0);
    convert(600.5, 2, ideal_code(600.5, 10.0), 0, 8.0, 10.0);
    idle(2);

    // CASE D: JUST BELOW FULL SCALE, THE LAST COARSE REGISTRATION MISSED
    convert(1022.5, 3, 1022, 0, 30.0, 40.0);
    idle(2);

    // OVER AND UNDER RANGE
    convert(1024.5, 0, 1023, 1);
    convert(1045.0, 0, 1023, 1);
    convert(-3.5, 0, 0, 0);
    convert(-20.0, 0, 0, 1);
    idle(2);

    // CASE E: START WHILE BUSY IS IGNORED
    fork
      convert(300.5, 1, ideal_code(300.5), 0);
      begin
        foreach (ignored_starts[i]) begin
          while (current_cycle() != ignored_starts[i])
            @(negedge clk);
          start = 1'b1;
          @(negedge clk);
          start = 1'b0;
        end
      end
    join
    idle(3);

    // BACK TO BACK, START AGAIN AT CYCLE 117
    convert(123.5, 0, ideal_code(123.5), 0);
    convert(876.5, 3, ideal_code(876.5), 0);
    convert(5.5, 2, ideal_code(5.5), 0);
    idle(5);

    $display("conversions = %0d", conversions);
    $display("reset_x_outputs = %0d", reset_x_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(PERIOD * 130 * MAX_CONVERSIONS);
    $display("FAIL timeout");
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
