// Reset test of hormac_ctrl: rst_n asserted and released at points across the count, outputs checked for X and Z.
`timescale 1ns / 1ps
module hormac_ctrl_reset;

  localparam real PERIOD = 31.25;
  localparam int CHECKED_PERIODS = 40;  // two and a half conversions after each release

  // RELEASE POINTS
  // One column a point. count: the counter value in whose period rst_n falls (-1: asserted from power-up);
  // assert_ns and release_ns: offsets after the rising clock edge; held: rising edges that pass with rst_n low.
  //   power-up, released between edges
  //   mid-amplification
  //   mid-sampling, asserted at the falling clock edge
  //   strobe period, released 0.5 ns before a rising edge
  //   decision gap
  //   gap before sampling, a pulse between two edges
  //   first amplification period, asserted and released on rising edges
  //   last period of ph1e, released at the falling clock edge
  //   last amplification period, long reset
  //   first sampling period, close to the next edges
  localparam int RELEASES = 10;
  int  count[RELEASES] = '{-1, 3, 10, 14, 15, 7, 0, 13, 6, 8};
  real assert_ns[RELEASES] = '{0.0, 5.0, 15.625, 0.5, 25.0, 1.0, 0.0, 30.0, 12.5, 31.0};
  int  held[RELEASES] = '{3, 2, 1, 1, 3, 0, 1, 2, 5, 1};
  real release_ns[RELEASES] = '{10.0, 20.0, 7.3, 30.75, 12.0, 20.0, 0.0, 15.625, 3.0, 31.0};

  localparam int OUTPUTS = 12;
  string names[OUTPUTS] = '{"ph1", "ph1e", "ph2", "strobe", "rsta", "preset", "dpa", "dna", "dpb", "dnb", "code[1]",
                            "code[0]"};

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp_hi = 1'b0;
  logic cmp_ge_lo = 1'b0;
  logic ph1, ph1e, ph2, strobe, rsta, preset, dpa, dna, dpb, dnb;
  logic [1:0] code;
  logic [OUTPUTS-1:0] outputs;

  hormac_ctrl dut (.*);

  assign outputs = {ph1, ph1e, ph2, strobe, rsta, preset, dpa, dna, dpb, dnb, code};

  always #(PERIOD / 2) clk = !clk;

  // COMPARATOR DECISIONS
  // A fixed pseudo-random pair each period, so that the decision registers take both values.
  logic [7:0] lfsr = 8'h5a;

  always @(negedge clk) begin
    lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
    {cmp_ge_lo, cmp_hi} = lfsr[1:0];
  end

  // UNKNOWN OUTPUTS
  // Each output bit is counted once, the first time it is X or Z at a clock edge after a release.
  logic [OUTPUTS-1:0] unknown = '0;
  bit checking = 1'b0;
  int current = 0;

  task automatic check_outputs(string edge_name);
    logic level;
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
      level = outputs[OUTPUTS-1-bit_index];
      if (level !== 1'b0 && level !== 1'b1 && !unknown[OUTPUTS-1-bit_index]) begin
        unknown[OUTPUTS-1-bit_index] = 1'b1;
        $display("UNKNOWN %s is %b at the %s clock edge at %0.3f ns, release point %0d", names[bit_index], level,
                 edge_name, $realtime, current);
      end
    end
  endtask

  always @(posedge clk) if (checking) check_outputs("rising");
  always @(negedge clk) if (checking) check_outputs("falling");

  // RUN
  initial begin
    for (current = 0; current < RELEASES; current++) begin
      if (count[current] >= 0) begin
        // At the edge the count still holds the period that ends there.
        do @(posedge clk); while (4'(dut.count + 4'd1) != 4'(count[current]));
        #(assert_ns[current]);
        checking = 1'b0;
        rst_n = 1'b0;
        $display("release point %0d: rst_n low at %0.3f ns in the period of count %0d", current, $realtime,
                 count[current]);
      end
      repeat (held[current]) @(posedge clk);
      #(release_ns[current]);
      rst_n = 1'b1;
      checking = 1'b1;
      $display("release point %0d: rst_n high at %0.3f ns", current, $realtime);
      repeat (CHECKED_PERIODS) @(posedge clk);
    end
    $display("releases = %0d", RELEASES);
    $display("reset_unknowns = %0d", $countones(unknown));
    if (unknown != '0) $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
