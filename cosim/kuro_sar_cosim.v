// Shell that gives the SAR one input and one output vector for d_cosim.

module kuro_sar_cosim (
  input  wire [8:0] from_spice,  // clk, en, cmp, skip, code_in[4:0]
  output wire [8:0] to_spice     // code[4:0], half, strobe, det_en, done
);

  kuro_sar sar (
    .clk     (from_spice[8]),
    .en      (from_spice[7]),
    .cmp     (from_spice[6]),
    .skip    (from_spice[5]),
    .code_in (from_spice[4:0]),
    .code    (to_spice[8:4]),
    .half    (to_spice[3]),
    .strobe  (to_spice[2]),
    .det_en  (to_spice[1]),
    .done    (to_spice[0])
  );

endmodule
