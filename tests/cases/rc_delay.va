// Series resistor into a shunt capacitor, a first-order RC with a closed-form step response.
`include "disciplines.vams"

module rc_delay(in, out, gnd);
  inout in, out, gnd;
  electrical in, out, gnd;

  parameter real r = 1k from (0:inf);
  parameter real c = 1p from (0:inf);

  analog begin
    I(in, out) <+ V(in, out) / r;
    I(out, gnd) <+ ddt(c * V(out, gnd));
  end
endmodule
