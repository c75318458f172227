// Successive-approximation search for the LNA bias code at every wake-up.

module kuro_sar (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  input  logic       skip,
  input  logic [4:0] code_in,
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
  logic [4:0] code_held;
  logic       strobe_q;
  logic       skipping;  // SKIP as sampled at the third edge
  logic       sample;
  logic       passing;
  logic [4:0] trial;
  logic [4:0] code_next;

  // TRIAL BIT AND NEXT CODE
  assign code_held = code_q ^ STORED_INVERTED;
  assign trial = ~decided & {1'b1, decided[4:1]};
  assign code_next = ((cmp ? code_held & ~trial : code_held) | {1'b0, trial[4:1]}) ^ STORED_INVERTED;

  // WAKE-UP
  always_ff @(posedge clk or negedge en) begin
    if (!en) wake <= '0;
    else     wake <= {wake[2:0], 1'b1};
  end

  // SKIP SAMPLE
  // SKIP and CODE_IN are read at the first edge that sees the synchronised EN. The enable comes
  // from the second and third stages, so it never meets a metastable first stage, and at the
  // short first pulse every flop but the first still loads its reset value.
  assign sample = wake[1] & ~wake[2];

  always_ff @(posedge clk or negedge en) begin
    if (!en)         skipping <= 1'b0;
    else if (sample) skipping <= skip;
  end

  // STROBE
  always_ff @(posedge clk or negedge en) begin
    if (!en) strobe_q <= 1'b0;
    else     strobe_q <= wake[3] & ~strobe_q & ~decided[0];
  end

  // DECISIONS
  // A warm wake-up loads CODE_IN at the sample and sets every decision one edge later, so DONE
  // comes with the last wait stage and no STROBE follows.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      decided <= '0;
      code_q  <= '0;
    end else if (sample & skip) begin
      code_q  <= code_in ^ STORED_INVERTED;
    end else if (skipping) begin
      decided <= '1;
    end else if (strobe_q) begin
      decided <= {1'b1, decided[4:1]};
      code_q  <= code_next;
    end
  end

  // OUTPUTS
  // CODE_IN and the half-LSB leg reach the DAC as soon as EN rises with SKIP high, so that the
  // bias settles through the synchroniser and wait stages. From the sample on, the flops hold the
  // same code and the pins are ignored. The pins are static across the hand-over, so the code
  // does not glitch there.
  assign passing = en & skip & ~wake[2];
  assign code    = passing ? code_in : code_held;
  assign half    = passing | skipping | decided[0];
  assign strobe  = strobe_q;
  assign done    = decided[0];
  // The detectors stay on after DONE, so that RFOUT keeps the load under which the search
  // balanced. EN still turns them off in power-down.
  assign det_en  = en;

endmodule
