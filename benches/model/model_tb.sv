// Drive bench of the LNA model: tones in, the output's components out to a CSV file

`timescale 1ns / 1fs

module model_tb;

  localparam real SAMPLE_NS = 1.0 / 3.8;
  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0_KELVIN = 290.0;
  localparam real SOURCE_OHMS = 50.0;

  // Tone offsets from 2.14 GHz in steps of 19 MHz, 200 samples a turn
  localparam longint GRID = 200;
  localparam int AT_1950 = -10;
  localparam int AT_1931 = -11;

  logic clk;
  logic bias_en = 1'b1;
  logic pre = 1'b0;
  real  x_re = 0.0, x_im = 0.0;
  real  y_re, y_im;

  selkie_lna #(.SAMPLE_NS(SAMPLE_NS)) dut (.*);

  initial clk = 1'b0;
  always #(SAMPLE_NS / 2.0) clk = ~clk;

  string mode, out_path;
  int    out;
  longint n = 0;

  // EMF peak for an available power
  function automatic real emf_peak(real dbm);
    return $sqrt(0.4 * 10.0 ** (dbm / 10.0));
  endfunction

  // One sample: apply x, let the model clock it, read y
  task automatic step(input real xr, input real xi, output real yr, output real yi);
    x_re = xr;
    x_im = xi;
    @(posedge clk);
    #(SAMPLE_NS / 4.0);
    yr = y_re;
    yi = y_im;
    n++;
  endtask

  // Phasor exp(j 2 pi k m / GRID)
  function automatic real grid_cos(longint k, int m);
    return $cos(2.0 * PI * real'((k * m) % GRID) / GRID);
  endfunction
  function automatic real grid_sin(longint k, int m);
    return $sin(2.0 * PI * real'((k * m) % GRID) / GRID);
  endfunction

  // Two tones in at grid offsets a and b, the output's component at offset m
  // out, averaged over count samples after settle samples
  task automatic record(input real amp_a, input int a, input real amp_b, input int b,
                        input int settle, input int count, input int m,
                        output real out_re, output real out_im);
    real xr, xi, yr, yi, c, s;
    out_re = 0.0;
    out_im = 0.0;
    for (int k = 0; k < settle + count; k++) begin
      xr = amp_a * grid_cos(n, a) + amp_b * grid_cos(n, b);
      xi = amp_a * grid_sin(n, a) + amp_b * grid_sin(n, b);
      // The model's output sample belongs to the input sample just applied
      c = grid_cos(n, m);
      s = grid_sin(n, m);
      step(xr, xi, yr, yi);
      if (k >= settle) begin
        out_re += yr * c + yi * s;
        out_im += yi * c - yr * s;
      end
    end
    out_re /= count;
    out_im /= count;
  endtask

  function automatic real gain_db(real out_re, real out_im, real emf);
    return 20.0 * $log10($sqrt(out_re * out_re + out_im * out_im) / (emf / 2.0));
  endfunction

  function automatic real phase_deg(real out_re, real out_im);
    return $atan2(out_im, out_re) * 180.0 / PI;
  endfunction

  real from_dbm, to_dbm, step_db, wanted_dbm;

  initial begin
    real a_re, a_im, b_re, b_im, p, g, noise, yr, yi, h_emf, amplitude;
    int  steps;

    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode=");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_tb: no +out=");
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "model_tb: can't write %s", out_path);

    // Past the end of the wake tables before any measurement
    if (mode != "wake") repeat (8000) step(0.0, 0.0, yr, yi);

    case (mode)
      "gain": begin
        // Gain at 2.14 GHz, -40 dBm, then the output noise with no input
        record(emf_peak(-40.0), 0, 0.0, 0, 40, 4000, 0, a_re, a_im);
        g = gain_db(a_re, a_im, emf_peak(-40.0));
        // The tone leaves one sample in the filter, so it is flushed first
        repeat (40) step(0.0, 0.0, yr, yi);
        noise = 0.0;
        for (int k = 0; k < 40000; k++) begin
          step(0.0, 0.0, yr, yi);
          noise += yr * yr + yi * yi;
        end
        noise /= 40000.0;
        h_emf = 10.0 ** (g / 20.0) / 2.0;
        $fwrite(out, "gain_db,nf_db\n");
        $fwrite(out, "%.6f,%.6f\n", g, 10.0 * $log10(1.0 + noise / (2.0 * (1e9 / SAMPLE_NS))
                / (4.0 * BOLTZMANN * T0_KELVIN * SOURCE_OHMS * h_emf * h_emf)));
      end

      "wake": begin
        // Same edges as the transistor run: bias_en and pre up at 5 ns, pre down at 158.846 ns
        bias_en = 1'b0;
        amplitude = emf_peak(-40.0);
        $fwrite(out, "time_ns,gain_db\n");
        while ($realtime < 400.0) begin
          // Windows of nine samples, 2.37 ns
          a_re = 0.0;
          a_im = 0.0;
          for (int k = 0; k < 9; k++) begin
            bias_en = $realtime >= 5.0;
            pre = $realtime >= 5.0 && $realtime < 158.846;
            step(amplitude, 0.0, yr, yi);
            a_re += yr / 9.0;
            a_im += yi / 9.0;
          end
          $fwrite(out, "%.4f,%.6f\n", $realtime - 4.5 * SAMPLE_NS,
                  20.0 * $log10($sqrt(a_re * a_re + a_im * a_im) / (amplitude / 2.0) + 1e-30));
        end
      end

      "sweep": begin
        if (!$value$plusargs("from=%f", from_dbm)) from_dbm = -40.0;
        if (!$value$plusargs("to=%f", to_dbm)) to_dbm = -4.0;
        if (!$value$plusargs("step=%f", step_db)) step_db = 0.25;
        steps = int'($floor((to_dbm - from_dbm) / step_db + 0.5));
        $fwrite(out, "pin_dbm,gain_db,phase_deg\n");
        for (int k = 0; k <= steps; k++) begin
          p = from_dbm + k * step_db;
          record(emf_peak(p), AT_1950, 0.0, 0, 40, 400, AT_1950, a_re, a_im);
          $fwrite(out, "%.4f,%.6f,%.6f\n", p, gain_db(a_re, a_im, emf_peak(p)), phase_deg(a_re, a_im));
        end
      end

      "blocker": begin
        if (!$value$plusargs("wanted=%f", wanted_dbm)) wanted_dbm = -50.0;
        if (!$value$plusargs("from=%f", from_dbm)) from_dbm = -40.0;
        if (!$value$plusargs("to=%f", to_dbm)) to_dbm = -10.0;
        if (!$value$plusargs("step=%f", step_db)) step_db = 1.0;
        steps = int'($floor((to_dbm - from_dbm) / step_db + 0.5));
        $fwrite(out, "blocker_dbm,gain_db\n");
        record(emf_peak(wanted_dbm), 0, 0.0, 0, 40, 20000, 0, a_re, a_im);
        $fwrite(out, "none,%.6f\n", gain_db(a_re, a_im, emf_peak(wanted_dbm)));
        for (int k = 0; k <= steps; k++) begin
          p = from_dbm + k * step_db;
          record(emf_peak(wanted_dbm), 0, emf_peak(p), AT_1950, 400, 20000, 0, a_re, a_im);
          $fwrite(out, "%.4f,%.6f\n", p, gain_db(a_re, a_im, emf_peak(wanted_dbm)));
        end
      end

      "twotone": begin
        // Lower product at 1.969 GHz from equal tones at 1.95 and 1.931 GHz
        if (!$value$plusargs("from=%f", from_dbm)) from_dbm = -40.0;
        if (!$value$plusargs("to=%f", to_dbm)) to_dbm = -20.0;
        if (!$value$plusargs("step=%f", step_db)) step_db = 2.0;
        steps = int'($floor((to_dbm - from_dbm) / step_db + 0.5));
        $fwrite(out, "pin_dbm,fundamental_db,product_db\n");
        for (int k = 0; k <= steps; k++) begin
          p = from_dbm + k * step_db;
          record(emf_peak(p), AT_1950, emf_peak(p), AT_1931, 400, 20000, AT_1950, a_re, a_im);
          record(emf_peak(p), AT_1950, emf_peak(p), AT_1931, 0, 20000, 2 * AT_1950 - AT_1931, b_re, b_im);
          $fwrite(out, "%.4f,%.6f,%.6f\n", p, gain_db(a_re, a_im, emf_peak(p)),
                  gain_db(b_re, b_im, emf_peak(p)));
        end
      end

      default: $fatal(1, "model_tb: unknown +mode=%s", mode);
    endcase

    $fclose(out);
    $finish;
  end

endmodule
