`include "disciplines.vams"

module bif_node_va(p, n);
  inout p, n;
  electrical p, n;

  (*type="instance"*) parameter real c = 0;                     // F, mixed-mode, may be negative
  (*type="instance"*) parameter real gloss = 0;                 // S, mixed-mode, may be negative
  (*type="instance"*) parameter real gcm = 1e-6 from (0:inf);   // S, common mode to ground

  analog begin
    // DIFFERENTIAL
    I(p, n) <+ gloss*V(p, n) + c*ddt(V(p, n));

    // COMMON MODE
    // The CMFB loop holds the common mode, which no differential figure sees.
    I(p) <+ 0.5*gcm*(V(p) + V(n));
    I(n) <+ 0.5*gcm*(V(p) + V(n));
  end
endmodule
