// KAZDEL delay element: INV1 into the line and its plates, INV2 into out.
`include "constants.vams"
`include "disciplines.vams"

module kazdel_delay_va(in, out, line, b0, b1, b2, b3, vdd, vss);
  inout in, out, line, b0, b1, b2, b3, vdd, vss;
  electrical in, out, line, b0, b1, b2, b3, vdd, vss;
  electrical plate0, plate1, plate2, plate3;

  // INV1 pull-up and pull-down, each with its resistor
  parameter real p1_vt = 0.4, p1_s = 0.05, p1_k = 4m, p1_alpha = 1.4, p1_vk0 = 0.1, p1_vk1 = 0.3, p1_m = 3, p1_lam = 0.1, p1_dibl = 0.05, p1_theta = 0.3;
  parameter real n1_vt = 0.4, n1_s = 0.05, n1_k = 4m, n1_alpha = 1.3, n1_vk0 = 0.02, n1_vk1 = 0.5, n1_m = 5, n1_lam = 0.1, n1_dibl = 0.05, n1_theta = 0.3;

  // INV2 pull-up and NMOS stack
  parameter real p2_vt = 0.5, p2_s = 0.09, p2_k = 12m, p2_alpha = 1.6, p2_vk0 = 0.1, p2_vk1 = 0.4, p2_m = 2, p2_lam = 0.2, p2_dibl = 0.05, p2_theta = 0.3;
  parameter real n2_vt = 0.4, n2_s = 0.1, n2_k = 50u, n2_alpha = 2, n2_vk0 = 0.04, n2_vk1 = 0.3, n2_m = 2.5, n2_lam = 0.06, n2_dibl = 0.05, n2_theta = 0.3;

  // dly reset, on while in is low
  parameter real r_k = 0.4m, r_vt = 0.5, r_s = 0.02, r_vk = 0.2, r_m = 2;

  // One slice's gate, each device with its body effect, and its keeper
  parameter real gn_vt = 0.4, gn_s = 0.05, gn_k = 0.5m, gn_alpha = 1.3, gn_vk0 = 0.05, gn_vk1 = 0.5, gn_m = 2, gn_lam = 0.1, gn_dibl = 0.05, gn_theta = 0.3, gn_body = 0.2;
  parameter real gp_vt = 0.4, gp_s = 0.05, gp_k = 0.3m, gp_alpha = 1.3, gp_vk0 = 0.05, gp_vk1 = 0.5, gp_m = 2, gp_lam = 0.1, gp_dibl = 0.05, gp_theta = 0.3, gp_body = 0.2;
  parameter real kp_vt = 0.4, kp_s = 0.05, kp_k = 0.1m, kp_alpha = 1.3, kp_vk0 = 0.05, kp_vk1 = 0.5, kp_m = 2, kp_lam = 0.1, kp_dibl = 0.05, kp_theta = 0.3;

  // Line, input and output, with the line's own capacitance a square in its voltage
  parameter real cl0 = 500f, cl1 = 0, cl2 = 0, clo = 20f, cin = 150f, cout = 30f;

  // INV1's coupling from in to the line steps up by 2 cil1 about vil as its NMOS leaves saturation
  parameter real cil0 = 200f, cil1 = 80f, vil = 0.6, wil = 0.1;

  // Each bit's plates, and their coupling to the line
  parameter real cp0 = 121f, cp1 = 242f, cp2 = 484f, cp3 = 968f;
  parameter real clp0 = 5f, clp1 = 10f, clp2 = 20f, clp3 = 40f;

  // Each bit pin's own load (mostly its complement inverter), its coupling to the line with its gates
  // off, each slice's to its plate, and what each slice adds to the line while it is on, a step of
  // 2 cbr in v(b, line) about vbl as its NMOS turns on
  parameter real cpin0 = 20f, cpin1 = 40f, cpin2 = 80f, cpin3 = 160f;
  parameter real cbo0 = 1f, cbo1 = 2f, cbo2 = 4f, cbo3 = 8f;
  parameter real cbp = 2f, cbs = 2f, cbr = 1f, vbl = 0.5, wbl = 0.1;

  // A code pin turns its gates on and its keeper off over this width about mid-supply
  parameter real bit_width = 20m;

  real vsup, vi, vl, vo;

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

  analog function real logcosh;
    input x;
    real x;
    begin
      logcosh = abs(x) + ln(1 + exp(-2 * abs(x))) - ln(2);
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

  // One device on its own gate and drain voltages, odd in the drain voltage
  analog function real drive;
    input vg, vd, vt, s, k, alpha, vk0, vk1, m, lam, dibl, theta;
    real vg, vd, vt, s, k, alpha, vk0, vk1, m, lam, dibl, theta;
    real overdrive;
    begin
      overdrive = s * softplus((vg + dibl * abs(vd) - vt) / s);
      drive = k * pow(overdrive, alpha) / (1 + theta * overdrive) * knee(vd, vk0 + vk1 * overdrive, m) * (1 + lam * abs(vd));
    end
  endfunction

  analog function real on;
    input v, vsup, width;
    real v, vsup, width;
    begin
      on = 0.5 * (1 + tanh((v - vsup / 2) / width));
    end
  endfunction

  // Line into one plate through one slice's gate, each device on its own source, the PMOS gate at the
  // pin's complement
  analog function real gate;
    input vl, vp, vg, vsup, width;
    input gn_vt, gn_s, gn_k, gn_alpha, gn_vk0, gn_vk1, gn_m, gn_lam, gn_dibl, gn_theta, gn_body;
    input gp_vt, gp_s, gp_k, gp_alpha, gp_vk0, gp_vk1, gp_m, gp_lam, gp_dibl, gp_theta, gp_body;
    real vl, vp, vg, vsup, width;
    real gn_vt, gn_s, gn_k, gn_alpha, gn_vk0, gn_vk1, gn_m, gn_lam, gn_dibl, gn_theta, gn_body;
    real gp_vt, gp_s, gp_k, gp_alpha, gp_vk0, gp_vk1, gp_m, gp_lam, gp_dibl, gp_theta, gp_body;
    real low, high, vgb;
    begin
      low = min(vl, vp);
      high = max(vl, vp);
      vgb = vsup * (1 - on(vg, vsup, width));
      gate = drive(vg - low - gn_body * low, vl - vp, gn_vt, gn_s, gn_k, gn_alpha, gn_vk0, gn_vk1, gn_m, gn_lam, gn_dibl, gn_theta)
           + drive(high - vgb - gp_body * (vsup - high), vl - vp, gp_vt, gp_s, gp_k, gp_alpha, gp_vk0, gp_vk1, gp_m, gp_lam, gp_dibl, gp_theta);
    end
  endfunction

  analog function real keeper;
    input vp, vg, vsup, kp_vt, kp_s, kp_k, kp_alpha, kp_vk0, kp_vk1, kp_m, kp_lam, kp_dibl, kp_theta;
    real vp, vg, vsup, kp_vt, kp_s, kp_k, kp_alpha, kp_vk0, kp_vk1, kp_m, kp_lam, kp_dibl, kp_theta;
    begin
      keeper = drive(vsup - vg, vsup - vp, kp_vt, kp_s, kp_k, kp_alpha, kp_vk0, kp_vk1, kp_m, kp_lam, kp_dibl, kp_theta);
    end
  endfunction

  // Charge of a coupling that steps by 2 rise about middle
  analog function real stepped;
    input v, level, rise, middle, width;
    real v, level, rise, middle, width;
    begin
      stepped = level * v + rise * width * logcosh((v - middle) / width);
    end
  endfunction

  analog begin
    vsup = V(vdd, vss);
    vi = V(in, vss);
    vl = V(line, vss);
    vo = V(out, vss);

    // STAGE ONE
    I(vdd, line) <+ drive(vsup - vi, vsup - vl, p1_vt, p1_s, p1_k, p1_alpha, p1_vk0, p1_vk1, p1_m, p1_lam, p1_dibl, p1_theta);
    I(line, vss) <+ drive(vi, vl, n1_vt, n1_s, n1_k, n1_alpha, n1_vk0, n1_vk1, n1_m, n1_lam, n1_dibl, n1_theta);
    I(line, vss) <+ ddt(cl0 * vl + cl1 * vl * vl / 2 + cl2 * vl * vl * vl / 3);
    I(in, line) <+ ddt(stepped(V(in, line), cil0, cil1, vil, wil));
    I(in, vss) <+ ddt(cin * vi);

    // BANK
    // Bit k has 2^k slices in parallel.
    I(line, plate0) <+ gate(vl, V(plate0, vss), V(b0, vss), vsup, bit_width,
        gn_vt, gn_s, gn_k, gn_alpha, gn_vk0, gn_vk1, gn_m, gn_lam, gn_dibl, gn_theta, gn_body,
        gp_vt, gp_s, gp_k, gp_alpha, gp_vk0, gp_vk1, gp_m, gp_lam, gp_dibl, gp_theta, gp_body);
    I(vdd, plate0) <+ keeper(V(plate0, vss), V(b0, vss), vsup, kp_vt, kp_s, kp_k, kp_alpha, kp_vk0, kp_vk1, kp_m, kp_lam, kp_dibl, kp_theta);
    I(plate0, vss) <+ ddt(cp0 * V(plate0, vss));
    I(line, plate0) <+ ddt(clp0 * V(line, plate0));
    I(b0, vss) <+ ddt(cpin0 * V(b0, vss));
    I(b0, plate0) <+ ddt(1 * cbp * V(b0, plate0));
    I(b0, line) <+ ddt(cbo0 * V(b0, line) + 1 * on(V(b0, vss), vsup, bit_width) * stepped(V(b0, line), cbs, cbr, vbl, wbl));

    I(line, plate1) <+ 2 * gate(vl, V(plate1, vss), V(b1, vss), vsup, bit_width,
        gn_vt, gn_s, gn_k, gn_alpha, gn_vk0, gn_vk1, gn_m, gn_lam, gn_dibl, gn_theta, gn_body,
        gp_vt, gp_s, gp_k, gp_alpha, gp_vk0, gp_vk1, gp_m, gp_lam, gp_dibl, gp_theta, gp_body);
    I(vdd, plate1) <+ 2 * keeper(V(plate1, vss), V(b1, vss), vsup, kp_vt, kp_s, kp_k, kp_alpha, kp_vk0, kp_vk1, kp_m, kp_lam, kp_dibl, kp_theta);
    I(plate1, vss) <+ ddt(cp1 * V(plate1, vss));
    I(line, plate1) <+ ddt(clp1 * V(line, plate1));
    I(b1, vss) <+ ddt(cpin1 * V(b1, vss));
    I(b1, plate1) <+ ddt(2 * cbp * V(b1, plate1));
    I(b1, line) <+ ddt(cbo1 * V(b1, line) + 2 * on(V(b1, vss), vsup, bit_width) * stepped(V(b1, line), cbs, cbr, vbl, wbl));

    I(line, plate2) <+ 4 * gate(vl, V(plate2, vss), V(b2, vss), vsup, bit_width,
        gn_vt, gn_s, gn_k, gn_alpha, gn_vk0, gn_vk1, gn_m, gn_lam, gn_dibl, gn_theta, gn_body,
        gp_vt, gp_s, gp_k, gp_alpha, gp_vk0, gp_vk1, gp_m, gp_lam, gp_dibl, gp_theta, gp_body);
    I(vdd, plate2) <+ 4 * keeper(V(plate2, vss), V(b2, vss), vsup, kp_vt, kp_s, kp_k, kp_alpha, kp_vk0, kp_vk1, kp_m, kp_lam, kp_dibl, kp_theta);
    I(plate2, vss) <+ ddt(cp2 * V(plate2, vss));
    I(line, plate2) <+ ddt(clp2 * V(line, plate2));
    I(b2, vss) <+ ddt(cpin2 * V(b2, vss));
    I(b2, plate2) <+ ddt(4 * cbp * V(b2, plate2));
    I(b2, line) <+ ddt(cbo2 * V(b2, line) + 4 * on(V(b2, vss), vsup, bit_width) * stepped(V(b2, line), cbs, cbr, vbl, wbl));

    I(line, plate3) <+ 8 * gate(vl, V(plate3, vss), V(b3, vss), vsup, bit_width,
        gn_vt, gn_s, gn_k, gn_alpha, gn_vk0, gn_vk1, gn_m, gn_lam, gn_dibl, gn_theta, gn_body,
        gp_vt, gp_s, gp_k, gp_alpha, gp_vk0, gp_vk1, gp_m, gp_lam, gp_dibl, gp_theta, gp_body);
    I(vdd, plate3) <+ 8 * keeper(V(plate3, vss), V(b3, vss), vsup, kp_vt, kp_s, kp_k, kp_alpha, kp_vk0, kp_vk1, kp_m, kp_lam, kp_dibl, kp_theta);
    I(plate3, vss) <+ ddt(cp3 * V(plate3, vss));
    I(line, plate3) <+ ddt(clp3 * V(line, plate3));
    I(b3, vss) <+ ddt(cpin3 * V(b3, vss));
    I(b3, plate3) <+ ddt(8 * cbp * V(b3, plate3));
    I(b3, line) <+ ddt(cbo3 * V(b3, line) + 8 * on(V(b3, vss), vsup, bit_width) * stepped(V(b3, line), cbs, cbr, vbl, wbl));

    // STAGE TWO
    I(vdd, out) <+ drive(vsup - vl, vsup - vo, p2_vt, p2_s, p2_k, p2_alpha, p2_vk0, p2_vk1, p2_m, p2_lam, p2_dibl, p2_theta);
    I(out, vss) <+ drive(vl, vo, n2_vt, n2_s, n2_k, n2_alpha, n2_vk0, n2_vk1, n2_m, n2_lam, n2_dibl, n2_theta);
    I(out, vss) <+ r_k * 0.5 * (1 - tanh((vi - r_vt) / (2 * r_s))) * knee(vo, r_vk, r_m);
    I(line, out) <+ ddt(clo * V(line, out));
    I(out, vss) <+ ddt(cout * vo);
  end
endmodule
