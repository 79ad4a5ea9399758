// KAZDEL delay element: INV1 into the line and its plates, INV2 into out.
`include "constants.vams"
`include "disciplines.vams"

module kazdel_delay_va(in, out, line, b0, b1, b2, b3, vdd, vss);
  inout in, out, line, b0, b1, b2, b3, vdd, vss;
  electrical in, out, line, b0, b1, b2, b3, vdd, vss;
  electrical plate0, plate1, plate2, plate3;

  // INV1 pull-up and pull-down, each with its resistor
  parameter real p1_vt = 0.4, p1_s = 0.05, p1_k = 4m, p1_alpha = 1.4, p1_vk0 = 0.1, p1_vk1 = 0.3, p1_m = 3, p1_lam = 0.1;
  parameter real n1_vt = 0.4, n1_s = 0.05, n1_k = 4m, n1_alpha = 1.3, n1_vk0 = 0.02, n1_vk1 = 0.5, n1_m = 5, n1_lam = 0.1;

  // INV2 pull-up and NMOS stack
  parameter real p2_vt = 0.5, p2_s = 0.09, p2_k = 12m, p2_alpha = 1.6, p2_vk0 = 0.1, p2_vk1 = 0.4, p2_m = 2, p2_lam = 0.2;
  parameter real n2_vt = 0.4, n2_s = 0.1, n2_k = 50u, n2_alpha = 2, n2_vk0 = 0.04, n2_vk1 = 0.3, n2_m = 2.5, n2_lam = 0.06;

  // dly reset, on while in is low
  parameter real r_k = 0.4m, r_vt = 0.5, r_s = 0.02, r_vk = 0.2, r_m = 2;

  // One slice's transmission gate, each device with its body effect, and its keeper
  parameter real gn_vt = 0.4, gn_s = 0.05, gn_k = 0.5m, gn_alpha = 1.3, gn_vk0 = 0.05, gn_vk1 = 0.5, gn_m = 2, gn_lam = 0.1, gn_body = 0.2;
  parameter real gp_vt = 0.4, gp_s = 0.05, gp_k = 0.3m, gp_alpha = 1.3, gp_vk0 = 0.05, gp_vk1 = 0.5, gp_m = 2, gp_lam = 0.1, gp_body = 0.2;
  parameter real kp_vt = 0.4, kp_s = 0.05, kp_k = 0.1m, kp_alpha = 1.3, kp_vk0 = 0.05, kp_vk1 = 0.5, kp_m = 2, kp_lam = 0.1;

  // Capacitances: the line's own as a square in its voltage, couplings to in and out, and each bit's plates
  parameter real cl0 = 500f, cl1 = 0, cl2 = 0, cil = 50f, clo = 20f, cin = 150f, cout = 30f;
  parameter real cp0 = 121f, cp1 = 242f, cp2 = 484f, cp3 = 968f;

  // The complement of a code pin is a smooth step about mid-supply, over this width
  parameter real bit_width = 20m;

  real vsup, vi, vl, vo;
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

  analog function real complement;
    input v, vsup, width;
    real v, vsup, width;
    begin
      complement = vsup * 0.5 * (1 - tanh((v - vsup / 2) / width));
    end
  endfunction

  // Line into one plate through one gate, each device referred to its own source
  analog function real gate;
    input vl, vp, vg, vgb, vsup;
    input gn_vt, gn_s, gn_k, gn_alpha, gn_vk0, gn_vk1, gn_m, gn_lam, gn_body;
    input gp_vt, gp_s, gp_k, gp_alpha, gp_vk0, gp_vk1, gp_m, gp_lam, gp_body;
    real vl, vp, vg, vgb, vsup;
    real gn_vt, gn_s, gn_k, gn_alpha, gn_vk0, gn_vk1, gn_m, gn_lam, gn_body;
    real gp_vt, gp_s, gp_k, gp_alpha, gp_vk0, gp_vk1, gp_m, gp_lam, gp_body;
    real low, high;
    begin
      low = min(vl, vp);
      high = max(vl, vp);
      gate = drive(vg - low - gn_body * low, vl - vp, gn_vt, gn_s, gn_k, gn_alpha, gn_vk0, gn_vk1, gn_m, gn_lam)
           + drive(high - vgb - gp_body * (vsup - high), vl - vp, gp_vt, gp_s, gp_k, gp_alpha, gp_vk0, gp_vk1, gp_m, gp_lam);
    end
  endfunction

  analog function real keeper;
    input vp, vg, vsup, kp_vt, kp_s, kp_k, kp_alpha, kp_vk0, kp_vk1, kp_m, kp_lam;
    real vp, vg, vsup, kp_vt, kp_s, kp_k, kp_alpha, kp_vk0, kp_vk1, kp_m, kp_lam;
    begin
      keeper = drive(vsup - vg, vsup - vp, kp_vt, kp_s, kp_k, kp_alpha, kp_vk0, kp_vk1, kp_m, kp_lam);
    end
  endfunction

  analog begin
    vsup = V(vdd, vss);
    vi = V(in, vss);
    vl = V(line, vss);
    vo = V(out, vss);

    // STAGE ONE
    i_p1 = drive(vsup - vi, vsup - vl, p1_vt, p1_s, p1_k, p1_alpha, p1_vk0, p1_vk1, p1_m, p1_lam);
    i_n1 = drive(vi, vl, n1_vt, n1_s, n1_k, n1_alpha, n1_vk0, n1_vk1, n1_m, n1_lam);
    I(vdd, line) <+ i_p1;
    I(line, vss) <+ i_n1;
    I(line, vss) <+ ddt(cl0 * vl + cl1 * vl * vl / 2 + cl2 * vl * vl * vl / 3);
    I(in, line) <+ ddt(cil * V(in, line));
    I(in, vss) <+ ddt(cin * vi);

    // BANK
    // Bit k has 2^k slices in parallel, each a gate from the line to the plate and a keeper from vdd.
    I(line, plate0) <+ gate(vl, V(plate0, vss), V(b0, vss), complement(V(b0, vss), vsup, bit_width), vsup,
                            gn_vt, gn_s, gn_k, gn_alpha, gn_vk0, gn_vk1, gn_m, gn_lam, gn_body,
                            gp_vt, gp_s, gp_k, gp_alpha, gp_vk0, gp_vk1, gp_m, gp_lam, gp_body);
    I(line, plate1) <+ 2 * gate(vl, V(plate1, vss), V(b1, vss), complement(V(b1, vss), vsup, bit_width), vsup,
                                gn_vt, gn_s, gn_k, gn_alpha, gn_vk0, gn_vk1, gn_m, gn_lam, gn_body,
                                gp_vt, gp_s, gp_k, gp_alpha, gp_vk0, gp_vk1, gp_m, gp_lam, gp_body);
    I(line, plate2) <+ 4 * gate(vl, V(plate2, vss), V(b2, vss), complement(V(b2, vss), vsup, bit_width), vsup,
                                gn_vt, gn_s, gn_k, gn_alpha, gn_vk0, gn_vk1, gn_m, gn_lam, gn_body,
                                gp_vt, gp_s, gp_k, gp_alpha, gp_vk0, gp_vk1, gp_m, gp_lam, gp_body);
    I(line, plate3) <+ 8 * gate(vl, V(plate3, vss), V(b3, vss), complement(V(b3, vss), vsup, bit_width), vsup,
                                gn_vt, gn_s, gn_k, gn_alpha, gn_vk0, gn_vk1, gn_m, gn_lam, gn_body,
                                gp_vt, gp_s, gp_k, gp_alpha, gp_vk0, gp_vk1, gp_m, gp_lam, gp_body);
    I(vdd, plate0) <+ keeper(V(plate0, vss), V(b0, vss), vsup, kp_vt, kp_s, kp_k, kp_alpha, kp_vk0, kp_vk1, kp_m, kp_lam);
    I(vdd, plate1) <+ 2 * keeper(V(plate1, vss), V(b1, vss), vsup, kp_vt, kp_s, kp_k, kp_alpha, kp_vk0, kp_vk1, kp_m, kp_lam);
    I(vdd, plate2) <+ 4 * keeper(V(plate2, vss), V(b2, vss), vsup, kp_vt, kp_s, kp_k, kp_alpha, kp_vk0, kp_vk1, kp_m, kp_lam);
    I(vdd, plate3) <+ 8 * keeper(V(plate3, vss), V(b3, vss), vsup, kp_vt, kp_s, kp_k, kp_alpha, kp_vk0, kp_vk1, kp_m, kp_lam);
    I(plate0, vss) <+ ddt(cp0 * V(plate0, vss));
    I(plate1, vss) <+ ddt(cp1 * V(plate1, vss));
    I(plate2, vss) <+ ddt(cp2 * V(plate2, vss));
    I(plate3, vss) <+ ddt(cp3 * V(plate3, vss));

    // STAGE TWO
    i_p2 = drive(vsup - vl, vsup - vo, p2_vt, p2_s, p2_k, p2_alpha, p2_vk0, p2_vk1, p2_m, p2_lam);
    i_n2 = drive(vl, vo, n2_vt, n2_s, n2_k, n2_alpha, n2_vk0, n2_vk1, n2_m, n2_lam);
    i_reset = r_k * 0.5 * (1 - tanh((vi - r_vt) / (2 * r_s))) * knee(vo, r_vk, r_m);
    I(vdd, out) <+ i_p2;
    I(out, vss) <+ i_n2 + i_reset;
    I(line, out) <+ ddt(clo * V(line, out));
    I(out, vss) <+ ddt(cout * vo);
  end
endmodule
