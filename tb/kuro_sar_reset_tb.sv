// Reset test of the SAR for Icarus, whose flops start unknown.

`timescale 1ns / 1ps

module kuro_sar_reset_tb;

  localparam real PERIOD = 100.0;
  localparam int  LAST_EDGE = 18;            // four edges past DONE

  logic        clk_free = 1'b0;
  logic        en;
  logic        skip;                         // unknown until the pin cases set it
  logic [4:0]  code_in;
  logic        clk;
  logic        cmp = 1'b0;
  logic [4:0]  code;
  logic        half;
  logic        strobe;
  logic        det_en;
  logic        done;

  int          edges = 0;
  int unsigned state = 32'h4b55524f;
  int          checks = 0;
  int          unknowns = 0;

  // the kit AND gate at the IP's port
  assign clk = clk_free & en;

  kuro_sar dut (.clk, .en, .cmp, .skip, .code_in, .code, .half, .strobe, .det_en, .done);

  always #(PERIOD / 2) clk_free = ~clk_free;

  always @(posedge clk) edges++;

  // SEEDED DECISIONS
  always @(posedge strobe) begin
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    cmp <= state[0];
  end

  // UNKNOWN OUTPUTS
  // $isunknown is given one signal at a time, because Icarus 13 was seen to return 1 for a
  // concatenation of known nets.
  task automatic count_unknowns(input string where);
    int found;
    found = $isunknown(code) + $isunknown(half) + $isunknown(strobe) + $isunknown(det_en) + $isunknown(done);
    checks += 5;
    unknowns += found;
    if (found > 0)
      $display("UNKNOWN %s: code %b half %b strobe %b det_en %b done %b", where, code, half, strobe, det_en, done);
  endtask

  task automatic power_down(input string where);
    en = 1'b0;
    #1;
    count_unknowns({where, ", just after EN fell"});
    repeat (2) @(posedge clk_free);
    #1;
    count_unknowns({where, ", two periods later"});
  endtask

  // PIN CASES
  // SKIP and CODE_IN each at 0, 1 and unknown. Outputs must be known in power-down whatever the
  // pins, and while EN is high wherever the pins decide them: SKIP low, or SKIP high with a
  // known CODE_IN.
  task automatic set_pins(input int index);
    logic       skip_values [3] = '{1'b0, 1'b1, 1'bx};
    logic [4:0] code_values [3] = '{5'b00000, 5'b11111, 5'bxxxxx};
    skip = skip_values[index / 3];
    code_in = code_values[index % 3];
  endtask

  function automatic bit pins_decide();
    return skip === 1'b0 || (skip === 1'b1 && !$isunknown(code_in));
  endfunction

  initial begin
    // The test cannot count anything if the simulator misses an unknown.
    if (!$isunknown(5'b1x000) || !$isunknown(1'bz) || $isunknown(5'b10000)) begin
      $display("error: $isunknown misreads its argument");
      $fatal(1);
    end

    // POWER-UP WITH EN LOW
    // EN is driven low at time zero, an x to 0 fall that the asynchronous resets see, with SKIP and
    // CODE_IN still unknown.
    en = 1'b0;
    #1;
    count_unknowns("power-up");
    repeat (3) @(posedge clk_free);
    #1;
    count_unknowns("power-up, three periods later");

    // EN LOW AT EVERY EDGE OF A SEARCH OR A SKIP
    // EN rises 60 ns after a rising edge of the free clock, while it is low. It falls 20 ns (clock
    // high) or 70 ns (clock low) after the last gated edge, or 10 or 30 ns after it rose where the
    // stop is zero, before the first edge.
    for (int pins = 0; pins < 9; pins++) begin
      set_pins(pins);
      for (int stop = 0; stop <= LAST_EDGE; stop++) begin
        for (int phase = 0; phase < 2; phase++) begin
          string where;
          where = $sformatf("SKIP %b, CODE_IN %b, EN low after edge %0d, clock %s", skip, code_in, stop,
                            phase == 0 ? "high" : "low");
          @(posedge clk_free);
          #60;
          edges = 0;
          en = 1'b1;
          if (stop == 0) #(10 + 20 * phase);
          else begin
            wait (edges >= stop);
            #(20 + 50 * phase);
          end
          if (pins_decide()) count_unknowns({where, ", before EN fell"});
          power_down(where);
        end
      end
    end

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
