// Successive-approximation search for the LNA bias code at every wake-up.

module kuro_sar (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       half,
  output logic       strobe,
  output logic       det_en,
  output logic       done
);

  // Every flop resets to zero, and the code MSB is stored inverted. Verilator starts
  // every flop at zero and sees no EN edge at time zero, so a flop that sets on reset
  // would come up wrong in d_cosim.
  localparam logic [4:0] STORED_INVERTED = 5'b10000;

  logic [3:0] wake;      // stages 0 and 1 synchronise EN, 2 and 3 wait for the bias
  logic [4:0] decided;   // fills from the MSB, bit 0 is done
  logic [4:0] code_q;
  logic       strobe_q;
  logic [4:0] trial;
  logic [4:0] code_next;

  // TRIAL BIT AND NEXT CODE
  assign trial = ~decided & {1'b1, decided[4:1]};
  assign code_next = ((cmp ? code & ~trial : code) | {1'b0, trial[4:1]}) ^ STORED_INVERTED;

  // WAKE-UP
  always_ff @(posedge clk or negedge en) begin
    if (!en) wake <= '0;
    else     wake <= {wake[2:0], 1'b1};
  end

  // STROBE
  always_ff @(posedge clk or negedge en) begin
    if (!en) strobe_q <= 1'b0;
    else     strobe_q <= wake[3] & ~strobe_q & ~decided[0];
  end

  // DECISIONS
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      decided <= '0;
      code_q  <= '0;
    end else if (strobe_q) begin
      decided <= {1'b1, decided[4:1]};
      code_q  <= code_next;
    end
  end

  // OUTPUTS
  assign code   = code_q ^ STORED_INVERTED;
  assign strobe = strobe_q;
  assign done   = decided[0];
  assign half   = decided[0];
  // The detectors stay on after DONE, so that RFOUT keeps the load under which the search
  // balanced. EN still turns them off in power-down.
  assign det_en = en;

endmodule
