`timescale 1ps / 1fs

module carmix_channel_tb;

  localparam int MAX_TONES = 16;

  logic tick = 0;
  logic narrow = 0;
  real rf = 0;
  real vdd;
  real out_i;
  real out_q;

  carmix_channel channel (.tick(tick), .rf(rf), .narrow(narrow), .vdd(vdd), .out_i(out_i), .out_q(out_q));

  real tone_hz[MAX_TONES];
  real tone_amp[MAX_TONES];
  real tone_deg[MAX_TONES];
  int tones;

  task automatic read_tones(input string path);
    int fd;
    int count;
    real hz;
    real amp;
    real deg;

    tones = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "carmix_channel_tb: cannot open %s", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%f %f %f\n", hz, amp, deg);
      if (count != 3) begin
        if (!$feof(fd)) $fatal(1, "carmix_channel_tb: unreadable line in %s", path);
        break;
      end
      if (tones == MAX_TONES) $fatal(1, "carmix_channel_tb: more than %0d tones in %s", MAX_TONES, path);
      tone_hz[tones] = hz;
      tone_amp[tones] = amp;
      tone_deg[tones] = deg;
      tones++;
    end
    $fclose(fd);
  endtask

  // square wave about the mean, linear edges centred on the ideal switching times
  function automatic real ripple_at(input real t, input real vpp, input real hz, input real edge_s);
    real phase;
    real period;
    real level;

    if (vpp == 0) return 0;
    period = 1.0 / hz;
    phase = t - period * $floor(t / period);
    if (phase < edge_s / 2) level = phase / (edge_s / 2);
    else if (phase < period / 2 - edge_s / 2) level = 1;
    else if (phase < period / 2 + edge_s / 2) level = 1 - 2 * (phase - (period / 2 - edge_s / 2)) / edge_s;
    else if (phase < period - edge_s / 2) level = -1;
    else level = -1 + (phase - (period - edge_s / 2)) / (edge_s / 2);
    return level * vpp / 2;
  endfunction

  initial begin
    string tone_path;
    string out_path;
    real stop;
    real from;
    real ripple_vpp;
    real ripple_hz;
    real ripple_edge;
    longint every;
    int range_pin;
    int fd;
    longint total;
    real t;
    real pi;

    pi = 3.14159265358979323846;
    if (!$value$plusargs("stop=%f", stop)) $fatal(1, "carmix_channel_tb: no +stop=S");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "carmix_channel_tb: no +out=FILE");
    if (!$value$plusargs("from=%f", from)) from = 0;
    if (!$value$plusargs("every=%d", every)) every = 1;
    if (!$value$plusargs("narrow=%d", range_pin)) range_pin = 0;
    if (!$value$plusargs("ripple=%f", ripple_vpp)) ripple_vpp = 0;
    if (!$value$plusargs("ripple_hz=%f", ripple_hz)) ripple_hz = 1e6;
    if (!$value$plusargs("ripple_edge=%f", ripple_edge)) ripple_edge = 1e-9;
    if ($value$plusargs("tones=%s", tone_path)) read_tones(tone_path);
    else tones = 0;
    narrow = range_pin != 0;

    // the model reads its parameters at time zero
    #1;
    vdd = channel.supply;
    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "carmix_channel_tb: cannot write %s", out_path);
    $fwrite(fd, "time vdd vi vq\n");

    total = longint'(stop / channel.step + 0.5);
    for (longint n = 1; n <= total; n++) begin
      t = n * channel.step;
      rf = 0;
      for (int k = 0; k < tones; k++) rf += tone_amp[k] * $sin(2 * pi * tone_hz[k] * t + tone_deg[k] * pi / 180);
      vdd = channel.supply + ripple_at(t, ripple_vpp, ripple_hz, ripple_edge);
      #1 tick = 1;
      #1 tick = 0;
      if (t >= from && n % every == 0) $fwrite(fd, "%.12e %.9e %.9e %.9e\n", t, vdd, out_i, out_q);
    end
    $fclose(fd);
    $finish;
  end

endmodule
