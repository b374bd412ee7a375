// Model testbench: hormac_ctrl and hormac_stage with a sine or forced-decision source and an ideal 9-bit back end.
`timescale 1ns / 1ps
module hormac_model_top;

  localparam real PI = 3.14159265358979;
  localparam real CONVERSION_NS = 500.0;
  localparam int BACK_END_LEVELS = 512;
  localparam int WARM_UP = 4;  // conversions before the record

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic ph1, ph1e, ph2, strobe, rsta, preset, dpa, dna, dpb, dnb;
  logic [1:0] code;
  logic cmp_hi, cmp_ge_lo;
  logic decide_hi, decide_ge_lo;
  logic forced = 1'b0;
  logic force_hi = 1'b0;
  logic force_ge_lo = 1'b0;
  real vin = 0.0;
  real residue, vref;

  always #15.625 clk = ~clk;

  assign decide_hi = forced ? force_hi : cmp_hi;
  assign decide_ge_lo = forced ? force_ge_lo : cmp_ge_lo;

  hormac_ctrl ctrl (
      .clk, .rst_n, .cmp_hi(decide_hi), .cmp_ge_lo(decide_ge_lo), .ph1, .ph1e, .ph2, .strobe, .rsta, .preset,
      .dpa, .dna, .dpb, .dnb, .code
  );

  hormac_stage stage (
      .ph1, .ph1e, .ph2, .strobe, .rsta, .dpa, .dna, .dpb, .dnb, .vin, .cmp_hi, .cmp_ge_lo, .residue, .vref
  );

  // SINE SOURCE
  // The input is evaluated on every falling clock edge, half a period ahead of the sampling edge, which only
  // shifts the tone's phase.
  bit sine = 1'b0;
  real amplitude = 0.472;
  real frequency_mhz;
  int samples = 4096;
  int cycles = 2039;
  int noise = 1;

  always @(negedge clk) if (sine) vin = amplitude * $sin(2.0 * PI * frequency_mhz * 1e-3 * $realtime);

  // IDEAL BACK END
  // The rest of the pipeline quantises the residue over +-Vref with its own sampling noise (the stage reads it
  // with its parameters), and the output code is 256 D + q on 0 to 1023.

  function automatic int back_end(real level);
    int step;
    step = $rtoi($floor((level + vref) / (2.0 * vref) * BACK_END_LEVELS));
    if (step < 0) step = 0;
    if (step > BACK_END_LEVELS - 1) step = BACK_END_LEVELS - 1;
    return step;
  endfunction

  // NEXT-STAGE NOISE
  logic [63:0] state = 64'h9e37_79b9_7f4a_7c15;  // fixed seed, apart from the stage's

  function automatic real gaussian();
    real first;
    state = hormac_noise_pkg::next_state(state);
    first = hormac_noise_pkg::uniform(state);
    state = hormac_noise_pkg::next_state(state);
    return hormac_noise_pkg::gaussian(first, hormac_noise_pkg::uniform(state));
  endfunction

  // RUN
  int conversions = 0;

  // One conversion is sampled in periods 8 to 14 and amplified in periods 0 to 6; its residue and code are read
  // on the clock edge after ph2 falls, and the next input is set there.
  initial begin
    string force_path, residues_path, line;
    int force_fd, residues_fd, read, above_lo, above_hi;
    real next_vin;

    void'($value$plusargs("model_noise=%d", noise));

    if ($value$plusargs("model_force=%s", force_path)) begin
      // FORCED DECISIONS: lines 'vin A B'
      if (!$value$plusargs("model_residues=%s", residues_path)) $fatal(1, "+model_force needs +model_residues");
      force_fd = $fopen(force_path, "r");
      if (force_fd == 0) $fatal(1, "can't open %s", force_path);
      residues_fd = $fopen(residues_path, "w");
      if (residues_fd == 0) $fatal(1, "can't write %s", residues_path);
      $fdisplay(residues_fd, "vin a b residue vref");
      forced = 1'b1;
      while ($fgets(line, force_fd) > 0) begin
        if (line.len() < 2 || line[0] == "#") continue;
        read = $sscanf(line, "%f %d %d", next_vin, above_lo, above_hi);
        if (read != 3 || above_lo < 0 || above_lo > 1 || above_hi < 0 || above_hi > 1)
          $fatal(1, "%s: can't read '%s'", force_path, line);
        vin = next_vin;
        force_ge_lo = above_lo[0];
        force_hi = above_hi[0];
        if (conversions == 0) begin
          #100 rst_n = 1'b1;
        end
        @(negedge ph2);
        @(posedge clk);
        $fdisplay(residues_fd, "%.9f %0d %0d %.9f %.9f", next_vin, above_lo, above_hi, residue, vref);
        conversions++;
      end
      $fclose(force_fd);
      $fclose(residues_fd);
      if (conversions == 0) $fatal(1, "%s holds no conversion", force_path);
      $finish;
    end else begin
      run_sine();
      $finish;
    end
  end

  // COHERENT SINE
  task automatic run_sine();
    string codes_path;
    int codes_fd, step;
    real level, sampled_vin;
    if (!$value$plusargs("model_codes=%s", codes_path)) $fatal(1, "give +model_codes=FILE or +model_force=FILE");
    void'($value$plusargs("model_samples=%d", samples));
    void'($value$plusargs("model_cycles=%d", cycles));
    void'($value$plusargs("model_amplitude=%f", amplitude));
    if (samples < 16 || cycles < 1 || 2 * cycles >= samples) $fatal(1, "bad samples or cycles");
    frequency_mhz = real'(cycles) / real'(samples) / (CONVERSION_NS * 1e-3);
    codes_fd = $fopen(codes_path, "w");
    if (codes_fd == 0) $fatal(1, "can't write %s", codes_path);
    $fdisplay(codes_fd, "# samples %0d cycles %0d amplitude %.6f frequency_mhz %.9f", samples, cycles, amplitude,
              frequency_mhz);
    $fdisplay(codes_fd, "vin code step output residue");
    sine = 1'b1;
    #100 rst_n = 1'b1;
    for (int conversion = 0; conversion < samples + WARM_UP; conversion++) begin
      @(negedge ph1e);
      sampled_vin = vin;
      @(negedge ph2);
      @(posedge clk);
      level = residue + (noise == 0 ? 0.0 : stage.next_stage_noise_uv * 1e-6 * 2.0 * gaussian());
      step = back_end(level);
      if (conversion >= WARM_UP)
        $fdisplay(codes_fd, "%.9f %0d %0d %0d %.9f", sampled_vin, code, step, 256 * code + step, residue);
    end
    $fclose(codes_fd);
  endtask

endmodule
