// seq_bench: self-checking bench of the test-mode sequencer around the channel's real-number model
// Icarus (-g2012), clk 10 MHz. The model runs at its own defaults (the typical corner); the
// bench reads its baseline and gain at the ports and sets the test charge and both
// thresholds from them. Checks: outputs known from reset on, the 4096-clock wait, two
// consecutive runs at two thresholds (every injection a hit, then none) read after en has
// fallen, an abort mid-run, n_inj = 0, a second reset mid-run, a reset with en held high,
// a re-enable 150 ns after an abort, strobe timing against 16 us (high, period, and the low
// time before every rise). Strobes are counted here, not taken from the sequencer.
// Prints a FAIL line per failed check, then failures and unknown_outputs.
`timescale 1ns / 1ps

module seq_bench;
  localparam real TCLK    = 100.0;     // 10 MHz
  localparam real THALF   = 16000.0;   // strobe high and low, 16 us
  localparam int  WAIT    = 4096;      // power-up wait, clocks
  localparam real Q_FC    = 5.0;       // test charge, mid-range
  localparam real VLO     = 0.05;      // inside the vinj_lo window 0-0.1 V

  logic       clk = 1'b0, rst_n = 1'b1, en = 1'b0;
  logic [7:0] n_inj = 'x;              // not driven until the first run: must not matter
  logic       strobe, done, hit;
  logic [7:0] hits;
  real        in_fc = 0.0, vinj_lo = VLO, vinj_hi = VLO, vth = 0.0;
  real        vbl, shout;
  real        vdd = 1.8, vss = 0.0;

  mca_seq dut (.clk(clk), .rst_n(rst_n), .en(en), .n_inj(n_inj), .hit(hit),
               .strobe(strobe), .hits(hits), .done(done));
  mca_model chan (.in(in_fc), .vinj_lo(vinj_lo), .vinj_hi(vinj_hi), .strobe(strobe),
                  .vth(vth), .vbl(vbl), .hit(hit), .shout(shout), .rng(1'b0), .vdd(vdd), .vss(vss));

  always #(TCLK / 2) clk = ~clk;

  // checks
  int failures = 0;
  real wait_clks;
  realtime t_rel;
  function automatic void check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL: %s (t = %0.1f us)", what, $realtime / 1000.0);
    end
  endfunction

  // unknown outputs from the first reset on: each output bit counted once
  bit        watch = 1'b0;
  logic [9:0] seen_x = '0;
  function automatic void look_x();
    logic [9:0] o;
    o = {strobe, done, hits};
    for (int i = 0; i < 10; i++) if ($isunknown(o[i])) seen_x[i] = 1'b1;
  endfunction
  always @(negedge clk) if (watch) look_x();
  always @(strobe or done or hits) if (watch) #0 look_x();

  // strobe counter and timing
  int      strobes = 0, run_strobes = 0;
  bit      cut_ok = 1'b0;              // the aborted strobe may end early
  realtime t_rise = -1.0, t_first = -1.0, t_fall = -1.0, low_min = -1.0;
  always @(posedge strobe) if (watch && !$isunknown(strobe)) begin
    if (t_fall >= 0) begin
      if (low_min < 0 || $realtime - t_fall < low_min) low_min = $realtime - t_fall;
      check($realtime - t_fall > THALF - 0.5,
            $sformatf("strobe low %0.3f us before a rise, not 16 us",
                      ($realtime - t_fall) / 1000.0));
    end
    if (run_strobes > 0)
      check($realtime - t_rise > 2 * THALF - 0.5 && $realtime - t_rise < 2 * THALF + 0.5,
            $sformatf("strobe period %0.3f us, not 32 us", ($realtime - t_rise) / 1000.0));
    strobes++;
    run_strobes++;
    t_rise = $realtime;
    if (t_first < 0) t_first = $realtime;
  end
  always @(negedge strobe) if (watch && !$isunknown(strobe)) t_fall = $realtime;
  always @(negedge strobe) if (watch && !$isunknown(strobe) && !cut_ok)
    check($realtime - t_rise > THALF - 0.5 && $realtime - t_rise < THALF + 0.5,
          $sformatf("strobe high %0.3f us, not 16 us", ($realtime - t_rise) / 1000.0));

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  // wait for done, at most a half period of rest, the run's length and a margin
  task automatic wait_done(input int n, output bit ok);
    realtime t0 = $realtime;
    ok = 1'b0;
    while ($realtime - t0 < ((2 * n + 1) * THALF + 20000.0)) begin
      @(posedge clk);
      if (done === 1'b1) begin ok = 1'b1; break; end
    end
  endtask

  // one run: n strobes at threshold v; en falls after done, then the count is read
  task automatic run(input int n, input real v, input int expect_hits, input string name);
    vth = v;
    n_inj = n[7:0];
    run_strobes = 0;
    clocks(20);
    en = 1'b1;
    clocks(5);
    check(hits === 8'd0 && done === 1'b0, {name, ": hits and done not cleared by en"});
    finish_run(n, expect_hits, name);
  endtask

  // a run's end: done, then en falls, then the strobes counted and hits and done read
  task automatic finish_run(input int n, input int expect_hits, input string name);
    bit ok;
    wait_done(n, ok);
    check(ok, {name, ": no done"});
    clocks(10);
    en = 1'b0;
    clocks(10);
    check(run_strobes == n, $sformatf("%s: %0d strobes, not %0d", name, run_strobes, n));
    check(hits === expect_hits[7:0], $sformatf("%s: hits %0d, not %0d", name, hits, expect_hits));
    check(done === 1'b1, {name, ": done not held after en fell"});
  endtask

  // the first strobe after reset's release: the 4096-clock wait
  task automatic check_wait(input string name);
    @(posedge strobe) #1;
    wait_clks = (t_first - t_rel) / TCLK;
    check(wait_clks >= WAIT && wait_clks <= WAIT + 8,
          $sformatf("%sfirst strobe %0.0f clocks after reset, not 4096-4104", name, wait_clks));
  endtask

  // start a run of n and stop in the middle of strobe k's high phase, a cut strobe excused
  task automatic start_and_reach(input int n, input int k);
    n_inj = 8'(n);
    run_strobes = 0;
    clocks(20);
    en = 1'b1;
    wait (run_strobes == k);
    #(THALF / 2);
    cut_ok = 1'b1;
  endtask

  real base_v, gain_mv_fc, vth_all, vth_none, vmin;
  bit ok;

  initial begin
    // power-up: flip-flops unknown, then reset asserted with no clock edge in between
    clocks(10);
    #10 rst_n = 1'b0;
    #1 watch = 1'b1;
    look_x();
    check({strobe, done, hits} === 10'd0, "outputs not cleared by rst_n asynchronously");
    clocks(20);

    // reset release; the baseline and gain at the model's ports, 5 fC into in, during the wait
    @(negedge clk) rst_n = 1'b1;
    t_rel = $realtime;
    #50000;
    base_v = 0.0;
    repeat (50) begin #100; base_v += shout / 50.0; end
    in_fc = in_fc + Q_FC;
    vmin = shout;
    repeat (1000) begin #10; if (shout < vmin) vmin = shout; end
    gain_mv_fc = (base_v - vmin) * 1000.0 / Q_FC;
    vth_all  = base_v - 0.5 * Q_FC * gain_mv_fc / 1000.0;   // half the pulse: every injection hits
    vth_none = base_v - 3.0 * Q_FC * gain_mv_fc / 1000.0;   // three pulses deep: none does
    vinj_hi  = VLO + Q_FC / chan.CINJ_FF;
    check(gain_mv_fc > 10.0 && gain_mv_fc < 40.0,
          $sformatf("model gain %0.2f mV/fC, outside 10-40", gain_mv_fc));

    // en raised during the wait: the run starts when the wait ends
    #50000;
    check(strobe === 1'b0 && done === 1'b0, "strobe or done during the wait");

    // run 1: every injection a hit; a charge in a strobe-low window must not count
    vth = vth_all;
    n_inj = 8'd6;
    en = 1'b1;
    check_wait("");
    @(negedge strobe);
    #(THALF / 2) in_fc = in_fc + Q_FC;
    finish_run(6, 6, "run 1");

    // run 2, next threshold: no injection reaches it
    run(4, vth_none, 0, "run 2");

    // abort in the fourth strobe's high phase: no further strobe, hits kept, done low
    vth = vth_all;
    start_and_reach(10, 4);
    en = 1'b0;
    clocks(6);
    check(strobe === 1'b0, "abort: strobe still high 6 clocks after en fell");
    #(4 * THALF);
    cut_ok = 1'b0;
    check(run_strobes == 4, $sformatf("abort: %0d strobes, not 4", run_strobes));
    check(hits === 8'd4, $sformatf("abort: hits %0d, not 4", hits));
    check(done === 1'b0, "abort: done high");

    // n_inj = 0: done at once, no strobe
    n_inj = 8'd0;
    run_strobes = 0;
    en = 1'b1;
    clocks(10);
    check(done === 1'b1 && hits === 8'd0, "n_inj = 0: no done within 10 clocks");
    #(2 * THALF);
    en = 1'b0;
    clocks(10);
    check(run_strobes == 0, $sformatf("n_inj = 0: %0d strobes", run_strobes));
    check(done === 1'b1, "n_inj = 0: done not held after en fell");

    // reset mid-run: outputs clear at once; the wait runs again before the next run
    n_inj = 8'd3;
    run_strobes = 0;
    en = 1'b1;
    @(posedge strobe);
    #5000 cut_ok = 1'b1;
    rst_n = 1'b0;
    #1 check({strobe, done, hits} === 10'd0, "reset mid-run: outputs not cleared");
    cut_ok = 1'b0;
    en = 1'b0;
    clocks(10);
    @(negedge clk) rst_n = 1'b1;
    t_rel = $realtime;
    t_first = -1.0;
    clocks(10);
    run_strobes = 0;
    en = 1'b1;
    check_wait("after the second reset: ");
    finish_run(3, 3, "after the second reset");

    // reset mid-run with en held high: no run until en has been seen low after reset
    vth = vth_all;
    n_inj = 8'd3;
    run_strobes = 0;
    clocks(20);
    en = 1'b1;
    @(posedge strobe);
    #5000 cut_ok = 1'b1;
    rst_n = 1'b0;
    clocks(5);
    @(negedge clk) rst_n = 1'b1;
    cut_ok = 1'b0;
    run_strobes = 0;
    clocks(WAIT + 3 * 2 * 160 + 200);
    check(run_strobes == 0,
          $sformatf("reset with en high: %0d strobes without a rising en", run_strobes));
    check(done === 1'b0, "reset with en high: done without a rising en");
    en = 1'b0;
    run(3, vth_all, 3, "en raised after a reset with en high");

    // abort in the second strobe's high phase, en low 150 ns: the next run's first strobe
    // waits a half period, so it does not ride on the aborted strobe's opposite charge
    start_and_reach(6, 2);
    fork
      begin @(negedge strobe); #1 cut_ok = 1'b0; end
    join_none
    en = 1'b0;
    run_strobes = 0;
    #150 en = 1'b1;
    finish_run(6, 6, "re-enable 150 ns after an abort");

    $display("baseline_v = %0.4f", base_v);
    $display("gain_mv_fc = %0.3f", gain_mv_fc);
    $display("wait_clks = %0.0f", wait_clks);
    $display("strobes = %0d", strobes);
    $display("strobe_low_min_us = %0.3f", low_min / 1000.0);
    $display("unknown_outputs = %0d", $countones(seen_x));
    $display("failures = %0d", failures);
    $finish;
  end

  // a bench that hangs fails
  initial begin
    #5ms;
    $display("FAIL: the bench did not finish in 5 ms");
    $display("unknown_outputs = %0d", $countones(seen_x));
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
