// Clocked comparator for the logic bench, behavioural
`include "disciplines.vams"

module umabias_comparator(inp, inm, clk, out, vdd, vss);
  inout inp, inm, clk, out, vdd, vss;
  electrical inp, inm, clk, out, vdd, vss;
  electrical state;

  // offset is the input difference V(inp, inm) at which the decision flips
  parameter real offset = 0.0;
  parameter real resolution = 0.1e-3 from (0:inf);
  parameter real tdecide = 2e-9 from (0:inf);
  parameter real rout = 1e3 from (0:inf);

  real supply, strobe, decision;

  analog begin
    supply = V(vdd, vss);
    strobe = 0.5 * (1 + tanh((V(clk, vss) - supply / 2) / 0.02));
    decision = 0.5 * (1 + tanh((V(inp, inm) - offset) / resolution));

    // OpenVAF has no events, so the latch is a state node from 0 to 1 that follows the decision
    // through a smooth switch while clk is high and keeps its charge while clk is low. The 1 pS
    // leak only gives the node a DC path, and moves a held decision by less than a microvolt in
    // a millisecond.
    I(state) <+ ddt(tdecide * V(state));
    I(state) <+ strobe * (V(state) - decision);
    I(state) <+ 1e-12 * V(state);

    I(out, vss) <+ (V(out, vss) - supply * V(state)) / rout;
  end
endmodule
