`timescale 1ps / 1fs

// Every tick advances the model by exactly lo_period/STEPS, with rf and vdd sampled at the end of the step,
// so that the LO phase never drifts with the simulator's time unit. +params=FILE names the block-run parameters.
module carmix_channel #(
  parameter int STEPS = 256
) (
  input  logic tick,
  input  real  rf,
  input  logic narrow,
  input  real  vdd,
  output real  out_i,
  output real  out_q
);

  localparam int LINES = 8;
  localparam int CELLS = 6;

  // cells in the order im45, i0, ip45, q45, q90, q135, with the lines of their quads (+, -)
  localparam int PLUS_LINE[CELLS] = '{7, 0, 1, 1, 2, 3};
  localparam int MINUS_LINE[CELLS] = '{3, 4, 5, 5, 6, 7};
  localparam string CELL_NAME[CELLS] = '{"im45", "i0", "ip45", "q45", "q90", "q135"};

  // block-run parameters
  real lo_hz;
  real supply;
  real in_div;
  real gm_unit;
  real weight[CELLS];
  real rise[LINES];
  real duty[LINES];
  real zt[2];
  real a1[2];
  real a2[2];
  real supply_i[2];
  real supply_q[2];
  real slope_i[2];
  real slope_q[2];

  real period;
  real step;
  real cell_gm[CELLS];
  real line_start[LINES];
  real line_width[LINES];

  // biquad coefficients of each range, bilinear with no prewarping (the poles sit far below the step rate)
  real b0[2], b1[2], b2[2], d1[2], d2[2];

  task automatic load(input string path);
    int fd;
    int count;
    string name;
    real value;
    bit missing;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "carmix_channel: cannot open %s", path);
    lo_hz = -1;
    supply = -1;
    in_div = -1;
    gm_unit = -1;
    for (int k = 0; k < 2; k++) begin
      zt[k] = -1;
      a1[k] = -1;
      a2[k] = -1;
      supply_i[k] = 0;
      supply_q[k] = 0;
      slope_i[k] = 0;
      slope_q[k] = 0;
    end
    for (int k = 0; k < CELLS; k++) weight[k] = -1;
    for (int k = 0; k < LINES; k++) begin
      rise[k] = 0;
      duty[k] = -1;
    end

    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count != 2) begin
        if (!$feof(fd)) $fatal(1, "carmix_channel: unreadable line in %s", path);
        break;
      end
      case (name)
        "lo_hz": lo_hz = value;
        "vdd": supply = value;
        "in_div": in_div = value;
        "gm_unit_s": gm_unit = value;
        "zt_wide_ohm": zt[0] = value;
        "zt_narrow_ohm": zt[1] = value;
        "a1_wide_s": a1[0] = value;
        "a1_narrow_s": a1[1] = value;
        "a2_wide_s2": a2[0] = value;
        "a2_narrow_s2": a2[1] = value;
        "supply_i_wide": supply_i[0] = value;
        "supply_i_narrow": supply_i[1] = value;
        "supply_q_wide": supply_q[0] = value;
        "supply_q_narrow": supply_q[1] = value;
        "supply_slope_i_wide_s": slope_i[0] = value;
        "supply_slope_i_narrow_s": slope_i[1] = value;
        "supply_slope_q_wide_s": slope_q[0] = value;
        "supply_slope_q_narrow_s": slope_q[1] = value;
        default: begin
          bit found;
          found = 0;
          for (int k = 0; k < CELLS; k++)
            if (name == {"weight_", CELL_NAME[k]}) begin
              weight[k] = value;
              found = 1;
            end
          for (int k = 0; k < LINES; k++) begin
            if (name == $sformatf("rise_s_%0d", k)) begin
              rise[k] = value;
              found = 1;
            end
            if (name == $sformatf("duty_%0d", k)) begin
              duty[k] = value;
              found = 1;
            end
          end
          if (!found) $fatal(1, "carmix_channel: unknown parameter %s in %s", name, path);
        end
      endcase
    end
    $fclose(fd);

    missing = (lo_hz <= 0) || (supply <= 0) || (in_div <= 0) || (gm_unit <= 0);
    for (int k = 0; k < 2; k++) missing |= (zt[k] <= 0) || (a1[k] < 0) || (a2[k] < 0);
    for (int k = 0; k < CELLS; k++) missing |= weight[k] <= 0;
    for (int k = 0; k < LINES; k++) missing |= (duty[k] <= 0) || (duty[k] >= 1);
    if (missing) $fatal(1, "carmix_channel: %s lacks a parameter or holds one out of range", path);
  endtask

  function automatic void prepare();
    real k2;
    real k1;
    real d0;

    period = 1.0 / lo_hz;
    step = period / STEPS;
    for (int k = 0; k < CELLS; k++) cell_gm[k] = gm_unit * weight[k];
    for (int k = 0; k < LINES; k++) begin
      line_start[k] = k * period / LINES + rise[k];
      line_width[k] = duty[k] * period;
    end

    // H(s) = zt / (1 + a1 s + a2 s^2), s = (2/step)(1 - 1/z)/(1 + 1/z)
    for (int r = 0; r < 2; r++) begin
      k1 = a1[r] * 2.0 / step;
      k2 = a2[r] * 4.0 / (step * step);
      d0 = 1.0 + k1 + k2;
      b0[r] = zt[r] / d0;
      b1[r] = 2.0 * zt[r] / d0;
      b2[r] = zt[r] / d0;
      d1[r] = (2.0 - 2.0 * k2) / d0;
      d2[r] = (1.0 - k1 + k2) / d0;
    end
  endfunction

  // time that a line is high within [t0, t0 + step], and its first moment about t0
  task automatic overlap(input real start, input real width, input real t0, output real length, output real moment);
    real phase;
    real low;
    real high;

    length = 0;
    moment = 0;
    phase = t0 - start;
    phase = phase - period * $floor(phase / period);
    for (int turn = 0; turn < 2; turn++) begin
      low = (phase > turn * period) ? phase : turn * period;
      high = (phase + step < turn * period + width) ? phase + step : turn * period + width;
      if (high > low) begin
        length += high - low;
        moment += (high - low) * ((low + high) / 2 - phase);
      end
    end
  endtask

  longint steps_done;
  real time_s;
  real rf_last;
  real delta_last;
  real line_charge[LINES];
  real current_i;
  real current_q;
  real state_i[2];
  real state_q[2];
  bit range_now;

  initial begin
    string path;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "carmix_channel: no +params=FILE");
    load(path);
    prepare();
    steps_done = 0;
    time_s = 0;
    rf_last = 0;
    delta_last = 0;
    state_i = '{0, 0};
    state_q = '{0, 0};
    out_i = 0;
    out_q = 0;
  end

  always @(posedge tick) begin
    real length;
    real moment;
    real drive_i;
    real drive_q;
    real delta;

    // each line's share of the rf charge, rf taken as linear across the step
    for (int line = 0; line < LINES; line++) begin
      overlap(line_start[line], line_width[line], time_s, length, moment);
      line_charge[line] = length * rf_last + (rf - rf_last) * moment / step;
    end

    // quads into the two baseband sums
    current_i = 0;
    current_q = 0;
    for (int index = 0; index < CELLS; index++) begin
      real charge;
      charge = cell_gm[index] * in_div * (line_charge[PLUS_LINE[index]] - line_charge[MINUS_LINE[index]]);
      if (index < 3) current_i += charge / step;
      else current_q += charge / step;
    end

    // transimpedance with the range's poles; the supply couples as a conductance and a capacitance,
    // referred to the transimpedance's input
    range_now = narrow;
    delta = vdd - supply;
    drive_i = current_i + (supply_i[range_now] * delta + slope_i[range_now] * (delta - delta_last) / step) / zt[range_now];
    drive_q = current_q + (supply_q[range_now] * delta + slope_q[range_now] * (delta - delta_last) / step) / zt[range_now];
    out_i = b0[range_now] * drive_i + state_i[0];
    state_i[0] = b1[range_now] * drive_i - d1[range_now] * out_i + state_i[1];
    state_i[1] = b2[range_now] * drive_i - d2[range_now] * out_i;
    out_q = b0[range_now] * drive_q + state_q[0];
    state_q[0] = b1[range_now] * drive_q - d1[range_now] * out_q + state_q[1];
    state_q[1] = b2[range_now] * drive_q - d2[range_now] * out_q;

    rf_last = rf;
    delta_last = delta;
    steps_done++;
    time_s = steps_done * step;
  end

endmodule
