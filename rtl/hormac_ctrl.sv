// Phase generation, decision registers and DAC select decode of one HORMAC conversion.
`timescale 1ns / 1ps
module hormac_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_hi,     // vin above +Vref/4
    input  logic       cmp_ge_lo,  // vin above -Vref/4
    output logic       ph1,
    output logic       ph1e,
    output logic       ph2,
    output logic       strobe,
    output logic       rsta,       // amplifier reset
    output logic       preset,     // SC CMFB preset, from reset to the first ph2 edge
    output logic       dpa,        // Cs+a to vrefp, Cs-a to vrefn
    output logic       dna,        // Cs+a to vrefn, Cs-a to vrefp
    output logic       dpb,
    output logic       dnb,
    output logic [1:0] code        // D + 1
);

  // PERIODS OF ONE CONVERSION
  localparam logic [3:0] AMP_LAST = 4'd6;
  localparam logic [3:0] SAMPLE_FIRST = 4'd8;
  localparam logic [3:0] EARLY_LAST = 4'd13;
  localparam logic [3:0] STROBE_PERIOD = 4'd14;
  localparam logic [3:0] DECIDE_PERIOD = 4'd15;
  localparam logic [3:0] RESET_PERIOD = 4'd7;

  logic [3:0] count;
  logic [3:0] next;
  logic       above_lo;  // A
  logic       above_hi;  // B
  logic       amplify;

  assign next = count + 4'd1;
  assign amplify = next <= AMP_LAST;

  // COUNTER AND DECISIONS
  // Reset parks the count in the gap before sampling, so the first amplification follows a whole sampling phase.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count    <= RESET_PERIOD;
      above_lo <= 1'b0;
      above_hi <= 1'b0;
      code     <= 2'd0;
    end else begin
      count <= next;
      if (next == DECIDE_PERIOD) begin
        above_lo <= cmp_ge_lo;
        above_hi <= cmp_hi;
        code     <= {1'b0, cmp_ge_lo} + {1'b0, cmp_hi};
      end
    end
  end

  // REGISTERED PHASES
  // Every output is taken from the next count, so all of them change on one clock edge and ph1 and ph2 never overlap.
  // The amplifier reset runs from the first sampling period to the ph2 edge, and is held through rst_n as well.
  // The SC CMFB preset lasts from reset to the first ph2 edge, while the amplifier is in reset anyway, so that the
  // amplifier's bias and CM loops are up from the supply ramp before the sense capacitors keep their charge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ph1    <= 1'b0;
      ph1e   <= 1'b0;
      ph2    <= 1'b0;
      strobe <= 1'b0;
      rsta   <= 1'b1;
      preset <= 1'b1;
      dpa    <= 1'b0;
      dna    <= 1'b0;
      dpb    <= 1'b0;
      dnb    <= 1'b0;
    end else begin
      ph1    <= (next >= SAMPLE_FIRST) && (next <= STROBE_PERIOD);
      ph1e   <= (next >= SAMPLE_FIRST) && (next <= EARLY_LAST);
      ph2    <= amplify;
      strobe <= next == STROBE_PERIOD;
      rsta   <= next >= SAMPLE_FIRST;
      preset <= preset && !amplify;
      dpa    <= amplify && above_lo;
      dna    <= amplify && !above_lo;
      dpb    <= amplify && above_hi;
      dnb    <= amplify && !above_hi;
    end
  end

endmodule
