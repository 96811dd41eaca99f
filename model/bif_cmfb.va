`include "disciplines.vams"

module bif_cmfb_va(p, n);
  inout p, n;
  electrical p, n;

  parameter real gin = 0 from [0:inf);          // S, mixed-mode, differential load of the sense inputs
  parameter real cin = 0 from [0:inf);          // F, mixed-mode
  parameter real gcm = 1e-6 from (0:inf);       // S, common mode to ground

  analog begin
    // SENSE INPUTS
    I(p, n) <+ gin*V(p, n) + cin*ddt(V(p, n));

    // COMMON MODE
    // The loop holds the node's common mode, which no differential figure sees.
    I(p) <+ 0.5*gcm*(V(p) + V(n));
    I(n) <+ 0.5*gcm*(V(p) + V(n));
  end
endmodule
