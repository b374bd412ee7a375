// Real-number model of one HORMAC conversion: sampling, sub-ADC, flip-around residue and its settling.
`timescale 1ns / 1ps
module hormac_stage (
    input  logic ph1, ph1e, ph2, strobe, rsta,
    input  logic dpa, dna, dpb, dnb,
    input  real  vin,        // differential input, V
    output logic cmp_hi,     // vin above +Vref/4, from the strobe
    output logic cmp_ge_lo,  // vin above -Vref/4, from the strobe
    output real  residue,    // differential output, V, final from the falling edge of ph2
    output real  vref        // the reference at the pins that the model uses, V
);

  localparam real PI = 3.14159265358979;
  localparam real STEP_NS = 0.05;  // settling integration step
  localparam real STAGE_GAIN = 2.0;  // input-referred hold noise back to the output

  // PARAMETERS, NOMINAL TT
  real cs_a_ff = 250.13;
  real cs_b_ff = 250.13;
  real cf_ff = 500.26;
  real cp_ff = 120.0;
  real vref_v = 0.5;
  real gain_db = 105.4;
  real unity_mhz = 20.0;  // integrator of the fitted loop gain
  real zero_mhz = 40.0;  // left-half-plane zero of the doublet
  real pole2_mhz = 60.0;
  real slew_v_per_us = 40.0;
  real reset_fraction = 0.0;  // share of the previous residue left on the outputs by the reset
  real offset_hi_mv = 0.0;
  real offset_lo_mv = 0.0;
  real sampled_noise_uv = 106.0;  // input-referred, differential
  real hold_noise_uv = 151.0;  // input-referred, at the next stage's capacitors
  real next_stage_noise_uv = 54.5;  // input-referred, the back end's own sampling
  bit  noise_on = 1'b1;

  function automatic void set_parameter(string name, real value);
    case (name)
      "cs_a_ff": cs_a_ff = value;
      "cs_b_ff": cs_b_ff = value;
      "cf_ff": cf_ff = value;
      "cp_ff": cp_ff = value;
      "vref_v": vref_v = value;
      "gain_db": gain_db = value;
      "unity_mhz": unity_mhz = value;
      "zero_mhz": zero_mhz = value;
      "pole2_mhz": pole2_mhz = value;
      "slew_v_per_us": slew_v_per_us = value;
      "reset_fraction": reset_fraction = value;
      "offset_hi_mv": offset_hi_mv = value;
      "offset_lo_mv": offset_lo_mv = value;
      "sampled_noise_uv": sampled_noise_uv = value;
      "hold_noise_uv": hold_noise_uv = value;
      "next_stage_noise_uv": next_stage_noise_uv = value;
      default: $fatal(1, "model parameters: unknown name %s", name);
    endcase
  endfunction

  // PARAMETER FILE
  // Lines are 'name value'; blank lines and lines starting with # are skipped, anything else stops the run.
  // $sscanf under Verilator returns -1 for a line shorter than its format, so the words are checked apart.
  function automatic bit number_word(string word);
    if (word.len() == 0) return 1'b0;
    for (int index = 0; index < word.len(); index++)
      if (!(word[index] inside {["0" : "9"], ".", "e", "E", "+", "-"})) return 1'b0;
    return 1'b1;
  endfunction

  initial begin
    string path, line, name, word, extra;
    real value;
    int fd, noise;
    if ($value$plusargs("model_params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "model parameters: can't open %s", path);
      while ($fgets(line, fd) > 0) begin
        if (line.len() < 2 || line[0] == "#") continue;
        word = "";
        if ($sscanf(line, "%s %s %s", name, word, extra) == 3 || !number_word(word)
            || $sscanf(word, "%f", value) != 1)
          $fatal(1, "model parameters: can't read '%s' in %s", line, path);
        set_parameter(name, value);
      end
      $fclose(fd);
    end
    if ($value$plusargs("model_noise=%d", noise)) noise_on = noise != 0;
    if (cf_ff <= 0 || cs_a_ff <= 0 || cs_b_ff <= 0 || cp_ff < 0 || unity_mhz <= 0 || pole2_mhz <= 0
        || zero_mhz <= 0 || slew_v_per_us <= 0)
      $fatal(1, "model parameters: a capacitor, frequency or slew rate is out of range");
    vref = vref_v;
  end

  // GAUSSIAN NOISE
  logic [63:0] state = 64'h2545_f491_4f6c_dd1d;  // fixed seed

  function automatic real gaussian();
    real first;
    state = hormac_noise_pkg::next_state(state);
    first = hormac_noise_pkg::uniform(state);
    state = hormac_noise_pkg::next_state(state);
    return hormac_noise_pkg::gaussian(first, hormac_noise_pkg::uniform(state));
  endfunction

  function automatic real noise(real rms_uv);
    return noise_on ? rms_uv * 1e-6 * gaussian() : 0.0;
  endfunction

  // BOTTOM-PLATE SAMPLING
  // The summing nodes open with ph1e, so the charge on every capacitor is fixed at that edge.
  real sampled;

  always @(negedge ph1e) sampled = vin + noise(sampled_noise_uv);

  // SUB-ADC
  always @(posedge strobe) begin
    cmp_hi = vin > vref / 4.0 + offset_hi_mv * 1e-3;
    cmp_ge_lo = vin > -vref / 4.0 + offset_lo_mv * 1e-3;
  end

  // DAC SELECTS
  // The selects change on the same clock edge as ph2, so each half's weight is taken when its select rises and
  // cleared in the sampling phase.
  real weight_a, weight_b;

  always @(posedge ph1) begin
    weight_a = 0.0;
    weight_b = 0.0;
  end

  always @(dpa, dna) begin
    if (dpa && dna) $error("hormac_stage: dpa and dna both high at %0t", $realtime);
    else if (dpa || dna) weight_a = dpa ? 1.0 : -1.0;
  end

  always @(dpb, dnb) begin
    if (dpb && dnb) $error("hormac_stage: dpb and dnb both high at %0t", $realtime);
    else if (dpb || dnb) weight_b = dpb ? 1.0 : -1.0;
  end

  // FLIP-AROUND RESIDUE
  function automatic real ideal_residue(real vs, real da, real db);
    real beta, loop_gain;
    beta = cf_ff / (cs_a_ff + cs_b_ff + cf_ff + cp_ff);
    loop_gain = 10.0 ** (gain_db / 20.0) * beta;
    return ((cs_a_ff + cs_b_ff + cf_ff) * vs - (cs_a_ff * da + cs_b_ff * db) * vref) / cf_ff
           / (1.0 + 1.0 / loop_gain);
  endfunction

  // SETTLING
  // Loop gain wu (1 + s/wz) / (s (1 + s/wp)): the feed-forward amplifier's doublet keeps the phase margin above
  // 90 deg, which two plain poles can't. The integrator's rate is held to the slew rate, and the phase starts from
  // what the amplifier reset left of the previous residue.
  function automatic real settle(real target, real start, real window_ns);
    real unity, zero, pole, slew, drive, rate, output_v, decay;
    int steps;
    unity = 2.0 * PI * unity_mhz * 1e-3;  // rad/ns
    zero = 2.0 * PI * zero_mhz * 1e-3;
    pole = 2.0 * PI * pole2_mhz * 1e-3;
    slew = slew_v_per_us * 1e-3;  // V/ns
    decay = 1.0 - $exp(-pole * STEP_NS);
    steps = int'(window_ns / STEP_NS);
    drive = start;
    output_v = start;
    for (int step = 0; step < steps; step++) begin
      rate = unity * (target - output_v);
      if (rate > slew) rate = slew;
      if (rate < -slew) rate = -slew;
      drive += rate * STEP_NS;
      output_v += (drive + rate / zero - output_v) * decay;
    end
    return output_v;
  endfunction

  realtime amplify_start;
  real window_ns;

  always @(posedge ph2) amplify_start = $realtime;

  always @(negedge ph2) begin
    window_ns = $realtime - amplify_start;
    if (weight_a == 0.0 || weight_b == 0.0)
      $error("hormac_stage: a DAC half had no select in the phase that ended at %0t", $realtime);
    residue = settle(ideal_residue(sampled, weight_a, weight_b), reset_fraction * residue, window_ns)
              + noise(STAGE_GAIN * hold_noise_uv);
  end

  initial begin
    residue = 0.0;
    cmp_hi = 1'b0;
    cmp_ge_lo = 1'b0;
  end

endmodule
