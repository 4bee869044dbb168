`include "constants.vams"
`include "disciplines.vams"

// behavioural stand-in for the ring, same ports as xschem/ring.sch (bypass unused: no tail filter here)
// band law at vmid and vcm: each band capacitor, in series with its switch, counts as C / (1 + (w R C)^2):
//   c = tb0 b0 + tb1 b1 + ... + tb5 b5
//   T = t0 + c / (1 + (tsw / (t0 + c))^2),  fb = 1 / T
// tuning through first-order lags, the gains following the band's frequency:
//   tau_hi d(dhi)/dt + dhi = kv_hi (fb / f_fit)^kexp_hi (I(ictl) - i0)
//   tau_lo d(dlo)/dt + dlo = kv_lo (fb / f_fit)^kexp_lo lim(V(vprop) - V(vcm))
// lim is the low-gain pair's saturation, smooth, of unit slope at zero: a clamp c towards vlo, then a bend as the
// drawn ring's gain moves before it stops, each side with its own vlo, bend and sharpness (blended across zero):
//   c = x / (1 + (|x| / vlo)^sharp)^(1 / sharp),  lim(x) = c + bend c |c|,  flat at vlo + bend vlo^2
//   f = fb + dhi + dlo, held above fmin
// phase is an integrator state; outputs are smooth functions of it (continuous time only)

module ring_osc(vdd, vss, itail, vsw, ictl, vprop, vcm,
                band0, band1, band2, band3, band4, band5, en, bypass,
                p0, p1, p2, p3, n0, n1, n2, n3);
  inout vdd, vss, itail, vsw, ictl, vprop, vcm;
  inout band0, band1, band2, band3, band4, band5, en, bypass;
  inout p0, p1, p2, p3, n0, n1, n2, n3;
  electrical vdd, vss, itail, vsw, ictl, vprop, vcm;
  electrical band0, band1, band2, band3, band4, band5, en, bypass;
  electrical p0, p1, p2, p3, n0, n1, n2, n3;
  electrical phase, dhi, dlo;

  // band law: period at code 0, each bit's share and the switches' time constant 2 pi R C, s
  parameter real t0 = 0.8e-9 from (0:inf);
  parameter real tb0 = 0.05e-9;
  parameter real tb1 = 0.1e-9;
  parameter real tb2 = 0.2e-9;
  parameter real tb3 = 0.4e-9;
  parameter real tb4 = 0.8e-9;
  parameter real tb5 = 1.6e-9;
  parameter real tsw = 0 from [0:inf);
  // gains at the fitted band, f_fit at vmid: Hz per A of ictl, Hz per V of vprop - vcm
  parameter real f_fit = 800e6 from (0:inf);
  parameter real i0 = 30e-6 from (0:inf);
  parameter real kv_hi = 5e12;
  parameter real kv_lo = 100e6;
  parameter real kexp_hi = 1;
  parameter real kexp_lo = 1;
  parameter real tau_hi = 0 from [0:inf);
  parameter real tau_lo = 0 from [0:inf);
  // low-gain input's clamps, V of vprop - vcm, their bends, 1/V (above -1 / (2 vlo): monotonic), and sharpness
  parameter real vlo_pos = 10 from (0:inf);
  parameter real vlo_neg = 10 from (0:inf);
  parameter real lo_bend_pos = 0;
  parameter real lo_bend_neg = 0;
  parameter real lo_sharp_pos = 2 from [1:inf);
  parameter real lo_sharp_neg = 2 from [1:inf);
  parameter real fmin = 1e6 from (0:inf);
  // input pins: diodes, smooth square law
  parameter real vt_ctl = 0.6;
  parameter real beta_ctl = 2e-3 from (0:inf);
  parameter real vt_tail = 0.6;
  parameter real beta_tail = 2e-3 from (0:inf);
  parameter real nvt = 0.02 from (0:inf);
  // supply current at i0 and vcm, per A of ictl and per V of vprop - vcm
  parameter real idd0 = 3e-3 from [0:inf);
  parameter real gdd = 16;
  parameter real gdd_lo = 0;
  // outputs: high level below vdd, swing, edge shape, source resistance
  parameter real top = 0.04;
  parameter real swing = 0.3 from (0:inf);
  parameter real sharp = 2.0 from (0:inf);
  parameter real rout = 500 from (0:inf);

  real vh, c, period, fb, ens, ictl_i, itail_i, fa, f, run, ph, vp, vn, a, x, side, vlo, bend, knee, clo, xlo;

  analog function real diode_i;
    input v, beta, vt, n;
    real v, beta, vt, n, x;
    begin
      x = 2 * n * ln(1 + exp((v - vt) / (2 * n)));
      diode_i = beta * x * x;
    end
  endfunction

  analog function real bit;
    input v, vh;
    real v, vh;
    begin
      bit = 0.5 * (1 + tanh((v - vh) / 0.05));
    end
  endfunction

  analog begin
    vh = 0.5 * V(vdd, vss);
    ictl_i = diode_i(V(ictl, vss), beta_ctl, vt_ctl, nvt);
    itail_i = diode_i(V(itail, vss), beta_tail, vt_tail, nvt);
    I(ictl, vss) <+ ictl_i;
    I(itail, vss) <+ itail_i;
    ens = bit(V(en, vss), vh);

    c = tb0 * bit(V(band0, vss), vh) + tb1 * bit(V(band1, vss), vh) + tb2 * bit(V(band2, vss), vh)
      + tb3 * bit(V(band3, vss), vh) + tb4 * bit(V(band4, vss), vh) + tb5 * bit(V(band5, vss), vh);
    period = t0 + c / (1 + pow(tsw / (t0 + c), 2));
    fb = 1 / period;

    // the low-gain input through its limit; |x| smoothed below a millivolt, so that x = 0 has a derivative
    x = V(vprop, vcm);
    side = 0.5 * (1 + tanh(x / 0.02));
    vlo = vlo_neg + (vlo_pos - vlo_neg) * side;
    bend = lo_bend_neg + (lo_bend_pos - lo_bend_neg) * side;
    knee = lo_sharp_neg + (lo_sharp_pos - lo_sharp_neg) * side;
    clo = x / pow(1 + pow(sqrt(x * x + 1e-6) / vlo, knee), 1 / knee);
    xlo = clo + bend * clo * sqrt(clo * clo + 1e-6);

    // lags in MHz
    I(dhi, vss) <+ 1e-9 * (tau_hi * ddt(V(dhi, vss)) + V(dhi, vss)
                 - 1e-6 * kv_hi * pow(fb / f_fit, kexp_hi) * (ictl_i - i0));
    I(dlo, vss) <+ 1e-9 * (tau_lo * ddt(V(dlo, vss)) + V(dlo, vss)
                 - 1e-6 * kv_lo * pow(fb / f_fit, kexp_lo) * xlo);
    fa = fb + 1e6 * (V(dhi, vss) + V(dlo, vss));
    f = 0.5 * (fa + sqrt(fa * fa + fmin * fmin)) * ens;

    // phase in cycles; held at zero in the operating point
    run = ($abstime > 0) ? 1 : 0;
    I(phase, vss) <+ 1e-9 * (ddt(V(phase, vss)) + (1 - run) * V(phase, vss) - run * f);

    ph = V(phase, vss);
    a = tanh(sharp);
    // stage k lags by k/8 of a cycle
    vp = V(vdd, vss) - top - 0.5 * swing * (1 - tanh(sharp * sin(`M_TWO_PI * ph)) / a);
    vn = V(vdd, vss) - top - 0.5 * swing * (1 + tanh(sharp * sin(`M_TWO_PI * ph)) / a);
    I(p0, vss) <+ (V(p0, vss) - vp) / rout;
    I(n0, vss) <+ (V(n0, vss) - vn) / rout;
    vp = V(vdd, vss) - top - 0.5 * swing * (1 - tanh(sharp * sin(`M_TWO_PI * (ph - 0.125))) / a);
    vn = V(vdd, vss) - top - 0.5 * swing * (1 + tanh(sharp * sin(`M_TWO_PI * (ph - 0.125))) / a);
    I(p1, vss) <+ (V(p1, vss) - vp) / rout;
    I(n1, vss) <+ (V(n1, vss) - vn) / rout;
    vp = V(vdd, vss) - top - 0.5 * swing * (1 - tanh(sharp * sin(`M_TWO_PI * (ph - 0.25))) / a);
    vn = V(vdd, vss) - top - 0.5 * swing * (1 + tanh(sharp * sin(`M_TWO_PI * (ph - 0.25))) / a);
    I(p2, vss) <+ (V(p2, vss) - vp) / rout;
    I(n2, vss) <+ (V(n2, vss) - vn) / rout;
    vp = V(vdd, vss) - top - 0.5 * swing * (1 - tanh(sharp * sin(`M_TWO_PI * (ph - 0.375))) / a);
    vn = V(vdd, vss) - top - 0.5 * swing * (1 + tanh(sharp * sin(`M_TWO_PI * (ph - 0.375))) / a);
    I(p3, vss) <+ (V(p3, vss) - vp) / rout;
    I(n3, vss) <+ (V(n3, vss) - vn) / rout;

    // supply current follows the stage current
    I(vdd, vss) <+ (idd0 + gdd * (ictl_i - i0) + gdd_lo * xlo) * ens;
  end
endmodule
