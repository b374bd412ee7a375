// Self-checking testbench of hormac_ctrl driving the real-number stage model, one check set per conversion.
`timescale 1ns / 1ps
module hormac_logic_tb;

  localparam real PERIOD = 31.25;
  localparam real EDGE_TOLERANCE = 0.001;  // ns
  // Half an LSB of the nine bits behind the stage over the 1.0 V full scale.
  localparam real RESIDUE_TOLERANCE = 1.0e-3;  // V

  // STIMULUS
  // One entry per conversion: the input, and the decisions that replace the comparators' when forced is set.
  // Nine forced pairs differ from the input's own decision, and four are the bubble A = 0, B = 1. Forced
  // residues stay within the 1.0 V full scale.
  typedef struct {
    real        vin;
    bit         forced;
    logic [1:0] decision;  // {A, B}: {cmp_ge_lo, cmp_hi}
  } conversion_t;

  localparam int CONVERSIONS = 36;
  conversion_t stimulus[CONVERSIONS] = '{
      '{-0.50, 0, 2'b00}, '{-0.45, 0, 2'b00}, '{-0.35, 0, 2'b00}, '{-0.25, 0, 2'b00},
      '{-0.15, 0, 2'b00}, '{-0.13, 0, 2'b00}, '{-0.12, 0, 2'b00}, '{-0.05, 0, 2'b00},
      '{0.00, 0, 2'b00}, '{0.05, 0, 2'b00}, '{0.12, 0, 2'b00}, '{0.13, 0, 2'b00},
      '{0.15, 0, 2'b00}, '{0.25, 0, 2'b00}, '{0.35, 0, 2'b00}, '{0.45, 0, 2'b00},
      '{0.50, 0, 2'b00}, '{0.49, 0, 2'b00},
      '{0.05, 1, 2'b11}, '{0.20, 1, 2'b01}, '{-0.05, 1, 2'b00}, '{-0.20, 1, 2'b10},
      '{0.10, 1, 2'b01}, '{-0.10, 1, 2'b01}, '{0.00, 1, 2'b01}, '{0.24, 1, 2'b10},
      '{-0.24, 1, 2'b10}, '{0.20, 1, 2'b11}, '{-0.20, 1, 2'b00}, '{0.10, 1, 2'b10},
      '{-0.124, 0, 2'b00}, '{-0.126, 0, 2'b00}, '{0.124, 0, 2'b00}, '{0.126, 0, 2'b00},
      '{-0.499, 0, 2'b00}, '{0.499, 0, 2'b00}
  };

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic ph1, ph1e, ph2, strobe, rsta, preset, dpa, dna, dpb, dnb;
  logic [1:0] code;
  logic cmp_hi, cmp_ge_lo;  // from the model
  logic decide_hi, decide_ge_lo;  // into hormac_ctrl
  logic forced = 1'b0;
  logic [1:0] forced_decision = 2'b00;
  real vin = 0.0;
  real residue, vref;

  always #(PERIOD / 2) clk = !clk;

  assign decide_ge_lo = forced ? forced_decision[1] : cmp_ge_lo;
  assign decide_hi = forced ? forced_decision[0] : cmp_hi;

  hormac_ctrl ctrl (
      .clk, .rst_n, .cmp_hi(decide_hi), .cmp_ge_lo(decide_ge_lo), .ph1, .ph1e, .ph2, .strobe, .rsta, .preset,
      .dpa, .dna, .dpb, .dnb, .code
  );

  hormac_stage stage (
      .ph1, .ph1e, .ph2, .strobe, .rsta, .dpa, .dna, .dpb, .dnb, .vin, .cmp_hi, .cmp_ge_lo, .residue, .vref
  );

  // FAILURES
  int failures = 0;
  real worst_residue_error = 0.0;

  function automatic void fail(int conversion, string what);
    failures++;
    $display("FAIL conversion %0d at %0.3f ns: %s", conversion, $realtime, what);
  endfunction

  function automatic bit near(real a, real b);
    return (a - b) < EDGE_TOLERANCE && (b - a) < EDGE_TOLERANCE;
  endfunction

  function automatic void expect_time(int conversion, string what, real found, real wanted);
    if (!near(found, wanted))
      fail(conversion, $sformatf("%s is %0.3f ns, expected %0.3f ns", what, found, wanted));
  endfunction

  // EDGE TIMES
  realtime ph1_rise = -1, ph1_fall = -1, ph1e_rise = -1, ph1e_fall = -1, ph2_rise = -1, ph2_fall = -1;
  realtime strobe_rise = -1, strobe_fall = -1, rsta_rise = -1, rsta_fall = -1;

  always @(posedge ph1) ph1_rise = $realtime;
  always @(negedge ph1) ph1_fall = $realtime;
  always @(posedge ph1e) ph1e_rise = $realtime;
  always @(negedge ph1e) ph1e_fall = $realtime;
  always @(posedge ph2) ph2_rise = $realtime;
  always @(negedge ph2) ph2_fall = $realtime;
  always @(posedge strobe) strobe_rise = $realtime;
  always @(negedge strobe) strobe_fall = $realtime;
  always @(posedge rsta) rsta_rise = $realtime;
  always @(negedge rsta) rsta_fall = $realtime;

  // RECORD OF EACH CONVERSION
  // sampling counts the ph1 windows since reset; amplifying is the conversion in the present ph2 window.
  int sampling = -1;
  int amplifying = -1;
  real sampled[CONVERSIONS];
  logic [1:0] decided[CONVERSIONS];

  always @(posedge ph1) begin
    sampling++;
    if (sampling < CONVERSIONS) begin
      vin = stimulus[sampling].vin;
      forced = stimulus[sampling].forced;
      forced_decision = stimulus[sampling].decision;
    end
  end

  always @(negedge ph1e) if (sampling >= 0 && sampling < CONVERSIONS) sampled[sampling] = vin;

  // hormac_ctrl registers the decisions on the edge that ends the strobe.
  always @(negedge strobe) if (sampling >= 0 && sampling < CONVERSIONS) decided[sampling] = {decide_ge_lo, decide_hi};

  always @(posedge ph2) amplifying = sampling;

  // NO OVERLAP
  always @(ph1, ph2) if (ph1 && ph2) fail(sampling, "ph1 and ph2 are high together");

  // SAMPLING WINDOW, checked half a period into the ph2 edge that ends it
  always @(posedge ph2) begin
    #(PERIOD / 2);
    if (amplifying >= 0) begin
      expect_time(amplifying, "ph1", ph1_fall - ph1_rise, 7 * PERIOD);
      expect_time(amplifying, "ph1e", ph1e_fall - ph1e_rise, 6 * PERIOD);
      expect_time(amplifying, "ph1e rise after ph1 rise", ph1e_rise - ph1_rise, 0.0);
      expect_time(amplifying, "strobe", strobe_fall - strobe_rise, PERIOD);
      expect_time(amplifying, "strobe rise after ph1e fall", strobe_rise - ph1e_fall, 0.0);
      expect_time(amplifying, "strobe fall after ph1 fall", strobe_fall - ph1_fall, 0.0);
      expect_time(amplifying, "gap from ph1 to ph2", ph2_rise - ph1_fall, PERIOD);
      // The first sampling window after reset finds rsta already high from the reset.
      if (amplifying > 0) expect_time(amplifying, "rsta rise after ph1 rise", rsta_rise - ph1_rise, 0.0);
      expect_time(amplifying, "rsta fall after ph2 rise", rsta_fall - ph2_rise, 0.0);
    end
  end

  // AMPLIFICATION WINDOW, checked half a period into the ph1 edge that ends it
  always @(posedge ph1) begin
    #(PERIOD / 2);
    if (amplifying >= 0) begin
      expect_time(amplifying, "ph2", ph2_fall - ph2_rise, 7 * PERIOD);
      expect_time(amplifying, "gap from ph2 to ph1", ph1_rise - ph2_fall, PERIOD);
    end
  end

  // LEVELS, at the middle of every period
  always @(negedge clk) begin
    if (rst_n && ph2 && rsta) fail(amplifying, "rsta is high in amplification");
    if (rst_n && ph1 && !rsta) fail(sampling, "rsta is low in sampling");
    if (rst_n && ph2 && amplifying >= 0 && amplifying < CONVERSIONS) begin
      logic a, b;
      {a, b} = decided[amplifying];
      if ({dpa, dna, dpb, dnb} != {a, !a, b, !b})
        fail(amplifying, $sformatf("selects dpa dna dpb dnb are %b%b%b%b for A = %b, B = %b", dpa, dna, dpb, dnb, a, b));
      if (code != 2'(a) + 2'(b))
        fail(amplifying, $sformatf("code is %0d for A = %b, B = %b", code, a, b));
    end else if (rst_n && !ph2 && {dpa, dna, dpb, dnb} != 4'b0000) begin
      fail(amplifying, $sformatf("selects dpa dna dpb dnb are %b%b%b%b outside ph2", dpa, dna, dpb, dnb));
    end
  end

  // RESIDUE
  // The model's residue is final from the falling edge of ph2; it is read half a period later, in the gap.
  int amplified = 0;
  bit pair_seen[4];  // indexed by {A, B}

  always @(negedge ph2) begin
    int conversion;
    real expected, error;
    logic a, b;
    conversion = amplifying;
    #(PERIOD / 2);
    if (conversion >= 0 && conversion < CONVERSIONS) begin
      {a, b} = decided[conversion];
      pair_seen[{a, b}] = 1'b1;
      expected = 2.0 * sampled[conversion] - (real'(a) + real'(b) - 1.0) * vref;
      error = residue - expected;
      if (error < 0) error = -error;
      if (error > worst_residue_error) worst_residue_error = error;
      if (error > RESIDUE_TOLERANCE)
        fail(conversion, $sformatf("residue %0.6f V for vin %0.4f V, A = %b, B = %b, expected %0.6f V",
                                   residue, sampled[conversion], a, b, expected));
      amplified++;
    end
  end

  // RUN
  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    fork
      wait (amplified == CONVERSIONS);
      #((CONVERSIONS + 4) * 16 * PERIOD);
    join_any
    if (amplified != CONVERSIONS)
      fail(amplified, $sformatf("only %0d of %0d conversions were amplified", amplified, CONVERSIONS));
    for (int pair = 0; pair < 4; pair++)
      if (!pair_seen[pair]) fail(-1, $sformatf("no conversion was amplified with A = %0d, B = %0d", pair / 2, pair % 2));
    $display("conversions = %0d", amplified);
    $display("residue_error_mv = %0.4f", worst_residue_error * 1e3);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
