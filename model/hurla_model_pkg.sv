`timescale 1ns / 1fs

// Shared by the converter models
package hurla_model_pkg;

  // Gaussian deviate by Box-Muller from two draws of seed's sequence. A task,
  // because Icarus takes no inout argument in a function.
  task automatic gaussian(inout integer seed, output real deviate);
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    deviate = $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endtask

endpackage
