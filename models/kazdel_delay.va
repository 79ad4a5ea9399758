// KAZDEL delay element: line stage and INV2 as drive currents into their capacitances.
`include "constants.vams"
`include "disciplines.vams"

module kazdel_delay_va(in, out, line, b0, b1, b2, b3, vdd, vss);
  inout in, out, line, b0, b1, b2, b3, vdd, vss;
  electrical in, out, line, b0, b1, b2, b3, vdd, vss;

  // INV1 pull-up and pull-down
  parameter real p1_vt = 0.4, p1_s = 0.05, p1_k = 4m, p1_alpha = 1.4, p1_vk0 = 0.1, p1_vk1 = 0.3, p1_m = 3, p1_lam = 0.1;
  parameter real n1_vt = 0.4, n1_s = 0.05, n1_k = 4m, n1_alpha = 1.3, n1_vk0 = 0.02, n1_vk1 = 0.5, n1_m = 5, n1_lam = 0.1;

  // INV2 pull-up and NMOS stack
  parameter real p2_vt = 0.5, p2_s = 0.09, p2_k = 12m, p2_alpha = 1.6, p2_vk0 = 0.1, p2_vk1 = 0.4, p2_m = 2, p2_lam = 0.2;
  parameter real n2_vt = 0.4, n2_s = 0.1, n2_k = 50u, n2_alpha = 2, n2_vk0 = 0.04, n2_vk1 = 0.3, n2_m = 2.5, n2_lam = 0.06;

  // dly reset, on while in is low
  parameter real r_k = 0.4m, r_vt = 0.5, r_s = 0.02, r_vk = 0.2, r_m = 2;

  // line, input and output capacitance; the line's per code, with a square term for the plates' lag
  parameter real c0 = 200f, cu = 30f, cq = 0, cin = 150f, cout = 30f;

  // Code pins read as a smooth step about mid-supply, over this width
  parameter real bit_width = 20m;

  real vsup, vi, vl, vo, count, cline;
  real i_p1, i_n1, i_p2, i_n2, i_reset;

  analog function real softplus;
    input x;
    real x;
    begin
      if (x > 40)
        softplus = x;
      else
        softplus = ln(1 + exp(x));
    end
  endfunction

  analog function real knee;
    input vd, vk, m;
    real vd, vk, m;
    real u;
    begin
      u = vd / vk;
      knee = u * pow(1 + pow(abs(u), m), -1 / m);
    end
  endfunction

  analog function real drive;
    input vg, vd, vt, s, k, alpha, vk0, vk1, m, lam;
    real vg, vd, vt, s, k, alpha, vk0, vk1, m, lam;
    real overdrive;
    begin
      overdrive = s * softplus((vg - vt) / s);
      drive = k * pow(overdrive, alpha) * knee(vd, vk0 + vk1 * overdrive, m) * (1 + lam * abs(vd));
    end
  endfunction

  analog function real bit;
    input v, threshold, width;
    real v, threshold, width;
    begin
      bit = 0.5 * (1 + tanh((v - threshold) / width));
    end
  endfunction

  analog begin
    vsup = V(vdd, vss);
    vi = V(in, vss);
    vl = V(line, vss);
    vo = V(out, vss);

    // CODE
    count = bit(V(b0, vss), vsup / 2, bit_width) + 2 * bit(V(b1, vss), vsup / 2, bit_width)
          + 4 * bit(V(b2, vss), vsup / 2, bit_width) + 8 * bit(V(b3, vss), vsup / 2, bit_width);
    cline = c0 + count * cu + count * count * cq;

    // STAGE ONE
    i_p1 = drive(vsup - vi, vsup - vl, p1_vt, p1_s, p1_k, p1_alpha, p1_vk0, p1_vk1, p1_m, p1_lam);
    i_n1 = drive(vi, vl, n1_vt, n1_s, n1_k, n1_alpha, n1_vk0, n1_vk1, n1_m, n1_lam);
    I(vdd, line) <+ i_p1;
    I(line, vss) <+ i_n1;

    // The bank's charge is counted from vdd, where an idle plate rests, so a code change at rest moves none.
    I(line, vdd) <+ ddt(cline * V(line, vdd));
    I(in, vss) <+ ddt(cin * V(in, vss));

    // STAGE TWO
    i_p2 = drive(vsup - vl, vsup - vo, p2_vt, p2_s, p2_k, p2_alpha, p2_vk0, p2_vk1, p2_m, p2_lam);
    i_n2 = drive(vl, vo, n2_vt, n2_s, n2_k, n2_alpha, n2_vk0, n2_vk1, n2_m, n2_lam);
    i_reset = r_k * 0.5 * (1 - tanh((vi - r_vt) / (2 * r_s))) * knee(vo, r_vk, r_m);
    I(vdd, out) <+ i_p2;
    I(out, vss) <+ i_n2 + i_reset;
    I(out, vss) <+ ddt(cout * V(out, vss));
  end
endmodule
