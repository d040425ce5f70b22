// Conversion sequencer of the Thoramp column ADC, split into a shared part and a column part.
`timescale 1ns / 1ps

// SHARED PART

module thoramp_seq_shared (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  output logic       busy,
  output logic       px_rs,
  output logic       px_rst,
  output logic       px_tx,
  output logic       s_s,
  output logic       s_r,
  output logic       s_a,
  output logic       sc_load,
  output logic       coarse,
  output logic       fine,
  output logic       done,
  output logic [5:0] cg,
  output logic [5:0] fg
);
  localparam int LAST_CYCLE = 116;
  localparam int COARSE_FIRST = 20;
  localparam int FINE_FIRST = 52;
  localparam int FINE_REST_TAP = 48;
  localparam int COARSE_LAST_TAP = 32;

  function automatic logic [5:0] gray(input int value);
    logic [5:0] bits;
    bits = 6'(value);
    return bits ^ (bits >> 1);
  endfunction

  function automatic logic in_range(input int cycle, input int first, input int last);
    return cycle >= first && cycle <= last;
  endfunction

  logic [6:0] cycle;
  logic [6:0] cycle_next;
  logic       running_next;

  // next cycle
  // A start in the done cycle is taken, so conversions can follow each other every 117 cycles.
  always_comb begin
    running_next = 1'b0;
    cycle_next   = cycle;
    if (start && (!busy || done)) begin
      running_next = 1'b1;
      cycle_next   = '0;
    end else if (busy && !done) begin
      running_next = 1'b1;
      cycle_next   = cycle + 7'd1;
    end
  end

  // registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle   <= '0;
      busy    <= 1'b0;
      px_rs   <= 1'b0;
      px_rst  <= 1'b0;
      px_tx   <= 1'b0;
      s_s     <= 1'b0;
      s_r     <= 1'b0;
      s_a     <= 1'b0;
      sc_load <= 1'b0;
      coarse  <= 1'b0;
      fine    <= 1'b0;
      done    <= 1'b0;
      cg      <= gray(0);
      fg      <= gray(FINE_REST_TAP);
    end else begin
      cycle   <= cycle_next;
      busy    <= running_next;
      // Row select falls with S_S, one cycle after the signal sample, so the column line has
      // come down before S_C closes in cycle 19. A line still falling after a decision at tap 1
      // couples into the floating P2 and reads about 3.5 LSB low.
      px_rs   <= running_next && in_range(cycle_next, 0, 17);
      px_rst  <= running_next && in_range(cycle_next, 1, 2);
      px_tx   <= running_next && in_range(cycle_next, 12, 13);
      s_s     <= running_next && (in_range(cycle_next, 0, 4) || in_range(cycle_next, 11, 17));
      s_r     <= running_next && (in_range(cycle_next, 0, 3) || in_range(cycle_next, 11, 16));
      s_a     <= running_next && in_range(cycle_next, 0, 9);
      // sc_load overlaps the first coarse cycle, so S_C does not glitch open as coarse rises.
      sc_load <= running_next && (in_range(cycle_next, 6, 9) || in_range(cycle_next, 19, 20));
      coarse  <= running_next && in_range(cycle_next, COARSE_FIRST, FINE_FIRST - 1);
      fine    <= running_next && in_range(cycle_next, FINE_FIRST, LAST_CYCLE - 1);
      done    <= running_next && cycle_next == LAST_CYCLE;

      // The coarse line stays on tap 32 through the fine phase, so it does not move while
      // S_C opens at the end of the coarse phase, nor couple into P2 while the code forms.
      if (running_next && in_range(cycle_next, COARSE_FIRST, FINE_FIRST - 1))
        cg <= gray(cycle_next - (COARSE_FIRST - 1));
      else if (running_next && in_range(cycle_next, FINE_FIRST, LAST_CYCLE - 1))
        cg <= gray(COARSE_LAST_TAP);
      else
        cg <= gray(0);

      if (running_next && in_range(cycle_next, FINE_FIRST, LAST_CYCLE - 1))
        fg <= gray(63 - (cycle_next - FINE_FIRST));
      else
        fg <= gray(FINE_REST_TAP);
    end
  end
endmodule

// COLUMN PART

module thoramp_seq_column (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,
  input  logic       sc_load,
  input  logic       coarse,
  input  logic       fine,
  input  logic       done,
  input  logic [5:0] cg,
  input  logic [5:0] fg,
  input  logic [1:0] sh_delay,
  output logic       s_c,
  output logic       s_h,
  output logic       s_bw,
  output logic [9:0] code,
  output logic       valid,
  output logic       over
);
  localparam int FINE_LATENCY = 1;       // cycles of comparator delay in the fine phase
  localparam logic [5:0] LAST_TAP = 6'b110000;  // gray(32), cycle 51

  function automatic logic [5:0] binary(input logic [5:0] code_gray);
    logic [5:0] bits;
    bits[5] = code_gray[5];
    for (int i = 4; i >= 0; i--)
      bits[i] = bits[i + 1] ^ code_gray[i];
    return bits;
  endfunction

  logic       comp_q;
  logic       decided;
  logic [5:0] coarse_tap;                // gray
  logic       tripped;
  logic       returned;
  logic [5:0] fine_tap;                  // gray
  logic [1:0] age;

  // COMPARATOR REGISTER
  // The only flop on the asynchronous comparator. Every other use of comp_q is registered
  // half a cycle later, or is a switch that opens on it. Samples outside the coarse and
  // fine phases read as untripped.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      comp_q <= 1'b0;
    else
      comp_q <= comp && (coarse || fine);
  end

  // COARSE DECISION
  // load clears the state before each phase of sampling; cg is gray(0) then, so the tap
  // clears with it.
  logic load;
  logic coarse_enable;
  logic coarse_clk;

  assign load          = sc_load && !coarse;
  assign coarse_enable = load || (coarse && comp_q && !decided);

  sg13g2_slgcp_1 coarse_gate (.GCLK(coarse_clk), .GATE(coarse_enable), .CLK(clk), .SCE(1'b0));

  always_ff @(posedge coarse_clk or negedge rst_n) begin
    if (!rst_n) begin
      decided    <= 1'b0;
      coarse_tap <= '0;
    end else begin
      decided    <= !load;
      coarse_tap <= cg;
    end
  end

  // FINE DECISION
  // A return counts only after a trip in the fine phase. The tap is loaded at the trip too,
  // and the return overwrites it.
  logic fine_enable;
  logic fine_clk;

  assign fine_enable = load || (fine && !returned && (comp_q != tripped));

  sg13g2_slgcp_1 fine_gate (.GCLK(fine_clk), .GATE(fine_enable), .CLK(clk), .SCE(1'b0));

  always_ff @(posedge fine_clk or negedge rst_n) begin
    if (!rst_n) begin
      tripped  <= 1'b0;
      returned <= 1'b0;
      fine_tap <= '0;
    end else begin
      tripped  <= !load;
      returned <= !load && tripped;
      fine_tap <= fg;
    end
  end

  // HOLD SWITCH TIMING
  // age counts falling edges since the decision, so S_H opens on a falling edge like S_C.
  // It is forced to its end count in cycle 51, which clamps S_H into the coarse phase.
  logic clk_n;
  logic age_enable;
  logic age_clk;
  logic last_coarse;

  assign clk_n       = !clk;
  assign last_coarse = coarse && cg == LAST_TAP;
  assign age_enable  = load || last_coarse || (decided && age != 2'd3);

  sg13g2_slgcp_1 age_gate (.GCLK(age_clk), .GATE(age_enable), .CLK(clk_n), .SCE(1'b0));

  always_ff @(posedge age_clk or negedge rst_n) begin
    if (!rst_n)
      age <= '0;
    else if (load)
      age <= '0;
    else if (last_coarse)
      age <= 2'd3;
    else
      age <= age + 2'd1;
  end

  // SWITCHES
  // With no decision by the falling edge of cycle 51, the column holds tap 32 at
  // that edge as if it had decided there, so the last codes below full scale see
  // the same S_C and S_H edges whether the comparator was on time or not.
  logic decision;
  logic held;

  assign decision = decided || (coarse && comp_q);
  assign held     = decision || (last_coarse && age == 2'd3);
  assign s_c      = (sc_load && !(coarse && comp_q)) || (coarse && !held);
  assign s_h      = !(coarse && held && age >= sh_delay);
  assign s_bw     = fine;

  // CODE
  logic        [5:0]  coarse_k;
  logic        [5:0]  fine_j;
  logic signed [11:0] sum;
  logic        [9:0]  code_next;
  logic               over_next;

  always_comb begin
    coarse_k = decided ? binary(coarse_tap) : 6'd32;
    if (!tripped)
      fine_j = 6'd0;
    else if (!returned)
      fine_j = 6'd63;
    else
      fine_j = 6'd63 - binary(fine_tap);

    sum = 12'(32 * int'(coarse_k) + 15 + FINE_LATENCY - int'(fine_j));

    over_next = !returned || sum > 12'sd1023;
    if (sum < 0)
      code_next = '0;
    else if (sum > 12'sd1023)
      code_next = 10'd1023;
    else
      code_next = sum[9:0];
  end

  // RESULT REGISTER
  // Loaded at the end of the done cycle and again one edge later, with the same state.
  logic result_enable;
  logic result_clk;

  assign result_enable = done || valid;

  sg13g2_slgcp_1 result_gate (.GCLK(result_clk), .GATE(result_enable), .CLK(clk), .SCE(1'b0));

  always_ff @(posedge result_clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= '0;
      over  <= 1'b0;
      valid <= 1'b0;
    end else begin
      code  <= code_next;
      over  <= over_next;
      valid <= done;
    end
  end
endmodule

// SEQUENCER

module thoramp_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [1:0] sh_delay,
  input  logic       comp,
  output logic       busy,
  output logic       px_rs,
  output logic       px_rst,
  output logic       px_tx,
  output logic       s_s,
  output logic       s_r,
  output logic       s_a,
  output logic       s_c,
  output logic       s_h,
  output logic       s_bw,
  output logic [5:0] cg,
  output logic [5:0] fg,
  output logic [9:0] code,
  output logic       valid,
  output logic       over
);
  logic sc_load;
  logic coarse;
  logic fine;
  logic done;

  thoramp_seq_shared shared (
    .clk, .rst_n, .start, .busy, .px_rs, .px_rst, .px_tx, .s_s, .s_r, .s_a,
    .sc_load, .coarse, .fine, .done, .cg, .fg
  );

  thoramp_seq_column column (
    .clk, .rst_n, .comp, .sc_load, .coarse, .fine, .done, .cg, .fg, .sh_delay,
    .s_c, .s_h, .s_bw, .code, .valid, .over
  );
endmodule
