// mca_model: real-number model of the modchargeamp channel, written as its equations
// CSA: a charge Q steps Mf's V_SD by Q/Cf; Mf then carries I_sat (1 - exp(-V_SD/U_T)) against
// the leakage, solved exactly over each step. Pole-zero: Cpz = PZ_RATIO Cf on the CSA output
// and Mpz = MPZ_RATIO x Mf into stage 1. Shaper: CR then RC^2 at one time constant, as the
// exact exponentials of three equal poles. Noise: seeded white charge into the same three
// poles, scaled so the output's rms is ENC x q x gain. Discriminator: hit rises when
// vth - shout passes TRIP_UP_MV and falls when it drops under TRIP_DN_MV.
// Defaults: the figures the model bench printed at tt (signoff sim, model bench, extracted
// core, nominal seed); the step, the leakage, the ratios and the seed say where they come from.
`timescale 1ns / 1ps

module mca_model #(
  parameter real STEP_NS        = 25.0,    // fixed step, tau/19: a sampled peak within 0.02 %
  parameter real CF_FF          = 100.82,  // Cf, 4 MIM units: the kit's ca (w+dw)(l+dw) at the corner
  parameter real CINJ_FF        = 25.205,  // Cinj, 1 MIM unit: the same
  parameter real ISAT_NA        = 2.06217, // Mf's saturation current, 1 nA flowing
  parameter real ILEAK_NA       = 1.0,     // detector leakage into in: the application's 1 nA
  parameter real UT_MV          = 25.8649, // kT/q at the corner's temperature
  parameter real PZ_RATIO       = 20.0,    // Cpz/Cf: 80 units over 4 (the netlist)
  parameter real MPZ_RATIO      = 20.0,    // Mpz/Mf: 20 units over 1 (the netlist)
  parameter real GAIN_MV_PER_FC = 20.1414, // shaper peak for 1 fC through the detector
  parameter real TAU_NS         = 483.082, // shaper tau: the 1 fC peaking time over 2
  parameter real BASE_V         = 0.828536, // idle shaper output, 1 nA leakage flowing
  parameter real VBL_V          = 0.856476, // the bias's vref
  parameter real ENC_E          = 215.694, // ENC from .noise, pad load, shot noise in full
  parameter real TRIP_UP_MV     = 2.8177,  // vth - shout where hit rises
  parameter real TRIP_DN_MV     = -3.7834, // vth - shout where hit falls
  parameter int  SEED           = 1        // noise generator
) (
  input  real  in,       // charge into in since time 0, fC
  input  real  vinj_lo,
  input  real  vinj_hi,
  input  logic strobe,
  input  real  vth,
  output real  vbl,
  output logic hit,
  output real  shout,
  input  real  vdd,
  input  real  vss
);
  localparam real QE_FC = 1.602176634e-4;      // electron charge, fC
  localparam real PK    = 2.0 * $exp(-2.0);     // peak of (t/tau)^2/2 exp(-t/tau), at 2 tau

  // step constants
  real ut, u_inf, kdec, r, a, b, sig_w;
  // state: Mf's V_SD (V); C1's charge and the two RC poles, fC referred to in; the same on noise
  real vsd, x1, x2, x3, n1, n2, n3;
  real in_last, q, u, dv, qpz, w, y;
  logic strobe_last;
  integer seed;

  initial begin
    if (ISAT_NA <= ILEAK_NA) $fatal(1, "mca_model: I_sat %g nA cannot carry %g nA", ISAT_NA, ILEAK_NA);
    ut    = UT_MV * 1e-3;
    u_inf = 1.0 - ILEAK_NA / ISAT_NA;                          // exp(-V_SD/U_T) at rest
    kdec  = $exp(-(ISAT_NA - ILEAK_NA) / (ut * CF_FF) * 1e-3 * STEP_NS);  // nA/(V fF) = 1/us
    r     = STEP_NS / TAU_NS;
    a     = $exp(-r);
    b     = a * a;
    // white charge per step whose rms through the three poles is ENC: sum of h[n]^2, h[n] = (nr)^2/2 a^n
    sig_w = ENC_E * QE_FC * PK / $sqrt(r**4 / 4.0 * b * (1.0 + 11.0*b + 11.0*b*b + b*b*b) / (1.0 - b)**5);
    vsd = -ut * $ln(u_inf);
    x1 = 0.0; x2 = 0.0; x3 = 0.0;
    n1 = 0.0; n2 = 0.0; n3 = 0.0;
    in_last = 0.0;
    strobe_last = 1'bx;                                          // no edge before the first step
    seed = SEED;
    hit = 1'b0;
    vbl = VBL_V;
    shout = BASE_V;
  end

  always begin
    #(STEP_NS);
    // charge events: in, and Cinj (vinj_hi - vinj_lo) at each strobe edge
    q = in - in_last;
    in_last = in;
    if (strobe === 1'b1 && strobe_last === 1'b0) q = q + CINJ_FF * (vinj_hi - vinj_lo);
    if (strobe === 1'b0 && strobe_last === 1'b1) q = q - CINJ_FF * (vinj_hi - vinj_lo);
    strobe_last = strobe;

    // CSA: Cf dV/dt = I_leak - I_sat (1 - exp(-V/U_T)) over the step, exact in u = exp(-V/U_T);
    // then this step's charge
    u   = $exp(-vsd / ut);
    u   = u_inf / (1.0 + (u_inf / u - 1.0) * kdec);
    dv  = -ut * $ln(u) - vsd;
    vsd = vsd + dv + q / CF_FF;

    // pole-zero: Cpz's charge plus Mpz's current less its idle share; exact when the ratios agree
    qpz = PZ_RATIO * q + (PZ_RATIO - MPZ_RATIO) * CF_FF * dv;

    // CR then RC^2: three equal poles over the step (exact), then this step's charge into C1
    x3 = a * (x3 + r * x2 + r * r / 2.0 * x1);
    x2 = a * (x2 + r * x1);
    x1 = a * x1 + qpz / PZ_RATIO;

    // noise: the same poles on seeded white charge
    if (ENC_E > 0.0) begin
      w  = $dist_normal(seed, 0, 1000000) / 1.0e6;
      n3 = a * (n3 + r * n2 + r * r / 2.0 * n1);
      n2 = a * (n2 + r * n1);
      n1 = a * n1 + sig_w * w;
    end

    // output: baseline less the pulse, within the rails
    y = BASE_V - GAIN_MV_PER_FC * 1e-3 * (x3 + n3) / PK;
    shout = (y > vdd) ? vdd : (y < vss) ? vss : y;

    // discriminator with hysteresis
    if (!hit && (vth - shout) * 1e3 > TRIP_UP_MV) hit = 1'b1;
    else if (hit && (vth - shout) * 1e3 < TRIP_DN_MV) hit = 1'b0;
  end
endmodule
