// Wake-up sequencer for the LNA enable network.
//
// bias_en and pre follow en through gates alone, so the bias network starts
// and its nodes precharge without waiting for the clock. en also reaches the
// clk domain through a two-flop synchronizer, after which a saturating counter
// ends the precharge after PRE_CYCLES and raises rdy after READY_CYCLES. A low
// en or rst_n clears every flop at once, so all outputs drop without a clock,
// and a low en also stops the flops' clock, which keeps running in standby.

module lna_wake #(
  parameter int PRE_CYCLES   = 2,
  parameter int READY_CYCLES = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  output logic bias_en,
  output logic pre,
  output logic rdy
);

  localparam int WIDTH = $clog2(READY_CYCLES + 1);

  if (PRE_CYCLES < 1 || PRE_CYCLES > READY_CYCLES) begin : g_bad_cycles
    $error("lna_wake needs 1 <= PRE_CYCLES <= READY_CYCLES");
  end

  logic             clear_n;
  logic             clock_enable;
  logic             gated_clk;
  logic [1:0]       sync;
  logic [WIDTH-1:0] count;
  logic             pre_done;

  // Combined asynchronous clear
  // en itself releases the clear, so recovery time can be missed at any phase
  // of clk. That is safe because only the first synchronizer flop then sees a
  // changing input. Every other flop holds a D of 0 until sync[1] rises.
  // The clear is computed in always_comb, which runs once at time zero after
  // the flops wait on it. When en is low from the start, clear_n then falls as
  // an edge that clears them, where an assign would settle before they wait
  // and a later fall of rst_n would make no edge at all.
  always_comb clear_n = rst_n & en;

  // Clock gate
  // The latch is transparent while clk is low, so gated_clk starts and stops
  // with whole high phases. en is asynchronous and can reach the latch just as
  // clk rises, which may give a runt first edge or none. That is safe because
  // every flop is held in its clear while en is low, and when en rises only
  // sync[0] sees a D that differs from its Q.
  always_latch begin
    if (!clk) clock_enable <= en;
  end

  assign gated_clk = clk & clock_enable;

  // Synchronizer
  always_ff @(posedge gated_clk or negedge clear_n) begin
    if (!clear_n) sync <= '0;
    else          sync <= {sync[0], en};
  end

  // Cycle counter, held at READY_CYCLES
  always_ff @(posedge gated_clk or negedge clear_n) begin
    if (!clear_n)
      count <= '0;
    else if (sync[1] && count != READY_CYCLES[WIDTH-1:0])
      count <= count + 1'b1;
  end

  // Registered end of precharge and ready
  // Both come from flops so that counter transitions cannot glitch pre or rdy.
  // This adds one edge, so pre falls PRE_CYCLES + 2 to PRE_CYCLES + 3 cycles
  // after en, depending on the phase of en against clk.
  always_ff @(posedge gated_clk or negedge clear_n) begin
    if (!clear_n) begin
      pre_done <= 1'b0;
      rdy      <= 1'b0;
    end else begin
      pre_done <= count >= PRE_CYCLES[WIDTH-1:0];
      rdy      <= count == READY_CYCLES[WIDTH-1:0];
    end
  end

  assign bias_en = clear_n;
  assign pre     = clear_n & ~pre_done;

endmodule
