// Eight conversions of hormac_ctrl at 32 MHz with every decision pair, dumped for power analysis.
`timescale 1ns / 1ps
module hormac_ctrl_activity;

  localparam real PERIOD = 31.25;
  localparam int CONVERSIONS = 8;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp_hi = 1'b0;
  logic cmp_ge_lo = 1'b0;
  logic ph1, ph1e, ph2, strobe, rsta, preset, dpa, dna, dpb, dnb;
  logic [1:0] code;

  // The bubble (A = 0, B = 1) is left out: the comparators of a working stage never give it.
  logic [1:0] decisions[CONVERSIONS] = '{2'b00, 2'b10, 2'b11, 2'b10, 2'b00, 2'b11, 2'b10, 2'b10};

  hormac_ctrl dut (.*);

  always #(PERIOD / 2) clk = !clk;

  initial begin
    string file;
    if (!$value$plusargs("vcd=%s", file)) file = "activity.vcd";

    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // first whole conversion starts at the first ph2 edge
    @(posedge ph2);
    @(negedge clk);
    $dumpfile(file);
    $dumpvars(0, dut);
    for (int conversion = 0; conversion < CONVERSIONS; conversion++) begin
      @(posedge strobe);
      #(PERIOD / 4) {cmp_ge_lo, cmp_hi} = decisions[conversion];
    end
    @(posedge ph2);
    @(negedge clk);
    $dumpflush;
    $finish;
  end

endmodule
