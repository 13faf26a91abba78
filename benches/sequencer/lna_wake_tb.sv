// Smoke bench for lna_wake
`timescale 1ns / 1ps

module lna_wake_tb;

  localparam int PRE_CYCLES   = 2;
  localparam int READY_CYCLES = 4;
  localparam realtime PERIOD  = 38.4615;

  logic clk = 1'b0;
  logic rst_n;
  logic en;
  logic bias_en, pre, rdy;

  bit      clock_running = 1'b0;
  int      passed = 0;
  int      failed = 0;
  realtime en_rise_time;
  realtime pre_fall_time;
  realtime rdy_rise_time;
  int      pre_falls;
  int      gated_edges;

  lna_wake #(
    .PRE_CYCLES  (PRE_CYCLES),
    .READY_CYCLES(READY_CYCLES)
  ) dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .en     (en),
    .bias_en(bias_en),
    .pre    (pre),
    .rdy    (rdy)
  );

  always begin
    #(PERIOD / 2);
    if (clock_running) clk = ~clk;
    else               clk = 1'b0;
  end

  // Edge recorders
  always @(negedge pre) begin
    pre_fall_time = $realtime;
    if (en === 1'b1) pre_falls++;
  end

  always @(posedge rdy) rdy_rise_time = $realtime;

  always @(posedge dut.gated_clk) gated_edges++;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.3f ns: %s (bias_en=%b pre=%b rdy=%b)", $realtime, what, bias_en, pre, rdy);
    end
  endtask

  task automatic check_all_low(input string what);
    check(bias_en === 1'b0 && pre === 1'b0 && rdy === 1'b0, what);
  endtask

  // One wake-up from en rising at phase_ns after a rising clk edge
  task automatic wake(input realtime phase_ns, input string name);
    realtime pre_delay;
    realtime rdy_delay;

    @(posedge clk);
    #(phase_ns);
    pre_fall_time = -1.0;
    rdy_rise_time = -1.0;
    pre_falls = 0;
    en = 1'b1;
    en_rise_time = $realtime;
    #0.1;
    check(bias_en === 1'b1 && pre === 1'b1 && rdy === 1'b0, {name, ": bias_en and pre assert at once"});

    #((READY_CYCLES + 6) * PERIOD);
    pre_delay = pre_fall_time - en_rise_time;
    rdy_delay = rdy_rise_time - en_rise_time;
    $display("%s: pre falls %0.2f cycles and rdy rises %0.2f cycles after en",
             name, pre_delay / PERIOD, rdy_delay / PERIOD);
    check(pre_fall_time > 0.0 && pre_delay >= (PRE_CYCLES + 2) * PERIOD &&
          pre_delay <= (PRE_CYCLES + 3) * PERIOD, {name, ": pre release window"});
    check(rdy_rise_time > 0.0 && rdy_delay >= (READY_CYCLES + 2) * PERIOD &&
          rdy_delay <= (READY_CYCLES + 3) * PERIOD, {name, ": rdy rise window"});
    check(pre_falls == 1, {name, ": pre falls exactly once"});
    check(bias_en === 1'b1 && pre === 1'b0 && rdy === 1'b1, {name, ": settled state holds"});

    // en falls half a period away from any clk edge
    @(posedge clk);
    #(PERIOD / 4);
    en = 1'b0;
    #0.1;
    check_all_low({name, ": en low clears outputs"});
    check(dut.sync === '0 && dut.count === '0, {name, ": en low clears synchronizer and counter"});
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 10);

    // Reset from unknown flops
    en = 1'b1;
    rst_n = 1'b1;
    #1;
    rst_n = 1'b0;
    #0.1;
    check_all_low("reset from unknown flop state, no clock");

    // Reset from flops all set
    rst_n = 1'b1;
    force dut.sync = '1;
    force dut.count = '1;
    force dut.pre_done = 1'b1;
    force dut.rdy = 1'b1;
    #1;
    release dut.sync;
    release dut.count;
    release dut.pre_done;
    release dut.rdy;
    check(rdy === 1'b1 && pre === 1'b0, "flops preset before reset");
    rst_n = 1'b0;
    #0.1;
    check_all_low("reset from set flop state, no clock");
    check(dut.sync === '0 && dut.count === '0, "reset clears synchronizer and counter");

    // Clock running, en low
    en = 1'b0;
    clock_running = 1'b1;
    #(3 * PERIOD);
    rst_n = 1'b1;
    gated_edges = 0;
    #(3 * PERIOD);
    check_all_low("en low after reset");
    check(gated_edges == 0, "en low: the flops' clock stays stopped");

    // Wake-ups at slow, middle and fast phases of en
    wake(1.0, "en 1 ns after clk");
    wake(PERIOD / 2, "en mid-cycle");
    wake(PERIOD - 1.0, "en 1 ns before clk");

    // Reset during the count
    @(posedge clk);
    #3;
    en = 1'b1;
    #((PRE_CYCLES + 1) * PERIOD);
    rst_n = 1'b0;
    #0.1;
    check_all_low("rst_n low while counting");
    #(2 * PERIOD);
    en = 1'b0;
    rst_n = 1'b1;
    #(2 * PERIOD);

    // No clock while en is high
    clock_running = 1'b0;
    #(2 * PERIOD);
    en = 1'b1;
    #0.1;
    check(bias_en === 1'b1 && pre === 1'b1, "no clock: bias_en and pre assert");
    #((READY_CYCLES + 6) * PERIOD);
    check(bias_en === 1'b1 && pre === 1'b1 && rdy === 1'b0, "no clock: pre held, rdy low");

    // Clock returns
    clock_running = 1'b1;
    #((READY_CYCLES + 4) * PERIOD);
    check(bias_en === 1'b1 && pre === 1'b0 && rdy === 1'b1, "clock returns: sequence completes");
    en = 1'b0;
    #0.1;
    check_all_low("clock returns: en low clears outputs");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "lna_wake smoke bench failed");
    $finish(0);
  end

endmodule
