// Complex-envelope model of the LNA, from the source EMF to the mixer gate.
//
// Envelopes are sampled on clk at 3.8 GHz around a 2.14 GHz carrier, so a
// 1.95 GHz tone turns at -190 MHz in exactly 20 samples. The input is
// compressed by the gain and phase that a 1.95 GHz ramp measured on the
// transistors, filtered by two taps that are exact at both carriers, and given
// seeded noise for the measured NF, while bias_en and pre gate the gain through
// measured wake-up tables read from the file named by +params=.

`timescale 1ns / 1fs

module selkie_lna #(
  parameter real SAMPLE_NS = 1.0 / 3.8
) (
  input  logic clk,
  input  logic bias_en,
  input  logic pre,
  input  real  x_re,
  input  real  x_im,
  output real  y_re,
  output real  y_im
);

  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0_KELVIN = 290.0;
  localparam real SOURCE_OHMS = 50.0;
  localparam real OFFSET_195_HZ = -190.0e6;
  localparam int MAX_AM = 256;
  localparam int MAX_WAKE = 1024;

  // Parameters, from the file
  string corner;
  real   h195_re, h195_im, h214_re, h214_im;
  real   nf_db;
  int    am_points;
  real   am_pin_dbm[MAX_AM];
  real   am_gain_db[MAX_AM];
  real   am_phase_deg[MAX_AM];
  real   wake_step_ns;
  int    pre_points, settle_points;
  real   pre_re[MAX_WAKE], pre_im[MAX_WAKE];
  real   settle_re[MAX_WAKE], settle_im[MAX_WAKE];

  // Derived at start-up
  real   h0_re, h0_im, h1_re, h1_im;
  real   noise_sigma;
  real   last_amplitude;
  longint unsigned random_state;

  // Parameter file reader
  string path;
  int    file;
  int    item;

  function automatic void fail(string what);
    $fatal(1, "selkie_lna: parameter file %s, item %0d: %s", path, item, what);
  endfunction

  task automatic expect_key(string want);
    string key;
    item++;
    if ($fscanf(file, " %s", key) != 1) fail($sformatf("file ends where '%s' is expected", want));
    if (key != want) fail($sformatf("expected '%s', read '%s'", want, key));
  endtask

  task automatic read_real(output real value, input string what);
    item++;
    if ($fscanf(file, " %f", value) != 1) fail($sformatf("%s is missing or not a number", what));
  endtask

  task automatic read_count(output int count, input string key, input int limit);
    real value;
    expect_key(key);
    read_real(value, key);
    if (value != $floor(value) || value < 2 || value > limit)
      fail($sformatf("%s = %g, need a whole number from 2 to %0d", key, value, limit));
    count = int'(value);
  endtask

  task automatic read_params();
    if (!$value$plusargs("params=%s", path)) $fatal(1, "selkie_lna: no +params=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "selkie_lna: can't open parameter file %s", path);
    item = 0;

    expect_key("corner");
    item++;
    if ($fscanf(file, " %s", corner) != 1) fail("corner name is missing");
    expect_key("h195");
    read_real(h195_re, "h195 real part");
    read_real(h195_im, "h195 imaginary part");
    expect_key("h214");
    read_real(h214_re, "h214 real part");
    read_real(h214_im, "h214 imaginary part");
    expect_key("nf_db");
    read_real(nf_db, "nf_db");
    if (nf_db < 0.0) fail("nf_db is negative");

    read_count(am_points, "am_points", MAX_AM);
    for (int i = 0; i < am_points; i++) begin
      expect_key("am");
      read_real(am_pin_dbm[i], "am input power");
      read_real(am_gain_db[i], "am gain");
      read_real(am_phase_deg[i], "am phase");
      if (i > 0 && am_pin_dbm[i] <= am_pin_dbm[i-1]) fail("am input power does not rise");
    end

    expect_key("wake_step_ns");
    read_real(wake_step_ns, "wake_step_ns");
    if (wake_step_ns <= 0.0) fail("wake_step_ns is not positive");
    read_count(pre_points, "pre_points", MAX_WAKE);
    for (int i = 0; i < pre_points; i++) begin
      expect_key("pre");
      read_real(pre_re[i], "pre real part");
      read_real(pre_im[i], "pre imaginary part");
    end
    read_count(settle_points, "settle_points", MAX_WAKE);
    for (int i = 0; i < settle_points; i++) begin
      expect_key("settle");
      read_real(settle_re[i], "settle real part");
      read_real(settle_im[i], "settle imaginary part");
    end
    expect_key("end");
    $fclose(file);
    $display("selkie_lna: %s parameters from %s", corner, path);
  endtask

  // Uniform sample in (0, 1], xorshift64
  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return (real'(random_state >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  initial begin
    real w, d_re, d_im, n_re, n_im, magnitude, density, sample_hz;
    longint unsigned seed;

    read_params();

    // Two taps, exact at both carriers
    // h1 = (H214 - H195) / (1 - exp(-j w)), h0 = H214 - h1
    w = 2.0 * PI * OFFSET_195_HZ * SAMPLE_NS * 1e-9;
    d_re = 1.0 - $cos(w);
    d_im = $sin(w);
    n_re = h214_re - h195_re;
    n_im = h214_im - h195_im;
    magnitude = d_re * d_re + d_im * d_im;
    h1_re = (n_re * d_re + n_im * d_im) / magnitude;
    h1_im = (n_im * d_re - n_re * d_im) / magnitude;
    h0_re = h214_re - h1_re;
    h0_im = h214_im - h1_im;

    // Output noise, each quadrature carrying half of E|v|^2
    // E|v|^2 = 2 (F - 1) 4 k T0 R |H214|^2 fs
    sample_hz = 1e9 / SAMPLE_NS;
    density = (10.0 ** (nf_db / 10.0) - 1.0) * 4.0 * BOLTZMANN * T0_KELVIN * SOURCE_OHMS
              * (h214_re * h214_re + h214_im * h214_im);
    noise_sigma = $sqrt(density * sample_hz);

    last_amplitude = $sqrt(0.4 * 10.0 ** (am_pin_dbm[am_points-1] / 10.0));

    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    random_state = seed * 64'h9E3779B97F4A7C15 + 64'h2545F4914F6CDD1D;
    if (random_state == 0) random_state = 1;
  end

  // AM-AM and AM-PM against available input power, relative to the first point
  task automatic compression(input real r, output real c_re, output real c_im);
    real p, g, phi, f, held;
    int  i;
    held = 1.0;
    if (r <= 0.0) begin
      c_re = 1.0;
      c_im = 0.0;
      return;
    end
    p = 10.0 * $log10(r * r / 0.4);
    if (p <= am_pin_dbm[0]) begin
      g = am_gain_db[0];
      phi = am_phase_deg[0];
    end else if (p >= am_pin_dbm[am_points-1]) begin
      // Output amplitude held above the table
      g = am_gain_db[am_points-1];
      phi = am_phase_deg[am_points-1];
      held = last_amplitude / r;
    end else begin
      i = 0;
      while (am_pin_dbm[i+1] < p) i++;
      f = (p - am_pin_dbm[i]) / (am_pin_dbm[i+1] - am_pin_dbm[i]);
      g = am_gain_db[i] + f * (am_gain_db[i+1] - am_gain_db[i]);
      phi = am_phase_deg[i] + f * (am_phase_deg[i+1] - am_phase_deg[i]);
    end
    c_re = held * 10.0 ** ((g - am_gain_db[0]) / 20.0) * $cos((phi - am_phase_deg[0]) * PI / 180.0);
    c_im = held * 10.0 ** ((g - am_gain_db[0]) / 20.0) * $sin((phi - am_phase_deg[0]) * PI / 180.0);
  endtask

  // Wake-up table, linear between steps, last value held
  task automatic wake_gain(input int points, input real t_ns, input bit precharge,
                           output real w_re, output real w_im);
    real position, f;
    int  i;
    position = t_ns / wake_step_ns;
    i = int'($floor(position));
    if (i >= points - 1) begin
      i = points - 2;
      f = 1.0;
    end else begin
      f = position - i;
    end
    if (precharge) begin
      w_re = pre_re[i] + f * (pre_re[i+1] - pre_re[i]);
      w_im = pre_im[i] + f * (pre_im[i+1] - pre_im[i]);
    end else begin
      w_re = settle_re[i] + f * (settle_re[i+1] - settle_re[i]);
      w_im = settle_im[i] + f * (settle_im[i+1] - settle_im[i]);
    end
  endtask

  // Samples since bias_en rose and since pre fell
  int  since_enable, since_precharge;
  real z_last_re, z_last_im;

  always_ff @(posedge clk) begin
    real c_re, c_im, z_re, z_im, l_re, l_im, w_re, w_im, u1, u2, radius;

    if (!bias_en) begin
      since_enable <= 0;
      since_precharge <= 0;
    end else begin
      since_enable <= since_enable + 1;
      since_precharge <= pre ? 0 : since_precharge + 1;
    end

    // Compression, then the two taps
    compression($sqrt(x_re * x_re + x_im * x_im), c_re, c_im);
    z_re = c_re * x_re - c_im * x_im;
    z_im = c_re * x_im + c_im * x_re;
    l_re = h0_re * z_re - h0_im * z_im + h1_re * z_last_re - h1_im * z_last_im;
    l_im = h0_re * z_im + h0_im * z_re + h1_re * z_last_im + h1_im * z_last_re;
    z_last_re <= z_re;
    z_last_im <= z_im;

    // Added output noise, Box-Muller
    u1 = uniform();
    u2 = uniform();
    radius = noise_sigma * $sqrt(-2.0 * $ln(u1));
    l_re += radius * $cos(2.0 * PI * u2);
    l_im += radius * $sin(2.0 * PI * u2);

    // Wake-up
    if (!bias_en) begin
      w_re = 0.0;
      w_im = 0.0;
    end else if (pre) begin
      wake_gain(pre_points, since_enable * SAMPLE_NS, 1'b1, w_re, w_im);
    end else begin
      wake_gain(settle_points, since_precharge * SAMPLE_NS, 1'b0, w_re, w_im);
    end

    y_re <= w_re * l_re - w_im * l_im;
    y_im <= w_re * l_im + w_im * l_re;
  end

endmodule
