// Timed real-number model of one Thoramp column around its own sequencer.
`timescale 1ns / 1ps

module thoramp_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [4:0] ftrim,
  input  logic [1:0] sh_delay,
  output logic [9:0] code,
  output logic       valid,
  output logic       over,
  output logic       busy
);
  localparam real BOLTZMANN = 1.380649e-23;
  localparam int  MAX_POINTS = 32;

  // PIXEL
  real v_reset = 1.5;                    // column line at the reset sample
  real v_signal = 1.5;                   // column line at the signal sample

  task set_pixel(input real reset_level, input real signal_level);
    v_reset = reset_level;
    v_signal = signal_level;
  endtask

  // PARAMETERS
  // Design values, with 30 fF on P1 and 50 fF on P2 besides C_S (0.45 pF) and
  // C_H (0.5 pF); a +params file overrides any of them at time 0.
  localparam real C_S = 0.45e-12;
  localparam real C_H = 0.5e-12;
  localparam real DESIGN_TEMPERATURE = 300.15;
  real vcm1 = 1.3;
  real alpha = 0.45 / (0.45 + 0.03);     // P1 follows P2 through C_S
  real beta = 0.5 / (0.5 + 0.45 * 0.03 / 0.48 + 0.05);  // P2 follows P3 through C_H
  // Thresholds at P2 against the ideal one, V; positive trips early in the
  // coarse phase and returns late in the fine phase.
  real offset_coarse = 0.0;
  real offset_fine = 0.0;
  real coarse_settle = 0.0;              // share of the last coarse step left at the hold
  real sh_early_shift = 0.0;             // P2 shift when S_H opens with S_C, V
  real coarse_tap [0:32];
  real fine_tap [0:31][0:63];

  // Tables: S_C's injection and feedthrough on P2 against the held tap (V, V),
  // the delay of the coarse configuration and of the fine one with S_BW
  // against overdrive (V, ns).
  localparam int HOLD = 0, TRIP = 1, RETURN = 2;
  int  points [0:2] = '{2, 2, 2};
  real table_x [0:2][0:MAX_POINTS-1];
  real table_y [0:2][0:MAX_POINTS-1];

  // NOISE TERMS
  // uV rms referred to P2, named as the noise bench prints them. Design values
  // draw the kT/C of C_S and C_H alone.
  localparam int NOISE_RECORDS = 12;
  real ktc_cs_uv = 0.0;                  // C_S, both S_R openings together
  real ktc_p2_uv = 0.0;                  // P2 as S_C opens
  real autozero_uv = 0.0;                // C_D as S_A opens
  real chain_uv = 0.0;                   // each fine sample
  real low_band_uv = 0.0;                // once a conversion
  real vcm1_uv = 0.0;                    // both S_R openings, S_A and the fine phase
  real held_line_uv = 0.0;               // coarse line as S_C opens
  real frozen_fine_uv = 0.0;             // fine line as S_C opens
  real autozero_line_uv = 0.0;           // both lines as S_A opens
  real fine_line_uv = 0.0;               // each fine sample
  real input_noise_uv = 0.0;             // the bench's total
  real fine_correlation = 0.0;           // chain samples 50 ns apart
  int  noise_records = 0;

  int  seed = 1;
  bit  noise = 1'b1;

  function automatic real design_coarse_tap(input int k);
    return 1.5 - k * (1.0 / 32.0);
  endfunction

  // The fine string spans 64 steps of 1/beta LSB at mid-trim, 0.77 % a code,
  // and rests at tap 48 near the middle of the coarse range.
  function automatic real design_fine_tap(input int code, input int t);
    real step;
    step = (1.0 / 1024.0) * (1.05 + 0.0077 * code);
    return 1.0 + (48 - t) * step;
  endfunction

  function automatic real terms_total();
    return $sqrt(ktc_cs_uv ** 2 + ktc_p2_uv ** 2 + autozero_uv ** 2 + chain_uv ** 2 + low_band_uv ** 2
                 + vcm1_uv ** 2 + held_line_uv ** 2 + frozen_fine_uv ** 2 + autozero_line_uv ** 2
                 + fine_line_uv ** 2);
  endfunction

  initial begin
    ktc_cs_uv = 1e6 * $sqrt(2.0 * BOLTZMANN * DESIGN_TEMPERATURE / (alpha * C_S));
    ktc_p2_uv = 1e6 * $sqrt(BOLTZMANN * DESIGN_TEMPERATURE * beta / C_H);
    input_noise_uv = terms_total();
    for (int k = 0; k <= 32; k++)
      coarse_tap[k] = design_coarse_tap(k);
    for (int code = 0; code < 32; code++)
      for (int t = 0; t < 64; t++)
        fine_tap[code][t] = design_fine_tap(code, t);
    table_x[HOLD][0] = 0.5;      table_y[HOLD][0] = 0.0;
    table_x[HOLD][1] = 1.5;      table_y[HOLD][1] = 0.0;
    table_x[TRIP][0] = 1e-3;     table_y[TRIP][0] = 20.0;
    table_x[TRIP][1] = 16e-3;    table_y[TRIP][1] = 9.0;
    table_x[RETURN][0] = 0.25e-3; table_y[RETURN][0] = 60.0;
    table_x[RETURN][1] = 4e-3;   table_y[RETURN][1] = 30.0;
  end

  // PARAMETER FILE
  // One record a line: a name and its numbers, '#' starts a comment.
  //   alpha A | beta B | vcm1 V
  //   offset_coarse V | offset_fine V | coarse_settle S | sh_early_shift V
  //   coarse_tap K V | fine_tap FTRIM T V
  //   hold LEVEL SHIFT | trip OVERDRIVE NS | return OVERDRIVE NS
  //   the noise terms (uV), input_noise_uv (uV) and fine_correlation, all or none
  // hold, trip and return are tables in rising order; the first record of a
  // table replaces its design values.
  string params_file;

  function automatic bit is_noise_record(input string name);
    return name == "ktc_cs_uv" || name == "ktc_p2_uv" || name == "autozero_uv" || name == "chain_uv"
        || name == "low_band_uv" || name == "vcm1_uv" || name == "held_line_uv"
        || name == "frozen_fine_uv" || name == "autozero_line_uv" || name == "fine_line_uv"
        || name == "input_noise_uv" || name == "fine_correlation";
  endfunction

  function automatic bit is_scalar(input string name);
    return name == "alpha" || name == "beta" || name == "vcm1" || name == "offset_coarse"
        || name == "offset_fine" || name == "coarse_settle" || name == "sh_early_shift"
        || is_noise_record(name);
  endfunction

  task automatic set_scalar(input string name, input real value);
    if (is_noise_record(name)) noise_records++;
    if (name == "alpha") alpha = value;
    else if (name == "beta") beta = value;
    else if (name == "vcm1") vcm1 = value;
    else if (name == "offset_coarse") offset_coarse = value;
    else if (name == "offset_fine") offset_fine = value;
    else if (name == "coarse_settle") coarse_settle = value;
    else if (name == "sh_early_shift") sh_early_shift = value;
    else if (name == "ktc_cs_uv") ktc_cs_uv = value;
    else if (name == "ktc_p2_uv") ktc_p2_uv = value;
    else if (name == "autozero_uv") autozero_uv = value;
    else if (name == "chain_uv") chain_uv = value;
    else if (name == "low_band_uv") low_band_uv = value;
    else if (name == "vcm1_uv") vcm1_uv = value;
    else if (name == "held_line_uv") held_line_uv = value;
    else if (name == "frozen_fine_uv") frozen_fine_uv = value;
    else if (name == "autozero_line_uv") autozero_line_uv = value;
    else if (name == "fine_line_uv") fine_line_uv = value;
    else if (name == "input_noise_uv") input_noise_uv = value;
    else fine_correlation = value;
  endtask

  // Icarus compares strings in a case statement wrongly, so records are told
  // apart with if and ==.
  task automatic read_params(input string file_name);
    int fd, status, line_number, index, sub_index, which, coarse_count, fine_count;
    string line, name;
    real value, first, second;
    bit seen [0:2];
    fd = $fopen(file_name, "r");
    if (fd == 0)
      $fatal(1, "thoramp_model: cannot open parameter file %s", file_name);
    line_number = 0;
    coarse_count = 0;
    fine_count = 0;
    while (!$feof(fd)) begin
      line = "";
      status = $fgets(line, fd);
      if (status == 0)
        break;
      line_number++;
      name = "";
      status = $sscanf(line, "%s", name);
      if (status < 1 || name.len() == 0 || name.substr(0, 0) == "#")
        continue;

      if (is_scalar(name)) begin
        if ($sscanf(line, "%s %f", name, value) != 2)
          $fatal(1, "thoramp_model: %s line %0d: no value for %s", file_name, line_number, name);
        set_scalar(name, value);
      end else if (name == "coarse_tap") begin
        if ($sscanf(line, "%s %d %f", name, index, value) != 3 || index < 0 || index > 32)
          $fatal(1, "thoramp_model: %s line %0d: bad coarse_tap", file_name, line_number);
        coarse_tap[index] = value;
        coarse_count++;
      end else if (name == "fine_tap") begin
        if ($sscanf(line, "%s %d %d %f", name, index, sub_index, value) != 4
            || index < 0 || index > 31 || sub_index < 0 || sub_index > 63)
          $fatal(1, "thoramp_model: %s line %0d: bad fine_tap", file_name, line_number);
        fine_tap[index][sub_index] = value;
        fine_count++;
      end else if (name == "hold" || name == "trip" || name == "return") begin
        if ($sscanf(line, "%s %f %f", name, first, second) != 3)
          $fatal(1, "thoramp_model: %s line %0d: bad %s", file_name, line_number, name);
        which = name == "hold" ? HOLD : name == "trip" ? TRIP : RETURN;
        if (!seen[which])
          points[which] = 0;
        seen[which] = 1'b1;
        if (points[which] == MAX_POINTS)
          $fatal(1, "thoramp_model: %s: too many %s points", file_name, name);
        if (points[which] > 0 && first <= table_x[which][points[which] - 1])
          $fatal(1, "thoramp_model: %s line %0d: %s not in rising order", file_name, line_number, name);
        if (which != HOLD && (first <= 0.0 || second <= 0.0))
          $fatal(1, "thoramp_model: %s line %0d: %s needs positive values", file_name, line_number, name);
        table_x[which][points[which]] = first;
        table_y[which][points[which]] = second;
        points[which]++;
      end else begin
        $fatal(1, "thoramp_model: %s line %0d: unknown record %s", file_name, line_number, name);
      end
    end
    $fclose(fd);

    // a partial tap set would mix measured and design taps
    if (coarse_count != 0 && coarse_count != 33 || fine_count != 0 && fine_count != 32 * 64)
      $fatal(1, "thoramp_model: %s: %0d coarse and %0d fine taps, 33 and 2048 expected",
             file_name, coarse_count, fine_count);
    if (points[HOLD] < 1 || points[TRIP] < 2 || points[RETURN] < 2)
      $fatal(1, "thoramp_model: %s: the hold table needs a point, trip and return two", file_name);
    if (alpha <= 0.0 || beta <= 0.0)
      $fatal(1, "thoramp_model: %s: alpha and beta must be positive", file_name);

    // a file without noise records serves conversions with the noise off
    if (noise_records != 0 && noise_records != NOISE_RECORDS)
      $fatal(1, "thoramp_model: %s: %0d noise records, %0d expected", file_name, noise_records,
             NOISE_RECORDS);
    if (noise_records != 0 && (input_noise_uv - terms_total() > 0.002 * input_noise_uv
                               || terms_total() - input_noise_uv > 0.002 * input_noise_uv))
      $fatal(1, "thoramp_model: %s: input_noise_uv %f is not the terms' root-sum-square %f",
             file_name, input_noise_uv, terms_total());
    if (fine_correlation <= -1.0 || fine_correlation >= 1.0)
      $fatal(1, "thoramp_model: %s: fine_correlation must lie within -1 and 1", file_name);
  endtask

  initial begin
    int noise_value;
    #0;
    if ($value$plusargs("params=%s", params_file))
      read_params(params_file);
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    if ($value$plusargs("noise=%d", noise_value))
      noise = noise_value != 0;
    if (noise && params_file.len() != 0 && noise_records == 0)
      $fatal(1, "thoramp_model: %s has no noise terms; convert with +noise=0", params_file);
  end

  // TABLE LOOK-UP
  function automatic real interpolate(input int which, input real x);
    int i, n;
    n = points[which];
    if (n == 1 || x <= table_x[which][0])
      return table_y[which][0];
    if (x >= table_x[which][n-1])
      return table_y[which][n-1];
    for (i = 1; i < n - 1 && x > table_x[which][i]; i++);
    return table_y[which][i-1] + (table_y[which][i] - table_y[which][i-1])
           * (x - table_x[which][i-1]) / (table_x[which][i] - table_x[which][i-1]);
  endfunction

  // Delay against overdrive is interpolated in log-log; below the smallest
  // overdrive it is extrapolated along the first segment, up to 2 us, and above
  // the largest it stays at the last point.
  function automatic real delay_ns(input int which, input real overdrive);
    real log_x, slope, result;
    int i, n;
    n = points[which];
    if (overdrive >= table_x[which][n-1])
      return table_y[which][n-1];
    log_x = $ln(overdrive > 1e-9 ? overdrive : 1e-9);
    if (overdrive <= table_x[which][0])
      i = 1;
    else
      for (i = 1; i < n - 1 && overdrive > table_x[which][i]; i++);
    slope = ($ln(table_y[which][i]) - $ln(table_y[which][i-1]))
            / ($ln(table_x[which][i]) - $ln(table_x[which][i-1]));
    result = $exp($ln(table_y[which][i-1]) + slope * (log_x - $ln(table_x[which][i-1])));
    return result > 2000.0 ? 2000.0 : result;
  endfunction

  function automatic int binary(input logic [5:0] gray_code);
    logic [5:0] bits;
    bits[5] = gray_code[5];
    for (int i = 4; i >= 0; i--)
      bits[i] = bits[i + 1] ^ gray_code[i];
    return int'(bits);
  endfunction

  function automatic real normal();
    return noise ? $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
  endfunction

  // one sample of a term of sigma_uv at P2, in volts
  function automatic real draw(input real sigma_uv);
    return 1e-6 * sigma_uv * normal();
  endfunction

  // SEQUENCER
  logic comp = 1'b0;
  logic px_rs, px_rst, px_tx, s_s, s_r, s_a, s_c, s_h, s_bw;
  logic [5:0] cg, fg;

  thoramp_seq sequencer (
    .clk, .rst_n, .start, .sh_delay, .comp, .busy, .px_rs, .px_rst, .px_tx,
    .s_s, .s_r, .s_a, .s_c, .s_h, .s_bw, .cg, .fg, .code, .valid, .over
  );

  // LINES
  real vrc, vrc_previous, vrf;
  real pix;
  logic transferred = 1'b0;              // the line carries the signal from the transfer to the next reset

  always @(posedge px_rst or posedge px_tx)
    transferred = px_tx;

  always @*
    pix = transferred ? v_signal : v_reset;

  // NODES
  // P1 floats behind C_S, P2 between C_S and C_H, P3 below C_H.
  real p1 = 1.3, p2 = 1.5, p3 = 1.0;
  real p1_zero = 1.3;                    // P1 at which the chain sits at its stored zero
  logic s_s_was = 1'b0, s_r_was = 1'b0, s_c_was = 1'b0, s_h_was = 1'b0, s_a_was = 1'b0;
  real s_c_opened_at = -1.0;
  real low_band = 0.0;                   // stages after C_D, this conversion, V at P2

  task automatic update_nodes();
    real p2_new, p3_new;
    p3_new = s_h ? vrf : p3;

    // S_C opening: the line as it stands at the decision, then the shift that
    // S_C's charge and the line's later travel to tap 32 leave on P2, and what
    // the opening freezes: P2's kT/C, the coarse line and the fine line behind
    // C_H. A move of P3 in the same instant comes after the hold, because the
    // switch is far faster than the fine line, and reaches P2 through beta. At
    // the end of the reset sample S_A opens in the same instant and P2 is loaded
    // again before it counts, so nothing is added there.
    if (s_s)
      p2_new = pix;
    else if (s_c)
      p2_new = vrc;
    else if (s_c_was && !s_a_was) begin
      p2_new = vrc + (vrc_previous - vrc) * coarse_settle + interpolate(HOLD, vrc)
               + draw(ktc_p2_uv) + draw(held_line_uv) + draw(frozen_fine_uv) + beta * (p3_new - p3);
      s_c_opened_at = $realtime;
    end else
      p2_new = p2 + beta * (p3_new - p3);

    // S_H opening with S_C in the same instant moves the held charge
    if (s_h_was && !s_h && s_c_opened_at == $realtime)
      p2_new = p2_new + sh_early_shift;

    // S_R opening: half of C_S's kT/C variance and a quarter of vcm1's, each time
    if (s_r)
      p1 = vcm1;
    else if (s_r_was)
      p1 = vcm1 + alpha * (draw(ktc_cs_uv / $sqrt(2.0)) + draw(vcm1_uv / 2.0) + p2_new - p2);
    else
      p1 = p1 + alpha * (p2_new - p2);

    // S_A opening: C_D's charge, both lines and a quarter of vcm1's variance go
    // into the stored zero
    if (s_a)
      p1_zero = p1;
    else if (s_a_was)
      p1_zero = p1_zero + alpha * (draw(autozero_uv) + draw(autozero_line_uv) + draw(vcm1_uv / 2.0));

    // S_A closing starts a conversion, whose low band stays as one offset
    if (s_a && !s_a_was)
      low_band = draw(low_band_uv);

    p2 = p2_new;
    p3 = p3_new;
    s_s_was = s_s;
    s_r_was = s_r;
    s_c_was = s_c;
    s_h_was = s_h;
    s_a_was = s_a;
  endtask

  // FINE SAMPLES
  // The chain and the fine line take a new sample on each fine step, correlated
  // with the one before by fine_correlation, so each keeps its variance. vcm1's
  // share is drawn once as the fine phase starts, because the pin's noise rolls
  // off at 1 MHz.
  real chain_sample = 0.0, fine_line_sample = 0.0, vcm1_fine = 0.0;   // V at P2
  logic s_bw_was = 1'b0;
  logic [5:0] fg_was = '0;

  task automatic update_fine_noise();
    real fresh;
    fresh = $sqrt(1.0 - fine_correlation ** 2);
    if (s_bw && !s_bw_was) begin
      chain_sample = draw(chain_uv);
      fine_line_sample = draw(fine_line_uv);
      vcm1_fine = draw(vcm1_uv / 2.0);
    end else if (s_bw && fg != fg_was) begin
      chain_sample = fine_correlation * chain_sample + fresh * draw(chain_uv);
      fine_line_sample = fine_correlation * fine_line_sample + fresh * draw(fine_line_uv);
    end
    s_bw_was = s_bw;
    fg_was = fg;
  endtask

  // COMPARATOR
  // The input referred to P2 is compared with the phase's threshold, and the
  // output follows after the delay for its overdrive. More overdrive before the
  // output moves can only bring the change forward; a reversal cancels it.
  real  pending_at = -1.0;               // time of the next output change, or -1
  int   pending_id = 0;                  // the one timed change that may still land

  // A timed change of the output. A later call or a reversal moves pending_id
  // on, and the change it leaves behind lands on nothing.
  task automatic schedule(input int id, input real wait_ns, input logic state);
    fork
      begin
        #(wait_ns);
        if (id == pending_id) begin
          comp = state;
          pending_at = -1.0;
        end
      end
    join_none
  endtask

  task automatic update_comparator();
    real input_level, overdrive, at;
    logic target;
    input_level = (p1 - p1_zero) / alpha - (s_bw ? offset_fine : offset_coarse) + low_band
                  + (s_bw ? chain_sample + fine_line_sample + vcm1_fine : 0.0);
    target = input_level < 0.0;
    overdrive = input_level < 0.0 ? -input_level : input_level;
    if (target == comp) begin
      if (pending_at >= 0.0) begin
        pending_at = -1.0;
        pending_id++;
      end
      return;
    end
    at = $realtime + (s_bw ? delay_ns(RETURN, overdrive) : delay_ns(TRIP, overdrive));
    if (pending_at < 0.0 || at < pending_at) begin
      pending_at = at;
      pending_id++;
      schedule(pending_id, at - $realtime, target);
    end
  endtask

  // EVENTS
  // Every change at one instant is taken together 1 ps later, because S_C and
  // S_H can open on the same edge and their order matters. Lines take their tap
  // at once; the ramp buffers' settling enters through the comparator's delay,
  // which is measured from the step, and through coarse_settle.
  always begin
    @(cg, fg, ftrim, s_s, s_r, s_c, s_h, s_a, s_bw, transferred);
    #0.001;
    if ((^{cg, fg, ftrim, s_s, s_r, s_c, s_h, s_a, s_bw}) !== 1'bx) begin
      if (coarse_tap[binary(cg)] != vrc) begin
        vrc_previous = vrc;
        vrc = coarse_tap[binary(cg)];
      end
      vrf = fine_tap[ftrim][binary(fg)];
      update_nodes();
      update_fine_noise();
      update_comparator();
    end
  end
endmodule
