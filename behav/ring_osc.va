`include "constants.vams"
`include "disciplines.vams"

// behavioural stand-in for the ring, same ports as xschem/ring.sch (bypass unused: no tail filter here)
// f = (f0 + kv_hi (I(ictl) - i0 + I(itail) - itail0) + kv_lo (V(vprop) - V(vcm))) * band scaling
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
  electrical phase;

  // tuning at the fitted band; defaults fitted to xschem/ring.sch at tt, band 29
  parameter real f0 = 802.5e6 from (0:inf);
  parameter real i0 = 30e-6 from (0:inf);
  parameter real itail0 = 60e-6 from (0:inf);
  parameter real kv_hi = 7.79e12;      // Hz per A of ictl or itail
  parameter real kv_lo = 102.8e6;      // Hz per V of vprop - vcm
  parameter real fmin = 1e6 from (0:inf);
  // band: code at which f0 and the gains were fitted; the pins select the band
  parameter real band = 29 from [0:63];
  parameter real band_step = 0.063 from [0:inf);
  // outputs
  parameter real swing = 0.28 from (0:inf);
  parameter real top = 0.04;           // high level below vdd
  parameter real sharp = 2.0 from (0:inf);
  parameter real rout = 500 from (0:inf);
  // inputs: nmos-diode-like current pins
  parameter real vt0 = 0.634;
  parameter real nvt = 0.02 from (0:inf);
  parameter real beta_ctl = 2.1e-3 from (0:inf);
  parameter real beta_tail = 2.53e-3 from (0:inf);
  // supply current at f0
  parameter real idd = 3.1e-3 from [0:inf);

  real vh, code, bscale, ens, ictl_i, itail_i, f, fa, run, ph, vp, vn, a;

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
    ictl_i = diode_i(V(ictl, vss), beta_ctl, vt0, nvt);
    itail_i = diode_i(V(itail, vss), beta_tail, vt0, nvt);
    I(ictl, vss) <+ ictl_i;
    I(itail, vss) <+ itail_i;

    code = bit(V(band0, vss), vh) + 2 * bit(V(band1, vss), vh) + 4 * bit(V(band2, vss), vh)
         + 8 * bit(V(band3, vss), vh) + 16 * bit(V(band4, vss), vh) + 32 * bit(V(band5, vss), vh);
    bscale = (1 + band_step * band) / (1 + band_step * code);
    ens = bit(V(en, vss), vh);

    fa = (f0 + kv_hi * (ictl_i - i0 + itail_i - itail0) + kv_lo * V(vprop, vcm)) * bscale;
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
    I(vdd, vss) <+ idd * f / f0;
  end
endmodule
