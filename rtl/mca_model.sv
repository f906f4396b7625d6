// mca_model: real-number model of the modchargeamp channel
`timescale 1ns / 1ps

// Defaults: the model bench's block runs at tt (CSA core from its schematic); the bench
// overrides every figure with its own corner's, and seq_bench runs on these.
module mca_model #(
  parameter real STEP_NS        = 25.0,     // fixed step; charges enter at their own time
  parameter real CINJ_FF        = 25.205,   // one MIM unit: the kit's ca (w+dw)(l+dw) at the corner
  parameter real ILEAK_NA       = 1.0,      // detector leakage into in: the application's 1 nA
  parameter real UT_MV          = 25.8649,  // kT/q at the corner's temperature
  parameter real VBL_V          = 0.856476, // the bias's vref
  parameter int  SEED           = 1,        // noise generator

  // normal range (rng low)
  parameter real CF_FF          = 108.319,  // Cf as the CSA's charge gain shows it
  parameter real ISAT_NA        = 1.99953,  // n I_sat of Mf's units in use
  parameter real SWING_MV       = 629.932,  // out's fall from idle to where the loop lets go
  parameter real PZ_RATIO       = 20.0,     // Cpz/Cf: 80 units over 4 (the netlist)
  parameter real MPZ_RATIO      = 20.0,     // Mpz/Mf: 20 units over 1 (the netlist)
  parameter real SHAPER_GAIN    = 2.18881,  // shaper peak over the CSA's step
  parameter real TAU_NS         = 480.9865, // shaper peaking time from the charge, over 2
  parameter real BASE_V         = 0.825621, // idle shaper output, 1 nA leakage flowing
  parameter real ENC_E          = 212.112,  // ENC from .noise, shot noise in full
  parameter real TRIP_UP_MV     = 2.8811,   // vth - shout where hit rises
  parameter real TRIP_DN_MV     = -3.7714,  // vth - shout where hit falls

  // high range (rng high): Cf and Mf four times
  parameter real CF_HI_FF       = 392.101,
  parameter real ISAT_HI_NA     = 7.3859,
  parameter real SWING_HI_MV    = 638.277,
  parameter real PZ_HI_RATIO    = 5.0,      // 80 units over 16
  parameter real MPZ_HI_RATIO   = 5.0,      // 20 units over 4
  parameter real SHAPER_HI_GAIN = 2.01904,
  parameter real TAU_HI_NS      = 448.374,
  parameter real BASE_HI_V      = 0.846465,
  parameter real ENC_HI_E       = 476.756,
  parameter real TRIP_UP_HI_MV  = 2.9116,
  parameter real TRIP_DN_HI_MV  = -3.7878
) (
  input  real  in,       // charge into in since time 0, fC
  input  real  vinj_lo,
  input  real  vinj_hi,
  input  logic strobe,
  input  real  vth,
  output real  vbl,
  output logic hit,
  output real  shout,
  input  logic rng,
  input  real  vdd,
  input  real  vss
);
  localparam real QE_FC = 1.602176634e-4;      // electron charge, fC
  localparam real PK    = 2.0 * $exp(-2.0);     // peak of (t/tau)^2/2 exp(-t/tau), at 2 tau

  // the range in use
  logic range_high;
  real  cf, isat, pz, mpz, gain, tau, base, enc, trip_up, trip_dn;
  real  ut, u_inf, kdec, r, a, b, sig_w, vsd_rest, vsd_max;

  // state: Mf's V_SD (V); the three poles, fC referred to in; the same on noise
  real vsd, x1, x2, x3, n1, n2, n3;

  // charges since the last step: their sum, and their shares of the three poles at its end
  real q_sum, e1, e2, e3, t_next;
  real in_last;
  logic strobe_last;

  real    u, dv, dq, share, w, y;
  integer seed;
  integer clipped;       // charges cut short at the end of out's swing

  // load one range's constants and put the CSA at rest
  task automatic set_range(input logic high);
    range_high = high;
    cf      = high ? CF_HI_FF : CF_FF;
    isat    = high ? ISAT_HI_NA : ISAT_NA;
    pz      = high ? PZ_HI_RATIO : PZ_RATIO;
    mpz     = high ? MPZ_HI_RATIO : MPZ_RATIO;
    gain    = high ? SHAPER_HI_GAIN : SHAPER_GAIN;
    tau     = high ? TAU_HI_NS : TAU_NS;
    base    = high ? BASE_HI_V : BASE_V;
    enc     = high ? ENC_HI_E : ENC_E;
    trip_up = high ? TRIP_UP_HI_MV : TRIP_UP_MV;
    trip_dn = high ? TRIP_DN_HI_MV : TRIP_DN_MV;
    if (isat <= ILEAK_NA) $fatal(1, "mca_model: I_sat %g nA cannot carry %g nA", isat, ILEAK_NA);
    u_inf    = 1.0 - ILEAK_NA / isat;                              // exp(-V_SD/U_T) at rest
    kdec     = $exp(-(isat - ILEAK_NA) / (ut * cf) * 1e-3 * STEP_NS);  // nA/(V fF) = 1/us
    r        = STEP_NS / tau;
    a        = $exp(-r);
    b        = a * a;
    // white charge a step whose rms through the three poles is ENC: sum of h[n]^2, h[n] = (nr)^2/2 a^n
    sig_w    = enc * QE_FC * PK / $sqrt(r**4 / 4.0 * b * (1.0 + 11.0*b + 11.0*b*b + b*b*b) / (1.0 - b)**5);
    vsd_rest = -ut * $ln(u_inf);
    vsd_max  = vsd_rest + (high ? SWING_HI_MV : SWING_MV) * 1e-3;
    vsd = vsd_rest;
  endtask

  // take a charge now: the CSA sees it at the next step, the poles exactly from now
  task automatic take(input real q);
    real d;
    d = (t_next - $realtime) / tau;
    q_sum = q_sum + q;
    e1 = e1 + q * $exp(-d);
    e2 = e2 + q * d * $exp(-d);
    e3 = e3 + q * d * d / 2.0 * $exp(-d);
  endtask

  initial begin
    ut = UT_MV * 1e-3;
    set_range(1'b0);
    x1 = 0.0; x2 = 0.0; x3 = 0.0;
    n1 = 0.0; n2 = 0.0; n3 = 0.0;
    q_sum = 0.0; e1 = 0.0; e2 = 0.0; e3 = 0.0;
    t_next = STEP_NS;
    in_last = 0.0;
    strobe_last = 1'bx;                                          // no edge before the first level
    seed = SEED;
    clipped = 0;
    hit = 1'b0;
    vbl = VBL_V;
    shout = BASE_V;
  end

  // charge events: in, and Cinj (vinj_hi - vinj_lo) at each strobe edge
  always @(in) begin
    take(in - in_last);
    in_last = in;
  end

  always @(strobe) begin
    if (strobe === 1'b1 && strobe_last === 1'b0) take(CINJ_FF * (vinj_hi - vinj_lo));
    if (strobe === 1'b0 && strobe_last === 1'b1) take(-CINJ_FF * (vinj_hi - vinj_lo));
    strobe_last = strobe;
  end

  always begin
    #(STEP_NS);
    t_next = $realtime + STEP_NS;
    if (strobe_last === 1'bx) strobe_last = strobe;

    // range: a change restarts the CSA at the new range's rest
    if (rng !== 1'b0 && rng !== 1'b1) $fatal(1, "mca_model: rng is %b at %0t", rng, $realtime);
    if (rng !== range_high) set_range(rng);

    // CSA: Cf dV/dt = I_leak - I_sat (1 - exp(-V/U_T)) over the step, exact in u = exp(-V/U_T)
    u   = $exp(-vsd / ut);
    u   = u_inf / (1.0 + (u_inf / u - 1.0) * kdec);
    dv  = -ut * $ln(u) - vsd;
    vsd = vsd + dv;

    // this step's charges, cut where out reaches the end of its swing
    dq = q_sum / cf;
    share = 1.0;
    if (vsd + dq > vsd_max && dq > 0.0) begin
      share = (vsd_max > vsd) ? (vsd_max - vsd) / dq : 0.0;
      clipped = clipped + 1;
    end
    vsd = vsd + share * dq;

    // CR then RC^2: three equal poles over the step (exact), then the step's charges; the
    // pole-zero passes PZ_RATIO q, plus Mpz's current less its share of Mf's
    x3 = a * (x3 + r * x2 + r * r / 2.0 * x1);
    x2 = a * (x2 + r * x1);
    x1 = a * x1 + share * e1 + (pz - mpz) / pz * cf * dv;
    x2 = x2 + share * e2;
    x3 = x3 + share * e3;
    q_sum = 0.0; e1 = 0.0; e2 = 0.0; e3 = 0.0;

    // noise: the same poles on seeded white charge
    if (enc > 0.0) begin
      w  = $dist_normal(seed, 0, 1000000) / 1.0e6;
      n3 = a * (n3 + r * n2 + r * r / 2.0 * n1);
      n2 = a * (n2 + r * n1);
      n1 = a * n1 + sig_w * w;
    end

    // output: baseline less the pulse, within the rails
    y = base - gain * (x3 + n3) / cf / PK;
    shout = (y > vdd) ? vdd : (y < vss) ? vss : y;

    // discriminator with hysteresis
    if (!hit && (vth - shout) * 1e3 > trip_up) hit = 1'b1;
    else if (hit && (vth - shout) * 1e3 < trip_dn) hit = 1'b0;
  end
endmodule
