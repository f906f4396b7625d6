// model_tb: Icarus runs of the real-number model for the model bench
`timescale 1ns / 1ps

module model_tb;
  real  in = 0.0, vinj_lo = 0.05, vinj_hi = 0.05, vth = 0.0, vdd, vss = 0.0;
  real  vbl, shout;
  logic strobe = 1'b0, hit, rng = 1'b0;

  // the parameters: model_params.vh in the run folder (-I), written by the bench
  mca_model #(
`include "model_params.vh"
  ) dut (.in(in), .vinj_lo(vinj_lo), .vinj_hi(vinj_hi), .strobe(strobe), .vth(vth),
         .vbl(vbl), .hit(hit), .shout(shout), .rng(rng), .vdd(vdd), .vss(vss));

  integer mode = 0, high = 0, n_vth = 17, n_pulses = 200, k, p, hits, rises, arrival_seed = 1;
  real    q_fc = 2.0, vth_lo = 0.7, vth_hi = 0.8, half_us = 8.0, vdd_v = 1.8, rate_khz = 10.0;
  integer n_samples, i_min;
  real    samples [0:1999];
  real    base, den, shift, t_end, gap;
  logic   seen;

  // a rising hit inside the strobe-high window (scan), and every rising hit (rate)
  always @(posedge hit) begin
    if (strobe) seen = 1'b1;
    rises = rises + 1;
  end

  initial begin
    void'($value$plusargs("mode=%d", mode));
    void'($value$plusargs("high=%d", high));
    void'($value$plusargs("q_fc=%f", q_fc));
    void'($value$plusargs("vth_lo=%f", vth_lo));
    void'($value$plusargs("vth_hi=%f", vth_hi));
    void'($value$plusargs("n_vth=%d", n_vth));
    void'($value$plusargs("n_pulses=%d", n_pulses));
    void'($value$plusargs("half_us=%f", half_us));
    void'($value$plusargs("vdd=%f", vdd_v));
    void'($value$plusargs("rate_khz=%f", rate_khz));
    void'($value$plusargs("vth=%f", vth));
    void'($value$plusargs("arrival_seed=%d", arrival_seed));
    vdd = vdd_v;
    rng = (high != 0);
    rises = 0;

    if (mode == 0) begin
      // one charge between two model steps; a sample 1 ns after each step for 4 us
      vth = 0.0;
      #19001.0 base = shout;
      #1000.0 in = q_fc;
      n_samples = 4000.0 / dut.STEP_NS;
      for (k = 0; k < n_samples; k = k + 1) begin
        #(dut.STEP_NS);
        samples[k] = shout;
      end
      i_min = 1;
      for (k = 1; k < n_samples - 1; k = k + 1) if (samples[k] < samples[i_min]) i_min = k;

      // the vertex of the parabola through the lowest sample and its neighbours
      den = samples[i_min - 1] - 2.0 * samples[i_min] + samples[i_min + 1];
      if (den <= 0.0 || i_min == 1) $fatal(1, "model_tb: no peak inside the record");
      shift = 0.5 * (samples[i_min - 1] - samples[i_min + 1]) / den;
      $display("model_peak_mv = %.6f", (base - samples[i_min] + den * shift * shift / 2.0) * 1e3);
      $display("model_peaking_us = %.6f", ((i_min + 1 + shift) * dut.STEP_NS - 1.0) * 1e-3);
    end else if (mode == 1) begin
      // threshold scan of strobe pulses, vinj_hi - vinj_lo = q_fc / Cinj
      vinj_hi = vinj_lo + q_fc / dut.CINJ_FF;
      for (k = 0; k < n_vth; k = k + 1) begin
        vth = vth_lo + (vth_hi - vth_lo) * k / (n_vth - 1);
        #(half_us * 1e3);
        hits = 0;
        for (p = 0; p < n_pulses; p = p + 1) begin
          seen = 1'b0;
          strobe = 1'b1;
          #(half_us * 1e3);
          strobe = 1'b0;
          if (seen) hits = hits + 1;
          #(half_us * 1e3);
        end
        $display("scan %.6f %0d %0d", vth, hits, n_pulses);
      end
    end else begin
      // Poisson charges into in at rate_khz, seeded intervals; hits counted at the end
      #20000.0;
      rises = 0;
      t_end = $realtime;
      for (p = 0; p < n_pulses; p = p + 1) begin
        gap = -$ln(($unsigned($random(arrival_seed)) + 0.5) / 4294967296.0) / rate_khz * 1e6;
        t_end = t_end + gap;
        #(t_end - $realtime) in = in + q_fc;
      end
      #20000.0;
      $display("rate_pulses = %0d", n_pulses);
      $display("rate_hits = %0d", rises);
      $display("rate_clipped = %0d", dut.clipped);
    end
    $finish;
  end
endmodule
