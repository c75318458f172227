// Self-checking bench of the SAR in a behavioural calibration loop, for Verilator.

`timescale 1ns / 1ps

module kuro_sar_tb;

  localparam real PERIOD = 100.0;
  localparam int  SAMPLE_EDGE = 3;
  localparam int  FIRST_STROBE_EDGE = 5;
  localparam int  DONE_EDGE = 14;
  localparam int  LAST_EDGE = 18;            // four edges past DONE
  localparam real DONE_LIMIT = 1500.0;       // EN to DONE in the plan's operation table
  localparam int  SKIP_DONE_EDGE = 4;
  localparam int  SKIP_LAST_EDGE = 8;        // four edges past DONE
  localparam real SKIP_DONE_LIMIT = 400.0;
  localparam logic [4:0] FIRST_TRIAL = 5'b10000;
  localparam int  HOLD_EDGES [11] = '{1, 2, 3, 4, 5, 6, 9, 12, 13, 14, 16};

  logic       clk_free = 1'b0;
  logic       en = 1'b0;
  logic       skip = 1'b1;                   // high in power-up, which must not matter
  logic [4:0] code_in = 5'b01011;
  logic       clk;
  logic       cmp;
  logic [4:0] code;
  logic       half;
  logic       strobe;
  logic       det_en;
  logic       done;

  int  held_ticks = 0;
  bit  churn = 1'b0;                         // SKIP and CODE_IN change every cycle after the sample
  int  edges = 0;
  int  strobe_pulses = 0;
  real last_event = 0.0;
  real done_time = 0.0;

  int    checks = 0;
  int    failures = 0;
  string case_name = "power-up";

  // the kit AND gate at the IP's port
  assign clk = clk_free & en;

  kuro_sar dut (.clk, .en, .cmp, .skip, .code_in, .code, .half, .strobe, .det_en, .done);
  kuro_loop_model loop (.code, .half, .strobe, .cmp);

  // FREE-RUNNING CLOCK
  // A held tick keeps the clock at its level for half a period, so a stop of N ticks delays
  // every later edge by N * PERIOD / 2.
  always #(PERIOD / 2) begin
    if (held_ticks > 0) held_ticks--;
    else clk_free = ~clk_free;
  end

  // EVENTS
  always @(posedge clk) begin
    edges++;
    last_event = $realtime;
  end

  always @(posedge strobe) strobe_pulses++;

  always @(posedge done) done_time = $realtime;

  // Outputs move only on a clock edge or an EN edge, because SKIP and CODE_IN are held until the
  // sample and change only on a falling clock edge after it. The tasks that move EN note the time
  // first, so that the check never races the change.
  always @(code or half or strobe or done) begin
    checks++;
    if ($realtime != last_event) begin
      failures++;
      $display("FAIL %s: output changed at %0.1f ns, off every clock edge and EN edge", case_name, $realtime);
    end
  end

  // PINS CHANGING AFTER THE SAMPLE
  always @(negedge clk) begin
    if (churn && edges >= SAMPLE_EDGE) begin
      skip = ~skip;
      code_in = code_in * 5'd13 + 5'd7;
    end
  end

  // COMPARISONS
  task automatic compare(input string where, input string name, input logic [4:0] got, input logic [4:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s, %s: %s is %b, expected %b", case_name, where, name, got, want);
    end
  endtask

  task automatic compare_time(input string name, input real got, input real want);
    checks++;
    if (got > want + 0.001 || got < want - 0.001) begin
      failures++;
      $display("FAIL %s: %s at %0.1f ns, expected %0.1f ns", case_name, name, got, want);
    end
  endtask

  task automatic expect_outputs(input string where, input logic [4:0] want_code, input logic want_strobe,
                                input logic want_done, input logic want_half, input logic want_en);
    compare(where, "code", code, want_code);
    compare(where, "strobe", {4'b0, strobe}, {4'b0, want_strobe});
    compare(where, "done", {4'b0, done}, {4'b0, want_done});
    compare(where, "half", {4'b0, half}, {4'b0, want_half});
    compare(where, "det_en", {4'b0, det_en}, {4'b0, want_en});
  endtask

  // POWER-DOWN
  task automatic power_down(input int periods);
    last_event = $realtime;
    en = 1'b0;
    churn = 1'b0;
    #1;
    expect_outputs("just after EN fell", FIRST_TRIAL, 1'b0, 1'b0, 1'b0, 1'b0);
    repeat (periods) @(posedge clk_free);
    #1;
    expect_outputs("with EN low", FIRST_TRIAL, 1'b0, 1'b0, 1'b0, 1'b0);
  endtask

  // Sets the static pins 30 ns after a free clock edge with EN low, where no output may move.
  task automatic set_pins(input logic skip_value, input logic [4:0] code_value);
    @(posedge clk_free);
    #30;
    skip = skip_value;
    code_in = code_value;
    #1;
    expect_outputs("pins set with EN low", FIRST_TRIAL, 1'b0, 1'b0, 1'b0, 1'b0);
  endtask

  // EN RISE
  // The pins are set first, and EN rises offset after a free clock edge with the edge count cleared.
  task automatic raise_en(input logic skip_value, input logic [4:0] code_value, input real offset,
                          input bit changing, output int pulses_before, output real rise_time);
    set_pins(skip_value, code_value);
    @(posedge clk_free);
    #(offset);
    edges = 0;
    pulses_before = strobe_pulses;
    churn = changing;
    last_event = $realtime;
    en = 1'b1;
    rise_time = $realtime;
  endtask

  // Checks the outputs just after EN rose, and ends the case in power-down where EN falls before
  // the first gated edge (stop_edge at zero).
  task automatic after_rise(input logic [4:0] code_value, input logic half_value, input int stop_edge,
                            input real stop_delay, output bit stopped);
    #0.5;
    expect_outputs("just after EN rose", code_value, 1'b0, 1'b0, half_value, 1'b1);
    stopped = stop_edge == 0;
    if (stopped) begin
      #(stop_delay - 0.5);
      compare("before the first edge", "edges", 5'(edges), 5'd0);
      power_down(3);
    end
  endtask

  // SEARCH
  // EN rises offset ns after a rising edge of the free clock, so below 50 ns the gated clock rises
  // with EN. With stop_edge at zero or above, EN falls stop_delay ns after that gated edge (after EN
  // rising for zero) and the search ends in power-down. The clock is held for hold_ticks after
  // gated edge hold_edge, at its high level or at its next low one.
  task automatic search(input int target, input real offset, input int stop_edge, input real stop_delay,
                        input int hold_edge, input int hold_ticks, input bit hold_high, input bit changing);
    logic [4:0] expected;
    int         pulses_before;
    real        rise_time;
    real        done_expected;
    bit         stopped;

    // A case whose threshold lies within the noise bound of a code has no exact expected code,
    // so it counts as a failure.
    loop.aim(target);
    compare("aim", "model's code", 5'(loop.expected_code()), 5'(target));
    checks++;
    if (loop.least_margin_mv() <= loop.NOISE_BOUND_MV) begin
      failures++;
      $display("FAIL %s: a code lies within the noise bound of the threshold", case_name);
    end

    raise_en(1'b0, 5'(target * 7 + 3), offset, changing, pulses_before, rise_time);
    expected = FIRST_TRIAL;
    after_rise(FIRST_TRIAL, 1'b0, stop_edge, stop_delay, stopped);
    if (stopped) return;

    for (int count = 1; count <= LAST_EDGE; count++) begin
      wait (edges >= count);
      #1;

      // reference search, fed by the decision latched at the previous STROBE
      if (count > FIRST_STROBE_EDGE && count <= DONE_EDGE && (count - FIRST_STROBE_EDGE) % 2 == 1) begin
        int bit_index = 4 - (count - FIRST_STROBE_EDGE - 1) / 2;
        if (cmp) expected[bit_index] = 1'b0;
        if (bit_index > 0) expected[bit_index - 1] = 1'b1;
      end

      expect_outputs($sformatf("edge %0d", count), expected,
                     count >= FIRST_STROBE_EDGE && count < DONE_EDGE && (count - FIRST_STROBE_EDGE) % 2 == 0,
                     count >= DONE_EDGE, count >= DONE_EDGE, 1'b1);
      compare($sformatf("edge %0d", count), "edges", 5'(edges), 5'(count));

      if (count == stop_edge) begin
        #(stop_delay - 1.0);
        power_down(3);
        return;
      end

      if (count == hold_edge && hold_ticks > 0) begin
        if (!hold_high) @(negedge clk_free);
        held_ticks = hold_ticks;
      end
    end

    compare("end", "code", code, 5'(loop.expected_code()));
    compare("end", "strobe pulses", 5'(strobe_pulses - pulses_before), 5'd5);
    // DONE comes with the thirteenth free clock edge after EN, or the twelfth where the gated clock rose
    // with EN, later by the stop where one fell before DONE.
    done_expected = rise_time - offset + PERIOD * (offset < PERIOD / 2 ? DONE_EDGE - 1 : DONE_EDGE);
    if (hold_edge >= 1 && hold_edge < DONE_EDGE) done_expected += hold_ticks * PERIOD / 2;
    compare_time("DONE", done_time, done_expected);
    if (hold_ticks == 0) begin
      checks++;
      if (done_time - rise_time > DONE_LIMIT) begin
        failures++;
        $display("FAIL %s: DONE %0.1f ns after EN", case_name, done_time - rise_time);
      end
    end
  endtask

  // WARM WAKE-UP
  // As search, with SKIP high and CODE_IN at value while EN rises. The code and the half-LSB leg
  // must be there from EN, DONE must come at edge SKIP_DONE_EDGE, and no STROBE may come at all.
  task automatic warm(input logic [4:0] value, input real offset, input int stop_edge, input real stop_delay,
                      input bit changing);
    int  pulses_before;
    real rise_time;
    real done_expected;
    bit  stopped;

    raise_en(1'b1, value, offset, changing, pulses_before, rise_time);
    after_rise(value, 1'b1, stop_edge, stop_delay, stopped);
    if (stopped) return;

    for (int count = 1; count <= SKIP_LAST_EDGE; count++) begin
      wait (edges >= count);
      #1;
      expect_outputs($sformatf("edge %0d", count), value, 1'b0, count >= SKIP_DONE_EDGE, 1'b1, 1'b1);
      compare($sformatf("edge %0d", count), "edges", 5'(edges), 5'(count));

      if (count == stop_edge) begin
        #(stop_delay - 1.0);
        power_down(3);
        return;
      end
    end

    compare("end", "strobe pulses", 5'(strobe_pulses - pulses_before), 5'd0);
    done_expected = rise_time - offset + PERIOD * (offset < PERIOD / 2 ? SKIP_DONE_EDGE - 1 : SKIP_DONE_EDGE);
    compare_time("DONE", done_time, done_expected);
    checks++;
    if (done_time - rise_time > SKIP_DONE_LIMIT) begin
      failures++;
      $display("FAIL %s: DONE %0.1f ns after EN", case_name, done_time - rise_time);
    end
  endtask

  // CASES
  initial begin
    #1;
    expect_outputs("power-up", FIRST_TRIAL, 1'b0, 1'b0, 1'b0, 1'b0);
    power_down(2);

    for (int target = 0; target < 32; target++) begin
      case_name = $sformatf("target %0d", target);
      search(target, 3.0 + (7 * target) % 97, -1, 0.0, 0, 0, 1'b0, 1'b0);
      power_down(2);
      case_name = $sformatf("target %0d, SKIP and CODE_IN changing after the sample", target);
      search(target, 97.0 - (11 * target) % 97, -1, 0.0, 0, 0, 1'b0, 1'b1);
      power_down(2);
    end

    for (int value = 0; value < 32; value++) begin
      case_name = $sformatf("skip to code %0d", value);
      warm(5'(value), 3.0 + (13 * value) % 97, -1, 0.0, 1'b0);
      power_down(2);
      case_name = $sformatf("skip to code %0d, SKIP and CODE_IN changing after the sample", value);
      warm(5'(value), 97.0 - (5 * value) % 97, -1, 0.0, 1'b1);
      power_down(2);
    end

    for (int stop = 0; stop <= LAST_EDGE; stop++) begin
      for (int phase = 0; phase < 2; phase++) begin
        if (stop == 0) begin
          case_name = $sformatf("EN low %0d ns after it rose, before the first edge", phase == 0 ? 10 : 35);
          search(9 + phase, 55.0, 0, phase == 0 ? 10.0 : 35.0, 0, 0, 1'b0, 1'b0);
        end else begin
          case_name = $sformatf("EN low after edge %0d, clock %s", stop, phase == 0 ? "high" : "low");
          search((11 * stop + 5) % 32, 20.0 + 40.0 * phase, stop, phase == 0 ? 20.0 : 70.0, 0, 0, 1'b0, phase == 1);
        end
        case_name = {case_name, ", next search"};
        search((7 * stop + 3 + phase) % 32, 75.0 - 40.0 * phase, -1, 0.0, 0, 0, 1'b0, 1'b0);
        power_down(2);
      end
    end

    for (int stop = 0; stop <= SKIP_LAST_EDGE; stop++) begin
      for (int phase = 0; phase < 2; phase++) begin
        string stopped;
        if (stop == 0) begin
          stopped = $sformatf("skip, EN low %0d ns after it rose, before the first edge", phase == 0 ? 10 : 35);
          case_name = stopped;
          warm(5'(21 + phase), 55.0, 0, phase == 0 ? 10.0 : 35.0, 1'b0);
        end else begin
          stopped = $sformatf("skip, EN low after edge %0d, clock %s", stop, phase == 0 ? "high" : "low");
          case_name = stopped;
          warm(5'(13 * stop + 7 * phase), 20.0 + 40.0 * phase, stop, phase == 0 ? 20.0 : 70.0, phase == 1);
        end
        case_name = {stopped, ", next search"};
        search((5 * stop + 9 + phase) % 32, 75.0 - 40.0 * phase, -1, 0.0, 0, 0, 1'b0, 1'b0);
        power_down(2);
        case_name = {stopped, ", next skip"};
        warm(5'(31 - 3 * stop - phase), 35.0 + 40.0 * phase, -1, 0.0, 1'b0);
        power_down(2);
      end
    end

    foreach (HOLD_EDGES[index]) begin
      for (int level = 0; level < 2; level++) begin
        case_name = $sformatf("clock held %s for %0d ticks after edge %0d", level == 0 ? "high" : "low",
                              4 + index + level, HOLD_EDGES[index]);
        search((3 * index + 17 + level) % 32, 30.0 + 40.0 * level, -1, 0.0, HOLD_EDGES[index], 4 + index + level,
               level == 0, 1'b0);
        power_down(2);
      end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
