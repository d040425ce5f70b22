// Self-checking testbench of the conversion sequencer inside the column model.
`timescale 1ns / 1ps

`ifndef SEQ
`define SEQ dut.sequencer
`endif

module seq_tb;
  localparam real PERIOD = 50.0;
  localparam real V_RESET = 1.5;
  localparam real LSB = 1.0 / 1024;
  localparam int  NONE = -1000;
  localparam int  IDLE = 1000;
  localparam int  MAX_CONVERSIONS = 160;
  localparam int  PRINTED_FAILURES = 400;
  localparam int  CODE_TOLERANCE = 2;            // LSB from the placed level, model at design values
  localparam int  MAX_OFFSET = 8;                // LSB, model offset that levels are placed against
  localparam int  FINE_LATENCY = 1;              // cycles added back in the code

  // DUT
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [4:0] ftrim = 5'd16;
  logic [1:0] sh_delay = 2'd0;
  wire  [9:0] code;
  wire        valid, over, busy;

  thoramp_model dut (.clk, .rst_n, .start, .ftrim, .sh_delay, .code, .valid, .over, .busy);

  always #(PERIOD / 2) clk = !clk;

  // sequencer outputs and phase signals
  wire       px_rs = `SEQ.px_rs;
  wire       px_rst = `SEQ.px_rst;
  wire       px_tx = `SEQ.px_tx;
  wire       s_s = `SEQ.s_s;
  wire       s_r = `SEQ.s_r;
  wire       s_a = `SEQ.s_a;
  wire       s_c = `SEQ.s_c;
  wire       s_h = `SEQ.s_h;
  wire       s_bw = `SEQ.s_bw;
  wire [5:0] cg = `SEQ.cg;
  wire [5:0] fg = `SEQ.fg;
  wire       sc_load = `SEQ.sc_load;
  wire       coarse = `SEQ.coarse;
  wire       fine = `SEQ.fine;
  wire       done = `SEQ.done;
  wire       comp = `SEQ.comp;

  wire [47:0] outputs = {code, valid, over, busy, `SEQ.busy, px_rs, px_rst, px_tx, s_s, s_r, s_a,
                         s_c, s_h, s_bw, cg, fg, `SEQ.code, `SEQ.valid, `SEQ.over};

  // CONVERSION RECORDS
  int  conversions = 0;
  int  start_tick     [MAX_CONVERSIONS];
  real start_time     [MAX_CONVERSIONS];
  real level_lsb      [MAX_CONVERSIONS];     // input as placed, in LSB
  int  hold_delay     [MAX_CONVERSIONS];
  int  expect_code    [MAX_CONVERSIONS];     // NONE: reference check only
  int  expect_over    [MAX_CONVERSIONS];
  int  expect_tap     [MAX_CONVERSIONS];
  int  decision_cycle [MAX_CONVERSIONS];
  int  trip_cycle     [MAX_CONVERSIONS];
  int  return_cycle   [MAX_CONVERSIONS];
  int  result_code    [MAX_CONVERSIONS];
  bit  aborted        [MAX_CONVERSIONS];
  int  plan           [MAX_CONVERSIONS][117];  // comparator forced in a cycle's sample, or NONE

  // settings taken by the next conversion
  real next_level = 0.0;
  int  next_hold = 0;
  int  next_code = NONE;
  int  next_over = 0;
  int  next_tap = NONE;
  int  next_plan[117];

  int  tick = 0;
  int  cycle = IDLE;                          // of the latest conversion, IDLE before the first
  int  failures = 0;
  int  checks = 0;
  real valid_time = 0.0;
  real longest_ns = 0.0;                     // start edge to valid, longest conversion
  logic [47:0] unknown = '0;                  // output bits seen x or z after reset
  bit  monitor = 1'b0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= PRINTED_FAILURES)
        $display("FAIL %0d ns, conversion %0d, cycle %0d: %s", $time, conversions - 1,
                 cycle, what);
    end
  endtask

  function automatic int gray(input int value);
    return value ^ (value >> 1);
  endfunction

  function automatic bit between(input int value, input int first, input int last);
    return value >= first && value <= last;
  endfunction

  function automatic int clip(input int value);
    return value < 0 ? 0 : (value > 1023 ? 1023 : value);
  endfunction

  task automatic watch_unknown();
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown[i] = 1'b1;
  endtask

  // CONVERSION COUNT
  // The bench's own start rule: taken when idle or in the done cycle, ignored while busy.
  always @(negedge rst_n) begin
    if (conversions > 0 && cycle <= 116)
      aborted[conversions - 1] = 1'b1;
    cycle = IDLE;
  end

  always @(posedge clk) begin
    tick++;
    if (rst_n) begin
      if (start && cycle >= 116) begin
        int index;
        index = conversions;
        start_tick[index] = tick;
        start_time[index] = $realtime;
        level_lsb[index] = next_level;
        hold_delay[index] = next_hold;
        expect_code[index] = next_code;
        expect_over[index] = next_over;
        expect_tap[index] = next_tap;
        decision_cycle[index] = NONE;
        trip_cycle[index] = NONE;
        return_cycle[index] = NONE;
        result_code[index] = NONE;
        aborted[index] = 1'b0;
        foreach (next_plan[i])
          plan[index][i] = next_plan[i];
        conversions++;
        cycle = 0;
      end else if (cycle < IDLE) begin
        cycle++;
      end
    end
  end

  // COMPARATOR SHAPING
  // A planned value is forced from just after the rising edge to just after the falling edge,
  // so it is the value registered in that cycle.
  always @(posedge clk) begin
    int index;
    #5;
    index = conversions - 1;
    if (rst_n && index >= 0 && cycle <= 116 && plan[index][cycle] != NONE) begin
      if (plan[index][cycle] == 1)
        force `SEQ.comp = 1'b1;
      else
        force `SEQ.comp = 1'b0;
      @(negedge clk);
      #5 release `SEQ.comp;
    end
  end

  // REGISTERED SAMPLES, AS THE COLUMN SHOULD SEE THEM
  always @(negedge clk) begin
    int index;
    index = conversions - 1;
    if (rst_n && index >= 0 && cycle <= 116) begin
      if (between(cycle, 20, 51) && comp === 1'b1 && decision_cycle[index] == NONE)
        decision_cycle[index] = cycle;
      if (between(cycle, 52, 115)) begin
        if (trip_cycle[index] == NONE && comp === 1'b1)
          trip_cycle[index] = cycle;
        else if (trip_cycle[index] != NONE && return_cycle[index] == NONE && comp === 1'b0)
          return_cycle[index] = cycle;
      end
    end
  end

  // EXPECTED SWITCHES
  function automatic bit expect_s_c(input int index, input bit second_half);
    int decision;
    if (cycle > 116)
      return 1'b0;
    if (between(cycle, 6, 9) || cycle == 19)
      return 1'b1;
    if (!between(cycle, 20, 51))
      return 1'b0;
    // with no decision, tap 32 is held at the falling edge of cycle 51
    decision = decision_cycle[index] == NONE ? 51 : decision_cycle[index];
    return !(cycle > decision || (cycle == decision && second_half));
  endfunction

  // S_H opens sh_delay falling edges after S_C, and by the end of cycle 51.
  function automatic bit expect_s_h(input int index, input bit second_half);
    int decision, opening;
    if (cycle > 116 || !between(cycle, 20, 51))
      return 1'b1;
    decision = decision_cycle[index] == NONE ? 51 : decision_cycle[index];
    opening = decision + hold_delay[index];
    if (opening > 51)
      opening = 51;
    return !(cycle > opening || (cycle == opening && second_half));
  endfunction

  // PHASE CHECKS
  task automatic check_phases(input bit second_half);
    int index, expected_cg, expected_fg;
    bit run;
    string half;
    index = conversions - 1;
    run = cycle <= 116;
    half = second_half ? "second half" : "first half";
    expected_cg = run && between(cycle, 20, 51) ? gray(cycle - 19)
                : run && between(cycle, 52, 115) ? gray(32) : gray(0);
    expected_fg = run && between(cycle, 52, 115) ? gray(63 - (cycle - 52)) : gray(48);

    check(busy === run, $sformatf("busy %b, %s", busy, half));
    check(px_rs === (run && between(cycle, 0, 17)), $sformatf("px_rs %b, %s", px_rs, half));
    check(px_rst === (run && between(cycle, 1, 2)), $sformatf("px_rst %b, %s", px_rst, half));
    check(px_tx === (run && between(cycle, 12, 13)), $sformatf("px_tx %b, %s", px_tx, half));
    check(s_s === (run && (between(cycle, 0, 4) || between(cycle, 11, 17))),
          $sformatf("S_S %b, %s", s_s, half));
    check(s_r === (run && (between(cycle, 0, 3) || between(cycle, 11, 16))),
          $sformatf("S_R %b, %s", s_r, half));
    check(s_a === (run && between(cycle, 0, 9)), $sformatf("S_A %b, %s", s_a, half));
    check(sc_load === (run && (between(cycle, 6, 9) || between(cycle, 19, 20))),
          $sformatf("sc_load %b, %s", sc_load, half));
    check(coarse === (run && between(cycle, 20, 51)), $sformatf("coarse %b, %s", coarse, half));
    check(fine === (run && between(cycle, 52, 115)), $sformatf("fine %b, %s", fine, half));
    check(done === (run && cycle == 116), $sformatf("done %b, %s", done, half));
    check(cg === 6'(expected_cg), $sformatf("coarse Gray code %b, not %b, %s", cg,
                                            6'(expected_cg), half));
    check(fg === 6'(expected_fg), $sformatf("fine Gray code %b, not %b, %s", fg,
                                            6'(expected_fg), half));
    check(s_bw === (run && between(cycle, 52, 115)), $sformatf("S_BW %b, %s", s_bw, half));
    if (index >= 0 && !aborted[index]) begin
      check(s_c === expect_s_c(index, second_half), $sformatf("S_C %b, %s", s_c, half));
      check(s_h === expect_s_h(index, second_half),
            $sformatf("S_H %b, %s, sh_delay %0d", s_h, half, hold_delay[index]));
    end else begin
      check(s_c === 1'b0, $sformatf("S_C %b before any conversion, %s", s_c, half));
      check(s_h === 1'b1, $sformatf("S_H %b before any conversion, %s", s_h, half));
    end
  endtask

  task automatic check_rest(input string when);
    check({busy, px_rs, px_rst, px_tx, s_s, s_r, s_a, s_c, s_bw, sc_load, coarse, fine, done,
           valid, over} === '0 && s_h === 1'b1 && cg === 6'(gray(0)) && fg === 6'(gray(48))
          && code === '0,
          $sformatf("outputs not at rest %s: busy %b S_S %b S_R %b S_A %b S_C %b S_H %b code %0d valid %b over %b",
                    when, busy, s_s, s_r, s_a, s_c, s_h, code, valid, over));
  endtask

  // RESULT
  // k is the tap of the first registered coarse decision (tap 32 without one), and j the fine
  // step of the first registered return after a registered trip (0 without a trip, 63
  // without a return). A negative D reads 0 without over.
  task automatic check_result(input int index);
    int k, j, sum, value;
    bit over_reference;
    k = decision_cycle[index] == NONE ? 32 : decision_cycle[index] - 19;
    if (trip_cycle[index] == NONE)
      j = 0;
    else if (return_cycle[index] == NONE)
      j = 63;
    else
      j = return_cycle[index] - 52;
    sum = 32 * k + 15 - j + FINE_LATENCY;
    over_reference = trip_cycle[index] == NONE || return_cycle[index] == NONE || sum > 1023;
    value = code;
    result_code[index] = value;
    if (valid_time - start_time[index] > longest_ns)
      longest_ns = valid_time - start_time[index];
    check(valid_time - start_time[index] <= 6000.0,
          $sformatf("result of conversion %0d: %.0f ns from the start edge to valid", index,
                    valid_time - start_time[index]));

    check(code === 10'(clip(sum)) && over === over_reference,
          $sformatf("result of conversion %0d: code %0d over %b from k %0d and j %0d, reference %0d over %b",
                    index, code, over, k, j, clip(sum), over_reference));
    if (expect_tap[index] != NONE)
      check(k == expect_tap[index],
            $sformatf("conversion %0d decided at tap %0d, expected tap %0d", index, k,
                      expect_tap[index]));
    if (expect_code[index] != NONE)
      check(!$isunknown(code) && value - expect_code[index] <= CODE_TOLERANCE
            && expect_code[index] - value <= CODE_TOLERANCE && over === 1'(expect_over[index]),
            $sformatf("result of conversion %0d at %.2f LSB: code %0d over %b, expected %0d (within %0d) over %0d",
                      index, level_lsb[index], code, over, expect_code[index], CODE_TOLERANCE,
                      expect_over[index]));
  endtask

  // CYCLE CHECKS
  always @(posedge valid)
    valid_time = $realtime;

  logic [9:0] code_before = '0;
  logic       over_before = 1'b0;

  always @(posedge clk) begin
    int due;
    #1;
    due = NONE;
    for (int i = conversions - 2; i < conversions; i++)
      if (i >= 0 && !aborted[i] && tick - start_tick[i] == 117)
        due = i;
    if (monitor)
      watch_unknown();
    if (rst_n) begin
      check_phases(1'b0);
      if (due != NONE) begin
        check(valid === 1'b1, $sformatf("valid %b in cycle 117 of conversion %0d", valid, due));
        check_result(due);
      end else begin
        check(valid === 1'b0, "valid outside cycle 117");
        check(code === code_before && over === over_before,
              $sformatf("code or over changed outside a result (code %0d over %b)", code, over));
      end
    end
    code_before = code;
    over_before = over;
  end

  always @(negedge clk) begin
    #1;
    if (monitor)
      watch_unknown();
    if (rst_n)
      check_phases(1'b1);
  end

  // STIMULUS
  real offset_lsb = 0.0;                     // model code less the applied level

  function automatic real applied(input real level);
    return level - offset_lsb;
  endfunction

  task automatic clear_plan();
    foreach (next_plan[i])
      next_plan[i] = NONE;
  endtask

  task automatic shape(input int first, input int last, input int value);
    for (int i = first; i <= last; i++)
      next_plan[i] = value;
  endtask

  // Raises start in the cycle after the call, or in the done cycle when called in it, and
  // returns in the new conversion's done cycle, so calls follow each other back to back.
  task automatic convert(input real level, input int hold, input int code_expected = NONE,
                         input int over_expected = 0, input int tap_expected = NONE);
    int first;
    dut.set_pixel(V_RESET, V_RESET - applied(level) * LSB);
    sh_delay = 2'(hold);
    next_level = level;
    next_hold = hold;
    next_code = code_expected;
    next_over = over_expected;
    next_tap = tap_expected;
    start = 1'b1;
    first = conversions;
    @(posedge clk);
    @(negedge clk);
    start = 1'b0;
    if (conversions != first + 1)
      check(1'b0, "start not taken");
    while (cycle < 116)
      @(negedge clk);
    clear_plan();
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  // nearest integer code of a placed level
  function automatic int ideal(input real level);
    return clip($rtoi($floor(level)));
  endfunction

  real range_levels[8] = '{15.5, 40.5, 250.5, 505.5, 698.7, 940.5, 975.5, 1010.5};
  int  range_taps[8] = '{1, 2, 8, 16, 22, 30, 31, 32};
  int  ignored_starts[5] = '{1, 3, 40, 80, 115};
  int  late_taps[3] = '{1, 10, 31};
  int  early_taps[3] = '{1, 10, 31};

  initial begin
    int natural_index;
    clear_plan();

    // RESET
    // Asserted before the first clock edge, so the asynchronous reset alone must clear the
    // outputs; then clocked in reset, released and watched for the rest of the run.
    #5 rst_n = 1'b0;
    #15 watch_unknown();
    check_rest("on the asynchronous reset");
    repeat (3) @(posedge clk);
    @(negedge clk);
    #1 watch_unknown();
    check_rest("after three clock edges in reset");
    monitor = 1'b1;
    rst_n = 1'b1;
    idle(3);

    // PROBE AT MID-SCALE
    // A code c stands for inputs from c to c + 1 LSB.
    convert(512.5, 1);
    idle(2);
    offset_lsb = result_code[conversions - 1] - 512.0;
    $display("model offset at mid-scale %.1f LSB (levels are placed against it)", offset_lsb);
    if (offset_lsb > MAX_OFFSET || offset_lsb < -MAX_OFFSET) begin
      check(1'b0, $sformatf("model offset %.1f LSB beyond %0d LSB, levels placed without it",
                            offset_lsb, MAX_OFFSET));
      offset_lsb = 0.0;
    end

    // RANGE AT EVERY SH_DELAY, DECISIONS AT THE FIRST AND THE LAST TAP
    foreach (range_levels[i])
      for (int hold = 0; hold < 4; hold++) begin
        convert(range_levels[i], hold, ideal(range_levels[i]), 0, range_taps[i]);
        idle(1);
      end

    // LATE COARSE DECISIONS
    // 6 LSB below tap t, registered at tap t + 1 with the sample at tap t held low.
    foreach (late_taps[i]) begin
      real level;
      int tap;
      tap = late_taps[i];
      level = 32.0 * tap - 6.0;
      convert(level, 2, ideal(level), 0, tap);
      natural_index = conversions - 1;
      idle(2);
      shape(19 + tap, 19 + tap, 0);
      convert(level, 2, result_code[natural_index], 0, tap + 1);
      idle(2);
      check(result_code[conversions - 1] - result_code[natural_index] <= 1
            && result_code[natural_index] - result_code[conversions - 1] <= 1,
            $sformatf("late decision at tap %0d reads %0d, on time %0d", tap + 1,
                      result_code[conversions - 1], result_code[natural_index]));
    end

    // Just below full scale the late decision misses the coarse phase, so k stays 32 and
    // tap 32 is held at the falling edge of cycle 51 as for a decision there.
    begin
      real level;
      level = 1022.5;
      convert(level, 3, ideal(level), 0, 32);
      natural_index = conversions - 1;
      idle(2);
      shape(51, 51, 0);
      convert(level, 3, result_code[natural_index], 0, 32);
    end
    idle(2);

    // EARLY COARSE DECISIONS
    // 6 LSB above tap t, registered at tap t by one tripped sample there.
    foreach (early_taps[i]) begin
      real level;
      int tap;
      tap = early_taps[i];
      level = 32.0 * tap + 6.0;
      convert(level, 1, ideal(level), 0, tap + 1);
      natural_index = conversions - 1;
      idle(2);
      shape(19 + tap, 19 + tap, 1);
      convert(level, 1, result_code[natural_index], 0, tap);
      idle(2);
      check(result_code[conversions - 1] - result_code[natural_index] <= 1
            && result_code[natural_index] - result_code[conversions - 1] <= 1,
            $sformatf("early decision at tap %0d reads %0d, on time %0d", tap,
                      result_code[conversions - 1], result_code[natural_index]));
    end
    idle(2);

    // FINE DECISIONS AT THE ENDS OF THE WINDOW
    // no trip: j is 0 and over is set
    shape(52, 115, 0);
    convert(300.5, 0, 32 * 10 + 15 + FINE_LATENCY, 1, 10);
    // no return: j is 63 and over is set
    shape(52, 115, 1);
    convert(300.5, 0, 32 * 10 + 15 + FINE_LATENCY - 63, 1, 10);
    // return in the last fine cycle
    shape(52, 114, 1);
    shape(115, 115, 0);
    convert(300.5, 0, 32 * 10 + 15 + FINE_LATENCY - 63, 0, 10);
    // return in the second fine cycle
    shape(52, 52, 1);
    shape(53, 115, 0);
    convert(300.5, 0, 32 * 10 + 15 + FINE_LATENCY - 1, 0, 10);
    // a return counts only after a trip
    shape(52, 59, 0);
    shape(60, 69, 1);
    shape(70, 115, 0);
    convert(300.5, 0, 32 * 10 + 15 + FINE_LATENCY - 18, 0, 10);
    idle(2);

    // ZERO AND OVER RANGE
    convert(0.5, 0, 0, 0, 1);
    convert(-6.0, 0, 0, 0, 1);
    convert(-40.0, 0, 0, 1, 1);
    convert(1040.0, 0, 1023, 1, 32);
    convert(1100.0, 3, 1023, 1, 32);
    idle(2);

    // START WHILE BUSY IS IGNORED
    fork
      convert(400.5, 1, ideal(400.5), 0, 13);
      begin
        foreach (ignored_starts[i]) begin
          while (cycle != ignored_starts[i])
            @(negedge clk);
          start = 1'b1;
          @(negedge clk);
          start = 1'b0;
        end
      end
    join
    idle(3);

    // START IN THE DONE CYCLE IS TAKEN
    convert(123.5, 0, ideal(123.5), 0, 4);
    convert(876.5, 3, ideal(876.5), 0, 28);
    convert(5.5, 2, ideal(5.5), 0, 1);

    // START HELD HIGH: A NEW CONVERSION EVERY 117 CYCLES
    begin
      int first;
      first = conversions;
      dut.set_pixel(V_RESET, V_RESET - applied(600.5) * LSB);
      sh_delay = 2'd2;
      next_hold = 2;
      next_level = 600.5;
      next_code = ideal(600.5);
      next_tap = 19;
      start = 1'b1;
      idle(2 * 117 + 2);
      start = 1'b0;
      check(conversions == first + 3,
            $sformatf("%0d conversions with start held for 236 cycles, not 3",
                      conversions - first));
      while (cycle < 117)
        @(negedge clk);
      next_code = NONE;
      next_tap = NONE;
    end
    idle(3);

    // RESET IN THE MIDDLE OF A CONVERSION
    fork
      convert(200.5, 1);
      begin
        while (cycle != 60)
          @(negedge clk);
        #5 rst_n = 1'b0;
        @(negedge clk);
        #1 check_rest("on reset in cycle 60");
        idle(1);
        rst_n = 1'b1;
      end
    join
    idle(140);
    check(valid === 1'b0, "result after a reset in the middle of a conversion");
    convert(200.5, 1, ideal(200.5), 0, 7);
    idle(3);

    $display("longest conversion %.0f ns from the start edge to valid", longest_ns);
    $display("%0d conversions, %0d checks", conversions, checks);
    if (failures > PRINTED_FAILURES)
      $display("%0d more failures not printed", failures - PRINTED_FAILURES);
    $display("failures = %0d", failures);
    $display("reset_x_outputs = %0d", $countones(unknown));
    $finish;
  end

  initial begin
    #(PERIOD * 130 * MAX_CONVERSIONS);
    $display("FAIL bench time-out at %0d ns", $time);
    $fatal(1, "time-out");
  end
endmodule
