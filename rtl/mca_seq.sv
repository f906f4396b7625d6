// mca_seq: modchargeamp test-mode sequencer (sky130_fd_sc_hd, clk 10 MHz)
// After reset it waits 4096 clocks once (409.6 us, longer than the channel's slowest
// start-up: the design review, DR9). Each rising en clears hits and done and starts one run
// of n_inj strobe periods, 16 us high and 16 us low; rising edges of the synchronised hit
// inside each strobe-high window count into hits. hits and done hold until the next rising
// en or reset. en falling mid-run aborts: no further strobe, hits keeps its count, done stays
// low. A rising en counts only once en has been seen low after reset, and a run's first
// strobe waits until the strobe has been low a half period, so it never rides on the opposite
// charge of an aborted strobe's fall. The injection level is the analog pins vinj_lo and
// vinj_hi, not this block's.
`timescale 1ns / 1ps

module mca_seq #(
  parameter int WAIT_CLKS = 4096,  // power-up wait
  parameter int HALF_CLKS = 160    // 16 us at 10 MHz
) (
  input  logic       clk,
  input  logic       rst_n,   // asynchronous assert, synchronous release below
  input  logic       en,      // tester pin, asynchronous
  input  logic [7:0] n_inj,
  input  logic       hit,     // discriminator, asynchronous
  output logic       strobe,
  output logic [7:0] hits,
  output logic       done
);
  localparam int WW = $clog2(WAIT_CLKS + 1);
  localparam int HW = $clog2(HALF_CLKS);

  // reset release synchroniser
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  wire rn = rst_sync[1];

  // two flip-flops each for en and hit, a third to find their rising edges
  // en_s resets high, so an en held high through reset reads as no rising edge: a run needs
  // en seen low after reset.
  logic [2:0] en_s, hit_s;
  always_ff @(posedge clk or negedge rn)
    if (!rn) begin
      en_s  <= '1;
      hit_s <= '0;
    end else begin
      en_s  <= {en_s[1:0], en};
      hit_s <= {hit_s[1:0], hit};
    end
  wire en_q    = en_s[1];
  wire en_rise = en_s[1] & ~en_s[2];
  wire hit_rise = hit_s[1] & ~hit_s[2];

  logic [WW-1:0] wait_cnt;   // counts up to WAIT_CLKS once after reset
  logic          ready;
  logic          start;      // a rising en seen, run not yet started (waits out power-up and rest)
  logic          running;
  logic [HW-1:0] half_cnt;   // clocks within the current half period
  logic [7:0]    left;       // strobe periods still to fire, the current one included
  logic [HW-1:0] rest_cnt;   // clocks the strobe has been low, up to HALF_CLKS - 1
  wire           rested = rest_cnt == HW'(HALF_CLKS - 1);

  always_ff @(posedge clk or negedge rn)
    if (!rn) begin
      wait_cnt <= '0;
      ready    <= 1'b0;
    end else if (!ready) begin
      if (wait_cnt == WW'(WAIT_CLKS - 1)) ready <= 1'b1;
      wait_cnt <= wait_cnt + 1'b1;
    end

  // strobe-low time before a run's first strobe
  always_ff @(posedge clk or negedge rn)
    if (!rn)          rest_cnt <= '0;
    else if (strobe)  rest_cnt <= '0;
    else if (!rested) rest_cnt <= rest_cnt + 1'b1;

  always_ff @(posedge clk or negedge rn)
    if (!rn) begin
      start    <= 1'b0;
      running  <= 1'b0;
      strobe   <= 1'b0;
      half_cnt <= '0;
      left     <= '0;
      hits     <= '0;
      done     <= 1'b0;
    end else if (en_rise) begin
      // a new run: clear the results, start once the power-up wait is over
      start    <= 1'b1;
      running  <= 1'b0;
      strobe   <= 1'b0;
      half_cnt <= '0;
      hits     <= '0;
      done     <= 1'b0;
    end else if (!en_q) begin
      // abort: no further strobe; hits keeps its count, done stays as it is
      start   <= 1'b0;
      running <= 1'b0;
      strobe  <= 1'b0;
    end else if (start && ready && (rested || n_inj == 8'd0)) begin
      start    <= 1'b0;
      half_cnt <= '0;
      left     <= n_inj;
      if (n_inj == 8'd0) begin
        done <= 1'b1;
      end else begin
        running <= 1'b1;
        strobe  <= 1'b1;
      end
    end else if (running) begin
      if (strobe && hit_rise && hits != 8'hff) hits <= hits + 1'b1;
      if (half_cnt == HW'(HALF_CLKS - 1)) begin
        half_cnt <= '0;
        if (strobe) begin
          strobe <= 1'b0;
        end else if (left == 8'd1) begin
          running <= 1'b0;
          done    <= 1'b1;
        end else begin
          left   <= left - 1'b1;
          strobe <= 1'b1;
        end
      end else begin
        half_cnt <= half_cnt + 1'b1;
      end
    end
endmodule
