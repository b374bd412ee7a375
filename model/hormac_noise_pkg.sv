// Fixed-seed Gaussian noise of the HORMAC model, drawing the same sequence in any simulator.
package hormac_noise_pkg;

  localparam real PI = 3.14159265358979;

  // XORSHIFT64*
  // The caller keeps the state and assigns it itself. Passed as inout from inside a function, it did not advance
  // under Verilator, and every draw was the same.
  function automatic logic [63:0] next_state(logic [63:0] state);
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    return state ^ (state >> 27);
  endfunction

  function automatic real uniform(logic [63:0] state);
    logic [63:0] product;
    product = state * 64'h2545_f491_4f6c_dd1d;
    return (real'(product[63:11]) + 0.5) / 9007199254740992.0;
  endfunction

  // BOX-MULLER
  function automatic real gaussian(real first, real second);
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

endpackage
