// Vector wrapper of hormac_ctrl for ngspice's d_cosim, which reorders separate ports.
`timescale 1ns / 1ps
module hormac_ctrl_cosim (
    input  logic [3:0]  inputs,   // clk, rst_n, cmp_hi, cmp_ge_lo
    output logic [11:0] outputs   // ph1, ph1e, ph2, strobe, rsta, preset, dpa, dna, dpb, dnb, code[1], code[0]
);

  logic [1:0] code;

  hormac_ctrl ctrl (
      .clk(inputs[3]),
      .rst_n(inputs[2]),
      .cmp_hi(inputs[1]),
      .cmp_ge_lo(inputs[0]),
      .ph1(outputs[11]),
      .ph1e(outputs[10]),
      .ph2(outputs[9]),
      .strobe(outputs[8]),
      .rsta(outputs[7]),
      .preset(outputs[6]),
      .dpa(outputs[5]),
      .dna(outputs[4]),
      .dpb(outputs[3]),
      .dnb(outputs[2]),
      .code(code)
  );

  assign outputs[1:0] = code;

endmodule
