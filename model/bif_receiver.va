`include "disciplines.vams"

module bif_receiver_va(inp, inn, outp, outn);
  inout inp, inn, outp, outn;
  electrical inp, inn, outp, outn;

  parameter real gin = 250e-6 from (0:inf);     // S, each pin
  parameter real cin = 0 from [0:inf);          // F, each pin
  parameter real alpha = 1 from (0:inf);        // share of the input device's current that reaches the node
  parameter real gout = 0 from [0:inf);         // S, each output
  parameter real cout = 0 from [0:inf);         // F, each output

  analog begin
    // INPUT DEVICES
    I(inp) <+ gin*V(inp) + cin*ddt(V(inp));
    I(inn) <+ gin*V(inn) + cin*ddt(V(inn));

    // FOLDED OUTPUTS
    I(outp) <+ -alpha*gin*V(inp) + gout*V(outp) + cout*ddt(V(outp));
    I(outn) <+ -alpha*gin*V(inn) + gout*V(outn) + cout*ddt(V(outn));
  end
endmodule
