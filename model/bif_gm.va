`include "disciplines.vams"

module bif_gm_va(inp, inn, outp, outn);
  inout inp, inn, outp, outn;
  electrical inp, inn, outp, outn, shifted;

  (*type="instance"*) parameter real g = 5e-6 from [0:inf);     // S, mixed-mode, as the gm bench measures it
  (*type="instance"*) parameter real gout = 0 from [0:inf);     // S, mixed-mode
  (*type="instance"*) parameter real cout = 0 from [0:inf);     // F, mixed-mode
  (*type="instance"*) parameter real cin = 0 from [0:inf);      // F, mixed-mode
  parameter real tz = 0 from [0:inf);                           // s, zero of g
  parameter real tp = 0 from [0:inf);                           // s, pole of g

  analog begin
    // PHASE OF G
    // The internal node carries V(inp, inn) times (1 + s tz)/(1 + s tp). Its equation is written as a
    // current of 1 uS per volt so that it sits at the scale of the node equations.
    I(shifted) <+ 1e-6*(V(shifted) + tp*ddt(V(shifted)) - V(inp, inn) - tz*ddt(V(inp, inn)));

    // OUTPUT
    I(outp, outn) <+ g*V(shifted) + gout*V(outp, outn) + cout*ddt(V(outp, outn));

    // INPUT
    I(inp, inn) <+ cin*ddt(V(inp, inn));
  end
endmodule
