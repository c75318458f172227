// Behavioural model of the LNA, the two rectifiers and the StrongARM comparator around the SAR.

module kuro_loop_model (
  input  logic [4:0] code,
  input  logic       half,
  input  logic       strobe,
  output logic       cmp
);

  // AMPLITUDES IN MV AT THE RECTIFIERS
  localparam real REFERENCE_MV = 89.1;
  localparam real OFFSET_MV    = 0.3;                 // comparator offset, referred to the OUT amplitude
  localparam real NOISE_MV     = 0.05;                // sigma of one decision's noise
  localparam real NOISE_BOUND_MV = 6.0 * NOISE_MV;    // exact bound of the twelve-draw sum

  real         scale_mv = 1.0;   // OUT amplitude per unit of stage transconductance
  int unsigned state = 32'h4b55524f;

  // STAGE AGAINST CODE
  // Affine DAC with I(8) = 1, I(0) = 0.3 and I(31) = 3, square-law gm and a degenerated stage whose
  // transconductance tends to 5 units. Gain steps fall from 1 dB at code 0 to 0.09 dB at code 31.
  function automatic real transconductance(input real code_value);
    real current;
    current = 0.3 + 0.0875 * code_value;
    return $sqrt(current) / (1.0 + 0.2 * $sqrt(current));
  endfunction

  function automatic real amplitude_mv(input real code_value);
    return scale_mv * transconductance(code_value);
  endfunction

  // TARGET
  // Puts the comparator's threshold (REF less the offset) halfway between the OUT amplitudes of
  // codes target and target + 1, so that target is the largest code at most at 14 dB.
  function automatic void aim(input int target);
    scale_mv = 2.0 * (REFERENCE_MV - OFFSET_MV) / (transconductance(target) + transconductance(target + 1));
  endfunction

  function automatic int expected_code();
    int found = 0;
    for (int trial = 0; trial < 32; trial++)
      if (amplitude_mv(trial) + OFFSET_MV < REFERENCE_MV) found = trial;
    return found;
  endfunction

  // Least distance of any code from the threshold, which must exceed NOISE_BOUND_MV for the
  // expected code to be exact.
  function automatic real least_margin_mv();
    real least = 1.0e9;
    real margin;
    for (int trial = 0; trial < 32; trial++) begin
      margin = amplitude_mv(trial) + OFFSET_MV - REFERENCE_MV;
      if (margin < 0.0) margin = -margin;
      if (margin < least) least = margin;
    end
    return least;
  endfunction

  // SEEDED NOISE
  // The sum of twelve uniform draws less six has unit variance and never leaves +/-6.
  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return real'(state) / 4294967296.0;
  endfunction

  function automatic real noise_mv();
    real sum = -6.0;
    for (int draw = 0; draw < 12; draw++) sum += uniform();
    return NOISE_MV * sum;
  endfunction

  // LATCH
  // The decision is taken at STROBE's rising edge and held by the SR latch until the next one.
  initial cmp = 1'b0;
  always @(posedge strobe)
    cmp <= amplitude_mv(real'(code) + (half ? 0.5 : 0.0)) + OFFSET_MV + noise_mv() > REFERENCE_MV;

endmodule
