// Self-checking bench of the wake-up sequencer around the LNA model

`timescale 1ns / 1fs

module logic_tb;

  localparam real SAMPLE_NS = 1.0 / 3.8;
  localparam real CLOCK_NS = 1000.0 / 26.0;
  localparam int  PRE_CYCLES = 2;
  localparam int  READY_CYCLES = 4;
  localparam real BAND_DB = 0.5;
  localparam real SETTLE_NS = 400.0;

  // en is released between clock edges, so the first synchronizer flop takes it
  // at the next edge and pre and rdy follow a fixed count of edges after that
  localparam int PRE_EDGE = PRE_CYCLES + 3;
  localparam int READY_EDGE = READY_CYCLES + 3;

  // Clocks
  logic sample_clk;
  logic clk;
  bit   clock_on;
  initial sample_clk = 1'b0;
  always #(SAMPLE_NS / 2.0) sample_clk = ~sample_clk;

  initial clk = 1'b0;
  always begin
    if (clock_on) begin
      clk = 1'b1;
      #(CLOCK_NS / 2.0);
      clk = 1'b0;
      #(CLOCK_NS / 2.0);
    end else begin
      @(clock_on);
    end
  end

  // Sequencer and model
  // The model samples bias_en on its own clock, while the sequencer's flops clear on it
  // verilator lint_off SYNCASYNCNET
  logic rst_n, en;
  logic bias_en, pre, rdy;
  real  x_re, x_im, y_re, y_im;
  // verilator lint_on SYNCASYNCNET

  lna_wake #(.PRE_CYCLES(PRE_CYCLES), .READY_CYCLES(READY_CYCLES)) wake (
    .clk, .rst_n, .en, .bias_en, .pre, .rdy
  );

  selkie_lna #(.SAMPLE_NS(SAMPLE_NS)) lna (
    .clk(sample_clk), .bias_en, .pre, .x_re, .x_im, .y_re, .y_im
  );

  // Clock edges since en rose, and the edge at which pre fell and rdy rose
  // verilator lint_off BLKSEQ
  int edges;
  int pre_edge, rdy_edge;
  int idle_edges = 0;
  always @(posedge clk) edges++;
  always @(posedge wake.gated_clk) if (!en) idle_edges++;
  always @(negedge pre) if (en) pre_edge = edges;
  always @(posedge rdy) rdy_edge = edges;
  // verilator lint_on BLKSEQ

  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // Output amplitude of the model over nine samples, in dB of EMF/2
  task automatic gain_now(output real gain_db);
    real sum_re = 0.0, sum_im = 0.0;
    repeat (9) begin
      @(posedge sample_clk);
      #(SAMPLE_NS / 4.0);
      sum_re += y_re / 9.0;
      sum_im += y_im / 9.0;
    end
    gain_db = 20.0 * $log10($sqrt(sum_re * sum_re + sum_im * sum_im) / (x_re / 2.0) + 1e-30);
  endtask

  task automatic outputs_low(input string when);
    #0.05;
    check(!bias_en && !pre && !rdy,
          $sformatf("%s: bias_en %b pre %b rdy %b, all must be low", when, bias_en, pre, rdy));
  endtask

  // en raised at a phase after a rising clock edge, and checks to rdy
  real settled_db;

  // Wait for rdy, then the gain and the edge counts
  task automatic ready_checks(input string name);
    real gain_db;
    fork : wait_ready
      @(posedge rdy);
      #(2.0 * READY_EDGE * CLOCK_NS);
    join_any
    disable wait_ready;
    check(rdy === 1'b1, $sformatf("%s: rdy never rose", name));
    if (rdy === 1'b1) begin
      gain_now(gain_db);
      check(gain_db - settled_db <= BAND_DB && settled_db - gain_db <= BAND_DB,
            $sformatf("%s: gain %.3f dB at rdy, settled %.3f dB", name, gain_db, settled_db));
    end
    check(pre_edge == PRE_EDGE, $sformatf("%s: pre fell at clock edge %0d after en, expected %0d",
                                          name, pre_edge, PRE_EDGE));
    check(rdy_edge == READY_EDGE, $sformatf("%s: rdy rose at clock edge %0d after en, expected %0d",
                                            name, rdy_edge, READY_EDGE));
    check(bias_en && !pre, $sformatf("%s: bias_en must stay high and pre low once ready", name));
  endtask

  task automatic start_count();
    edges = 0;
    pre_edge = -1;
    rdy_edge = -1;
  endtask

  task automatic wake_up(input real phase_ns, input string name);
    @(posedge clk);
    // verilator lint_off ZERODLY
    #(phase_ns);
    // verilator lint_on ZERODLY
    start_count();
    en = 1'b1;
    #0.05;
    check(bias_en && pre && !rdy, $sformatf("%s: bias_en and pre must rise with en", name));
    ready_checks(name);
  endtask

  task automatic sleep();
    en = 1'b0;
    outputs_low("en falls");
    #(SETTLE_NS);
  endtask

  initial begin
    x_re = $sqrt(0.4 * 10.0 ** (-40.0 / 10.0));
    x_im = 0.0;
    rst_n = 1'b0;
    en = 1'b0;
    clock_on = 1'b1;
    #100;
    rst_n = 1'b1;
    #100;

    // Settled gain, long after the wake-up tables end
    en = 1'b1;
    #5000;
    gain_now(settled_db);
    $display("settled gain %.3f dB", settled_db);
    sleep();

    // en at eight phases against clk
    for (int k = 0; k < 8; k++)
      begin
        wake_up((k + 0.5) * CLOCK_NS / 8.0, $sformatf("phase %0d/8", k));
        #100;
        sleep();
      end

    // en falls with the clock stopped
    wake_up(5.0, "clock stop, en");
    @(negedge clk);
    clock_on = 1'b0;
    #100;
    en = 1'b0;
    outputs_low("en falls, clock stopped");
    clock_on = 1'b1;
    #(SETTLE_NS);

    // rst_n falls, with the clock running and stopped
    wake_up(11.0, "reset, running");
    #37;
    rst_n = 1'b0;
    outputs_low("rst_n falls, clock running");
    #100;
    en = 1'b0;
    rst_n = 1'b1;
    #(SETTLE_NS);

    wake_up(23.0, "reset, stopped");
    @(negedge clk);
    clock_on = 1'b0;
    #100;
    rst_n = 1'b0;
    outputs_low("rst_n falls, clock stopped");
    clock_on = 1'b1;
    #100;
    en = 1'b0;
    rst_n = 1'b1;
    #(SETTLE_NS);

    // en pulses shorter than a clock period, across a rising edge and between edges
    @(posedge clk);
    #(CLOCK_NS - 5.0);
    en = 1'b1;
    #10;
    sleep();
    check(!rdy, "short en across an edge: rdy must stay low");
    wake_up(3.0, "after short en across an edge");
    sleep();

    @(posedge clk);
    #(CLOCK_NS / 2.0 - 5.0);
    en = 1'b1;
    #10;
    sleep();
    wake_up(3.0, "after short en between edges");
    sleep();

    // Clock starting 1 us after en
    // The first edge after the clock starts is the first after en
    @(negedge clk);
    clock_on = 1'b0;
    #100;
    start_count();
    en = 1'b1;
    #1000;
    check(bias_en && pre && !rdy, "late clock: bias_en and pre must be high and rdy low before the clock");
    clock_on = 1'b1;
    ready_checks("late clock");
    sleep();

    // The flops' clock stops whenever en is low
    check(idle_edges == 0, $sformatf("%0d edges of the gated clock with en low", idle_edges));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
