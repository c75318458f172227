// Shell that gives the SAR one input and one output vector for d_cosim.

module kuro_sar_cosim (
  input  wire [2:0] from_spice,  // clk, en, cmp
  output wire [8:0] to_spice     // code[4:0], half, strobe, det_en, done
);

  kuro_sar sar (
    .clk    (from_spice[2]),
    .en     (from_spice[1]),
    .cmp    (from_spice[0]),
    .code   (to_spice[8:4]),
    .half   (to_spice[3]),
    .strobe (to_spice[2]),
    .det_en (to_spice[1]),
    .done   (to_spice[0])
  );

endmodule
