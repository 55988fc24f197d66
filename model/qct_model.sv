`timescale 1ps/1fs

// quillct real-number model: the loop as its circuit equations, in
// differential volts (1 FS = the DAC's 0.5 V)
//
//   (u - e1)/Rin1 (1 + K3 ((u - e1)/2)^2) - (Vd1 v1 + e1)/Rd1 - (x2 + e1)/Rg
//        = (C1 + Cp1) de1/dt + C1 dx1/dt
//   dw1/dt = wp1 (A01 Vl1 tanh((e1 + vos1)/Vl1) - w1),   x1 = Vsat1 tanh(w1 / Vsat1)
//   (x1 - e2)/R21 - (Vd2 v2 + e2)/Rd2 = (C2 + Cp2) de2/dt + C2 dx2/dt
//   dw2/dt = wp2 (A02 Vl2 tanh((e2 + vos2)/Vl2) - w2),   x2 = Vsat2 tanh(w2 / Vsat2)
//   Cy dy/dt = (x2 - y)/Ra - (Vd0 v0 + y)/Rb
//   b[n] = y(nT + tsamp) + vosc > 0, retimed at the falling edge tf after it
//   vk = b[n] = +-1 from tf + tdackr if b rises (-1 to +1), from tf + tdackf if it falls
//        (k = 1 int1's DAC slice, 2 int2's, 0 the direct path's)
//
// The states keep the sign of the ideal loop (both integrators count up for
// a positive input). Rd1, Rd2 and Rb include their DAC switch's resistance.
// Rg, the resonator, brings x2 into int1's virtual ground beside DAC1, so x2
// subtracts like v1 and the NTF zeros sit at w0^2 = 1/(Rg C1 R21 C2); Rg = 0
// leaves it out (the textbook loop, mode pin low).
// A slice whose delays differ by D = tdackr - tdackf gives, against their
// mean, D less of vk's area at every transition whichever its way: -D/T of a
// bit times the transition density, an even function of the input, hence a
// second harmonic.
// K3 is the cubic term of each Rin1 arm's current against the voltage across
// it, Cp1 and Cp2 the capacitance that each step response's lag implies at
// the virtual ground, and Vl1, Vl2 the linear range of each OTA's input pair
// (its differential current gm Vl tanh(e / Vl)).
//
// What each integrator does wrong, against its ideal C1 dx1/dt = u/Rin1 -
// Vd1 v1/Rd1 - x2/Rg and C2 dx2/dt = x1/R21 - Vd2 v2/Rd2, is an error current;
// over one clock period, referred to the integrator's input resistor, it is
// the input error of that cycle (+errs=FILE writes it):
//
//   eps1 = (1/(T/Rin1)) int( -e1 (1/Rin1 + 1/Rd1 + 1/Rg) + (u - e1)/Rin1 K3 ((u - e1)/2)^2 ) dt
//          - (C1 + Cp1) (e1(end) - e1(start)) Rin1/T        (input volts)
//   eps2 = (1/(T/R21)) int( -e2 (1/R21 + 1/Rd2) ) dt
//          - (C2 + Cp2) (e2(end) - e2(start)) R21/T         (x1 volts)
//
// The finite gain, the input pairs' and output stages' curves and the input
// arm's cubic term are all in them: the loop answers u + eps1 + eps2 /
// H1 as it answers u (H1 = x1/u, the first integrator), so their third
// harmonic is the circuit's distortion, apart from the single-bit loop's own.

module qct_model (
  input  logic clk,
  input  real  din,          // input, FS units
  output logic q             // the retimed bit, 1 is +1
);

  // first integrator
  real rin1 = 5.6e3, rd1 = 5.6e3, c1 = 15.94e-12, cp1 = 0.5e-12, k3 = 0.0;
  real a01 = 3000.0, vl1 = 0.1, vsat1 = 0.4, gbw1 = 100e6, vos1 = 0.0, vd1 = 0.5;
  // the resonator, 0 for off
  real rg = 0.0;
  // second integrator
  real r21 = 22.0e3, rd2 = 39.2e3, c2 = 1.99e-12, cp2 = 0.1e-12;
  real a02 = 1000.0, vl2 = 0.1, vsat2 = 0.4, gbw2 = 200e6, vos2 = 0.0, vd2 = 0.5;
  // sum and comparator
  real ra = 4.91e3, rb = 35.09e3, cy = 20e-15, vd0 = 0.5;
  real tsamp = 0.1e-9, vosc = 0.0, tcmp0 = 0.3e-9, tcmpk = 0.23e-9, tsetup = 0.27e-9;
  // DAC slices, indexed as vk: delay after the falling edge for a rising and a falling bit
  real tdac_rise [3] = '{0.2e-9, 0.2e-9, 0.2e-9};
  real tdac_fall [3] = '{0.2e-9, 0.2e-9, 0.2e-9};
  // input-referred noise: white V^2/Hz and flicker V^2 at 1 Hz
  real sw = 0.0, sf = 0.0;
  integer seed = 1;
  // time step of the integration
  real hmax = 0.5e-9;

  real w1, x1, e1, w2, x2, e2, y, t_last, noise, din_last;
  real v [3];
  logic [2:0] switching = 3'b000;
  // largest virtual-ground excursions once running, against the input pairs' range
  real e1_peak = 0.0, e2_peak = 0.0;
  // this clock period's integrals of u and of the error currents (see above)
  real int_u = 0.0, int_e1 = 0.0, int_e2 = 0.0, e1_mark = 0.0, e2_mark = 0.0, t_mark = 0.0;
  integer fd_bits = 0, fd_states = 0, fd_errs = 0;
  string path;
  logic b_cmp;
  logic started;

  // flicker as one-pole sources, two a decade from 100 Hz to 1 MHz
  localparam int NFLK = 9;
  real flk [NFLK];
  real flk_a [NFLK], flk_s [NFLK];
  real clk_period, t_rise;

  // OTA: internal state w with one pole, driven by its input pair's current
  // (vl tanh(e / vl) in input volts), output compressed by the stage's swing
  // (x = vsat tanh(w / vsat)), so that its gain a0 (1 - (x/vsat)^2) falls
  // towards the rails
  real wp1, wp2, g_in1, g_d1, g_g, k_c1, g_21, g_d2, k_c2;

  task automatic constants ();
    wp1 = 2.0 * 3.141592653589793 * gbw1 / a01;
    wp2 = 2.0 * 3.141592653589793 * gbw2 / a02;
    g_in1 = 1.0 / rin1;
    g_d1 = 1.0 / rd1;
    g_g = rg > 0.0 ? 1.0 / rg : 0.0;
    k_c1 = 1.0 / (c1 + cp1);
    g_21 = 1.0 / r21;
    g_d2 = 1.0 / rd2;
    k_c2 = 1.0 / (c2 + cp2);
  endtask

  // derivatives of (w1, e1, w2, e2) at the input u
  task automatic slopes (input real s0, s1, s2, s3, u,
                         output real d0, d1, d2, d3);
    real th1, th2;
    th1 = $tanh(s0 / vsat1);
    th2 = $tanh(s2 / vsat2);
    d0 = wp1 * (a01 * vl1 * $tanh((s1 + vos1) / vl1) - s0);
    d1 = ((u - s1) * g_in1 * (1.0 + 0.25 * k3 * (u - s1) * (u - s1)) - (vd1 * v[1] + s1) * g_d1
          - (vsat2 * th2 + s1) * g_g - c1 * (1.0 - th1 * th1) * d0) * k_c1;
    d2 = wp2 * (a02 * vl2 * $tanh((s3 + vos2) / vl2) - s2);
    d3 = ((vsat1 * th1 - s3) * g_21 - (vd2 * v[2] + s3) * g_d2 - c2 * (1.0 - th2 * th2) * d2) * k_c2;
  endtask

  // error currents of the two integrators at states (e1, e2) and input u,
  // their capacitive parts aside
  function automatic real err1 (input real e, u);
    return -e * (g_in1 + g_d1 + g_g) + (u - e) * g_in1 * 0.25 * k3 * (u - e) * (u - e);
  endfunction

  function automatic real err2 (input real e);
    return -e * (g_21 + g_d2);
  endfunction

  // Heun steps from the last event to now with v held and the input linear
  // between its value then and now; the comparator node y is one exact pole
  task automatic advance ();
    real t, dt, u, du, ky, yt;
    real a0, a1, a2, a3, b0, b1, b2, b3;
    integer n, i;
    t = $realtime * 1e-12;
    if (t <= t_last) return;
    n = $rtoi((t - t_last) / hmax) + 1;
    dt = (t - t_last) / n;
    u = 0.5 * din_last + noise;
    du = 0.5 * (din - din_last) / n;
    ky = 1.0 - $exp(-dt / (cy * ra * rb / (ra + rb)));
    for (i = 0; i < n; i++) begin
      int_u += 0.5 * dt * (2.0 * u + du);
      int_e1 += 0.5 * dt * err1(e1, u);
      int_e2 += 0.5 * dt * err2(e2);
      slopes(w1, e1, w2, e2, u, a0, a1, a2, a3);
      slopes(w1 + dt * a0, e1 + dt * a1, w2 + dt * a2, e2 + dt * a3, u + du,
             b0, b1, b2, b3);
      w1 += 0.5 * dt * (a0 + b0);
      e1 += 0.5 * dt * (a1 + b1);
      w2 += 0.5 * dt * (a2 + b2);
      e2 += 0.5 * dt * (a3 + b3);
      u += du;
      int_e1 += 0.5 * dt * err1(e1, u);
      int_e2 += 0.5 * dt * err2(e2);
      yt = (rb * vsat2 * $tanh(w2 / vsat2) - ra * vd0 * v[0]) / (ra + rb);
      y += ky * (yt - y);
      if (started) begin
        if ($abs(e1) > e1_peak) e1_peak = $abs(e1);
        if ($abs(e2) > e2_peak) e2_peak = $abs(e2);
      end
    end
    x1 = vsat1 * $tanh(w1 / vsat1);
    x2 = vsat2 * $tanh(w2 / vsat2);
    din_last = din;
    t_last = t;
  endtask

  function automatic real gauss ();
    return $dist_normal(seed, 0, 1000000) * 1e-6;
  endfunction

  // new noise sample each clock period: white, plus the flicker bank
  task automatic draw_noise ();
    real n_total;
    integer k;
    n_total = $sqrt(sw / (2.0 * clk_period)) * gauss();
    for (k = 0; k < NFLK; k++) begin
      flk[k] = flk_a[k] * flk[k] + flk_s[k] * gauss();
      n_total += flk[k];
    end
    noise = n_total;
  endtask

  // every value can be set by a plusarg of its lower-case name (+rin1=5.6e3),
  // a slice's delays by +tdac1r, +tdac1f (v1), +tdac2r, +tdac2f, +tdac0r and
  // +tdac0f; +bits=FILE opens the loop with one bit a line from the first
  // falling edge, +vstart sets the DACs before it, and +states=FILE writes y,
  // x1 and x2 with the circuit's signs at every rising edge, before the decision
  real r;
  integer k;
  initial begin
    if ($value$plusargs("rin1=%f", r)) rin1 = r;
    if ($value$plusargs("rd1=%f", r)) rd1 = r;
    if ($value$plusargs("c1=%f", r)) c1 = r;
    if ($value$plusargs("cp1=%f", r)) cp1 = r;
    if ($value$plusargs("k3=%f", r)) k3 = r;
    if ($value$plusargs("a01=%f", r)) a01 = r;
    if ($value$plusargs("vl1=%f", r)) vl1 = r;
    if ($value$plusargs("vsat1=%f", r)) vsat1 = r;
    if ($value$plusargs("gbw1=%f", r)) gbw1 = r;
    if ($value$plusargs("vos1=%f", r)) vos1 = r;
    if ($value$plusargs("vd1=%f", r)) vd1 = r;
    if ($value$plusargs("rg=%f", r)) rg = r;
    if ($value$plusargs("r21=%f", r)) r21 = r;
    if ($value$plusargs("rd2=%f", r)) rd2 = r;
    if ($value$plusargs("c2=%f", r)) c2 = r;
    if ($value$plusargs("cp2=%f", r)) cp2 = r;
    if ($value$plusargs("a02=%f", r)) a02 = r;
    if ($value$plusargs("vl2=%f", r)) vl2 = r;
    if ($value$plusargs("vsat2=%f", r)) vsat2 = r;
    if ($value$plusargs("gbw2=%f", r)) gbw2 = r;
    if ($value$plusargs("vos2=%f", r)) vos2 = r;
    if ($value$plusargs("vd2=%f", r)) vd2 = r;
    if ($value$plusargs("ra=%f", r)) ra = r;
    if ($value$plusargs("rb=%f", r)) rb = r;
    if ($value$plusargs("cy=%f", r)) cy = r;
    if ($value$plusargs("vd0=%f", r)) vd0 = r;
    if ($value$plusargs("tsamp=%f", r)) tsamp = r;
    if ($value$plusargs("vosc=%f", r)) vosc = r;
    if ($value$plusargs("tcmp0=%f", r)) tcmp0 = r;
    if ($value$plusargs("tcmpk=%f", r)) tcmpk = r;
    if ($value$plusargs("tsetup=%f", r)) tsetup = r;
    if ($value$plusargs("tdac1r=%f", r)) tdac_rise[1] = r;
    if ($value$plusargs("tdac1f=%f", r)) tdac_fall[1] = r;
    if ($value$plusargs("tdac2r=%f", r)) tdac_rise[2] = r;
    if ($value$plusargs("tdac2f=%f", r)) tdac_fall[2] = r;
    if ($value$plusargs("tdac0r=%f", r)) tdac_rise[0] = r;
    if ($value$plusargs("tdac0f=%f", r)) tdac_fall[0] = r;
    if ($value$plusargs("sw=%f", r)) sw = r;
    if ($value$plusargs("sf=%f", r)) sf = r;
    if ($value$plusargs("hmax=%f", r)) hmax = r;
    void'($value$plusargs("seed=%d", seed));
    if ($value$plusargs("bits=%s", path)) begin
      fd_bits = $fopen(path, "r");
      if (fd_bits == 0) $fatal(1, "qct_model: cannot read %s", path);
    end
    if ($value$plusargs("states=%s", path)) begin
      fd_states = $fopen(path, "w");
      if (fd_states == 0) $fatal(1, "qct_model: cannot write %s", path);
    end
    if ($value$plusargs("errs=%s", path)) begin
      fd_errs = $fopen(path, "w");
      if (fd_errs == 0) $fatal(1, "qct_model: cannot write %s", path);
    end
    // Heun's step stays stable and settles the virtual grounds well below
    // a quarter of each OTA's unity-gain time constant
    if (hmax > 0.25 / (2.0 * 3.141592653589793 * gbw1)) hmax = 0.25 / (2.0 * 3.141592653589793 * gbw1);
    if (hmax > 0.25 / (2.0 * 3.141592653589793 * gbw2)) hmax = 0.25 / (2.0 * 3.141592653589793 * gbw2);

    if (!(rg >= 0.0)) $fatal(1, "qct_model: rg must be 0 (off) or a positive resistance");
    constants();
    w1 = 0.0; x1 = 0.0; e1 = 0.0; w2 = 0.0; x2 = 0.0; e2 = 0.0; y = 0.0; din_last = 0.0;
    // a slice switches only after the falling edge that retimes its bit
    for (k = 0; k < 3; k++)
      if (!(tdac_rise[k] >= 0.0 && tdac_fall[k] >= 0.0))
        $fatal(1, "qct_model: slice %0d has a negative DAC delay", k);
    r = 1.0;
    void'($value$plusargs("vstart=%f", r));
    for (k = 0; k < 3; k++) v[k] = r;
    q = r > 0.0; b_cmp = q; noise = 0.0;
    t_last = 0.0; t_rise = -1.0; clk_period = 25e-9; started = 1'b0;
    for (k = 0; k < NFLK; k++) begin
      // pole f_k, stationary variance sf ln(sqrt 10) each: the bank sums to sf/f
      flk_a[k] = 0.0;
      flk_s[k] = 0.0;
      flk[k] = 0.0;
    end
  end

  // integration up to every change of the input
  always @(din) advance();

  // comparator at the rising edge: a decision later than the falling edge
  // less setup leaves the flip-flop with its old bit
  real t_dec;
  always @(posedge clk) begin
    advance();
    if (fd_states != 0) $fdisplay(fd_states, "%.9e %.9e %.9e", y, -x1, x2);
    // one row a clock period: the mean input, eps1 and eps2 (see above)
    if (fd_errs != 0 && t_last > t_mark) begin
      $fdisplay(fd_errs, "%.12e %.12e %.12e", int_u / (t_last - t_mark),
                (int_e1 - (c1 + cp1) * (e1 - e1_mark)) * rin1 / (t_last - t_mark),
                (int_e2 - (c2 + cp2) * (e2 - e2_mark)) * r21 / (t_last - t_mark));
      int_u = 0.0; int_e1 = 0.0; int_e2 = 0.0;
      e1_mark = e1; e2_mark = e2; t_mark = t_last;
    end
    #(tsamp * 1e12);
    advance();
    if (t_rise > 0.0 && !started) begin
      clk_period = $realtime * 1e-12 - tsamp - t_rise;
      for (k = 0; k < NFLK; k++) begin
        real fk, a;
        fk = 100.0 * (10.0 ** (0.5 * k));
        a = $exp(-2.0 * 3.141592653589793 * fk * clk_period);
        flk_a[k] = a;
        flk_s[k] = $sqrt(sf * $ln($sqrt(10.0)) * (1.0 - a * a));
        flk[k] = $sqrt(sf * $ln($sqrt(10.0))) * gauss();
      end
      started = 1'b1;
    end
    t_rise = $realtime * 1e-12 - tsamp;
    t_dec = tcmp0 + tcmpk * $ln(1e-3 / ($abs(y + vosc) + 1e-12));
    if (t_dec < 0.5 * clk_period - tsetup)
      b_cmp = (y + vosc) > 0.0;
    if (started) draw_noise();
  end

  // retiming at the falling edge
  logic b_ff;
  event retimed;
  integer bit_read, scanned;
  always @(negedge clk) begin
    if (switching != 3'b000) $fatal(1, "qct_model: a DAC delay reaches the next falling edge");
    if (fd_bits != 0) begin
      scanned = $fscanf(fd_bits, "%d", bit_read);
      if (scanned != 1) $fatal(1, "qct_model: the bits file ended");
      b_ff = bit_read > 0;
    end else
      b_ff = b_cmp;
    q = b_ff;
    -> retimed;
  end

  // each slice switches at its own delay for the bit's direction, the
  // integration brought up to that instant with its old level
  for (genvar s = 0; s < 3; s++) begin : slice
    real level;
    always @(retimed) begin
      level = b_ff ? 1.0 : -1.0;
      if (level != v[s]) begin
        switching[s] = 1'b1;
        #((level > 0.0 ? tdac_rise[s] : tdac_fall[s]) * 1e12);
        advance();
        v[s] = level;
        switching[s] = 1'b0;
      end
    end
  end

endmodule
