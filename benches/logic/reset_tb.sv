// Reset of lna_wake from unknown inputs and flops
`timescale 1ns / 1ps

module reset_tb;

  localparam realtime PERIOD = 38.4615;

  logic clk   = 1'bx;
  logic rst_n = 1'bx;
  logic en    = 1'bx;
  logic bias_en, pre, rdy;

  bit clock_running = 1'b0;
  int samples = 0;
  int unknowns = 0;

  lna_wake dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .en     (en),
    .bias_en(bias_en),
    .pre    (pre),
    .rdy    (rdy)
  );

  // en low first, rst_n at time zero and from unknown at 1 ps
  reset_en_low_first #(.RESET_AT(0.0))   zero_case ();
  reset_en_low_first #(.RESET_AT(0.001)) late_case ();

  // The clock stays X until it first runs, then stops low
  always begin
    #(PERIOD / 2);
    if (clock_running)   clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    else if (clk !== 1'bx) clk = 1'b0;
  end

  task automatic sample(input string moment);
    int found;
    found = $isunknown(bias_en) + $isunknown(pre) + $isunknown(rdy);
    samples++;
    unknowns += found;
    if (found != 0)
      $display("%t %s: bias_en=%b pre=%b rdy=%b", $realtime, moment, bias_en, pre, rdy);
  endtask

  task automatic sample_cycles(input int cycles, input string moment);
    repeat (cycles) begin
      #(PERIOD);
      sample(moment);
    end
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 10);

    // Unknown start
    // Icarus starts every logic variable at X, and nothing in the RTL or here
    // gives the flops a value. We check it anyway, through the flops' own names,
    // before any input moves. A known flop at this point would hide a missing
    // reset, so the test stops without a figure.
    #1;
    if (!$isunknown(dut.sync[0]) || !$isunknown(dut.sync[1]) ||
        !$isunknown(dut.pre_done) || !$isunknown(dut.rdy) ||
        dut.count !== 'x)
      $fatal(1, "flops are not all unknown before reset (sync=%b count=%b pre_done=%b rdy=%b)",
             dut.sync, dut.count, dut.pre_done, dut.rdy);
    if (bias_en !== 1'bx || pre !== 1'bx || rdy !== 1'bx)
      $fatal(1, "outputs are not all unknown before reset (bias_en=%b pre=%b rdy=%b)",
             bias_en, pre, rdy);

    // Reset held, clock and en unknown, then clock stopped low
    rst_n = 1'b0;
    #1;
    sample("reset, clock and en unknown");
    #(2 * PERIOD);
    sample("reset, clock and en unknown");
    clk = 1'b0;
    #(2 * PERIOD);
    sample("reset, clock stopped");

    // Released with en low, clock stopped
    en = 1'b0;
    #(PERIOD);
    rst_n = 1'b1;
    #(2 * PERIOD);
    sample("released, en low, clock stopped");

    // Woken before any clock edge
    // The clears are the only thing that has set the flops so far, so a flop
    // without one shows here or in the count that follows.
    en = 1'b1;
    #1;
    sample("woken, clock stopped");
    clock_running = 1'b1;
    sample_cycles(20, "woken, clock running");

    // Reset held, clock running, then stopped
    en = 1'b0;
    rst_n = 1'b0;
    sample_cycles(4, "reset, clock running");
    clock_running = 1'b0;
    #(2 * PERIOD);
    sample("reset, clock stopped after running");

    // Released with en low, clock running, then stopped
    clock_running = 1'b1;
    #(PERIOD / 4);
    rst_n = 1'b1;
    #1;
    sample("released, en low");
    sample_cycles(8, "released, en low, clock running");
    clock_running = 1'b0;
    #(2 * PERIOD);
    sample("released, en low, clock stopped");

    wait (zero_case.done && late_case.done);
    samples += zero_case.samples + late_case.samples;
    unknowns += zero_case.unknowns + late_case.unknowns;
    $display("%0d samples of 3 outputs", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule

// Reset taken while en is already low
// en is low before anything moves and the clock runs from time zero. rst_n
// falls at RESET_AT and is released at 200 ns, en rises 100 ns later, and the
// first wake is sampled once a period until rdy rises or 12 periods pass.
module reset_en_low_first #(
  parameter realtime RESET_AT = 0.0
);

  localparam realtime PERIOD = 38.4615;

  logic clk = 1'b0;
  logic en  = 1'b0;
  logic rst_n;
  logic bias_en, pre, rdy;

  int samples = 0;
  int unknowns = 0;
  bit done = 1'b0;

  lna_wake dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .en     (en),
    .bias_en(bias_en),
    .pre    (pre),
    .rdy    (rdy)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic sample(input string moment);
    int found;
    found = $isunknown(bias_en) + $isunknown(pre) + $isunknown(rdy);
    samples++;
    unknowns += found;
    if (found != 0)
      $display("%t rst_n at %0.3f ns, %s: bias_en=%b pre=%b rdy=%b", $realtime, RESET_AT,
               moment, bias_en, pre, rdy);
  endtask

  initial begin
    int cycles;

    if (RESET_AT > 0.0) #(RESET_AT);
    rst_n = 1'b0;
    #(200.0 - RESET_AT);
    sample("reset, en low");

    rst_n = 1'b1;
    #100;
    sample("released, en low");

    en = 1'b1;
    for (cycles = 1; cycles <= 12; cycles++) begin
      #(PERIOD);
      sample("first wake");
      if (rdy === 1'b1) break;
    end
    if (cycles > 12)
      $display("rst_n at %0.3f ns: rdy not high within 12 periods of en", RESET_AT);
    else
      $display("rst_n at %0.3f ns: rdy high %0d periods after en", RESET_AT, cycles);
    done = 1'b1;
  end

endmodule
