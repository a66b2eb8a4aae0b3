// FAITE logic reset test

`timescale 1ps / 1ps

module faite_reset_case #(
    parameter string NAME = "",
    parameter bit UNKNOWN_INPUTS = 1'b0,
    parameter bit CLOCK_STOPPED = 1'b0,
    parameter bit MID_RUN = 1'b0
) (
    output int unknown_bits,
    output bit finished
);

  localparam longint CLOCK_PS = 1_000_000;
  localparam longint QUARTER_PS = CLOCK_PS / 4;
  localparam int RING_HALF_PS = 333_333;
  localparam int WINDOW_LIMIT = 4000;

  logic clk = 1'b0;
  logic rst_n;
  logic fout;
  logic pd = 1'b1;
  logic [1:0] n_select = 2'd2;
  logic [2:0] window_select = 3'd0;
  logic clear;
  `include "tb_faite_dut.svh"

  bit clock_on = !CLOCK_STOPPED;
  bit ring_on = 1'b0;
  bit checking = 1'b0;
  logic [81:0] seen_unknown = '0;
  int windows = 0;

  always #(CLOCK_PS / 2) if (clock_on) clk = ~clk;

  initial
    forever begin
      #(RING_HALF_PS);
      if (ring_on) fout = ~fout;
    end

  always @(posedge clk) if (window_done === 1'b1) windows++;

  // Record unknown output bits
  task automatic look();
    logic [81:0] value;
    value = {acc, count, window_done, overflow};
    if ((^value) === 1'bx)
      for (int index = 0; index < 82; index++)
        if (value[index] !== 1'b0 && value[index] !== 1'b1) seen_unknown[index] = 1'b1;
  endtask

  always @(negedge clk) if (checking) look();

  task automatic step(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #(QUARTER_PS);
    end
  endtask

  task automatic settle_inputs();
    clear = 1'b0;
    fout = 1'b0;
  endtask

  task automatic run_windows(input int wanted);
    int spent;
    pd = 1'b0;
    ring_on = 1'b1;
    spent = 0;
    while (windows < wanted && spent < WINDOW_LIMIT) begin
      step(1);
      spent++;
    end
    if (windows < wanted) $fatal(1, "%s: no window after %0d cycles", NAME, WINDOW_LIMIT);
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    look();
    if (CLOCK_STOPPED) begin
      clock_on = 1'b0;
      #(3 * CLOCK_PS);
      look();
      clock_on = 1'b1;
    end
    step(4);
    look();
  endtask

  initial begin
    if (UNKNOWN_INPUTS && !MID_RUN) begin
      clear = 1'bx;
      fout = 1'bx;
    end else begin
      settle_inputs();
    end
    #100;

    // Reset from power-up
    assert_reset();
    rst_n = 1'b1;
    step(2);
    settle_inputs();
    step(2);
    run_windows(2);

    // Reset again in mid-run
    if (MID_RUN) begin
      step(40);
      pd = 1'b1;
      ring_on = 1'b0;
      if (UNKNOWN_INPUTS) begin
        clear = 1'bx;
        fout = 1'bx;
      end
      assert_reset();
      rst_n = 1'b1;
      step(2);
      settle_inputs();
      step(2);
      run_windows(windows + 2);
    end

    step(80);
    checking = 1'b0;
    unknown_bits = $countones(seen_unknown);
    $display("%s: %0d windows, %0d unknown output bits", NAME, windows, unknown_bits);
    finished = 1'b1;
  end

endmodule

module tb_faite_reset;

  int unknown[6];
  bit [5:0] finished;

  faite_reset_case #(.NAME("known inputs")) known (unknown[0], finished[0]);
  faite_reset_case #(.NAME("fout and clear unknown"), .UNKNOWN_INPUTS(1'b1)) inputs_unknown (
      unknown[1], finished[1]);
  faite_reset_case #(.NAME("known inputs, clk stopped"), .CLOCK_STOPPED(1'b1)) stopped (
      unknown[2], finished[2]);
  faite_reset_case #(
      .NAME("fout and clear unknown, clk stopped"), .UNKNOWN_INPUTS(1'b1), .CLOCK_STOPPED(1'b1)
  ) stopped_unknown (unknown[3], finished[3]);
  faite_reset_case #(.NAME("known inputs, mid-run"), .MID_RUN(1'b1)) mid_run (
      unknown[4], finished[4]);
  faite_reset_case #(
      .NAME("fout and clear unknown, mid-run"), .UNKNOWN_INPUTS(1'b1), .MID_RUN(1'b1)
  ) mid_run_unknown (unknown[5], finished[5]);

  initial begin
    int total;
    $display("Reset with known inputs and with fout and clear unknown");
    wait (&finished);
    total = 0;
    foreach (unknown[index]) total += unknown[index];
    $display("reset_unknown_bits = %0d", total);
    $finish(0);
  end

endmodule
