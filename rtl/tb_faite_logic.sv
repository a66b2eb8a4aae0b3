// FAITE logic testbench

`timescale 1ns / 1ps

module tb_faite_logic;

  localparam int LATENCY = 68;
  localparam int HOLDOFF = 2048;
  localparam int MAX_EDGES = 1 << 18;
  localparam logic [63:0] ACC_FULL = '1;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic fout = 1'b0;
  logic pd = 1'b1;
  logic [1:0] n_select = 2'd0;
  logic [2:0] window_select = 3'd0;
  logic clear = 1'b0;
  wire [63:0] acc;
  wire [15:0] count;
  wire window_done;
  wire overflow;

  faite_logic dut (
      .clk, .rst_n, .fout, .pd, .n_select, .window_select, .clear,
      .acc, .count, .window_done, .overflow
  );

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // Icarus can report a fully known concatenation as unknown in $isunknown, so
  // the reduction XOR is used instead.
  function automatic bit unknown_outputs();
    return (^{acc, count, window_done, overflow}) === 1'bx;
  endfunction

  // Drive the clock and the ring
  // Both are plain toggles, and the ring's half period is never a multiple of
  // the clock's, so edge ties are rare and follow the flop's own ordering.
  always #500 clk = ~clk;

  realtime fout_half = 1713.7;
  bit fout_running = 1'b1;

  initial
    forever begin
      #(fout_half);
      if (fout_running) fout = ~fout;
    end

  // Count ring edges as the first synchroniser flop sees them
  longint fout_total = 0;
  always @(posedge fout) fout_total <= fout_total + 1;

  // Reference model, one step per clk edge
  typedef enum {DOWN, HOLD, RUN} model_state_t;

  int edge_index = -1;
  longint fout_at[MAX_EDGES];
  model_state_t state = DOWN;
  int first_edge, window_cycles;
  logic [4:0] select_first;
  bit dirty;

  bit pending = 1'b0;
  int pending_edge;
  longint pending_edges;
  logic [1:0] pending_select;

  logic [63:0] expect_acc = '0;
  logic [15:0] expect_count = '0;
  bit expect_done = 1'b0;
  bit expect_overflow = 1'b0;
  int windows_checked = 0;
  int windows_discarded = 0;
  int done_edges[$];

  function automatic logic [63:0] power(input logic [15:0] value, input logic [1:0] select);
    logic [63:0] base;
    base = {48'd0, value};
    case (select)
      2'd0: return base;
      2'd1: return base * base;
      default: return base * base * base * base;
    endcase
  endfunction

  always @(posedge clk) begin
    logic [4:0] select_now;
    logic [64:0] sum;
    logic [15:0] saturated;

    // Sample the inputs
    edge_index++;
    fout_at[edge_index] = fout_total;
    select_now = {n_select, window_select};

    // Step the window timer
    if (!rst_n) begin
      state = DOWN;
      pending = 1'b0;
    end else if (pd) begin
      state = DOWN;
    end else if (state == DOWN) begin
      state = HOLD;
      first_edge = edge_index + HOLDOFF;
    end

    if (state == HOLD && edge_index == first_edge) begin
      state = RUN;
      select_first = select_now;
      window_cycles = 128 << select_now[2:0];
      dirty = 1'b0;
    end else if (state == RUN) begin
      dirty |= select_now != select_first;
      if (edge_index == first_edge + window_cycles) begin
        if (dirty) windows_discarded++;
        else begin
          pending = 1'b1;
          pending_edge = edge_index + LATENCY;
          pending_edges = fout_at[edge_index] - fout_at[first_edge];
          pending_select = select_first[4:3];
        end
        first_edge = edge_index;
        select_first = select_now;
        window_cycles = 128 << select_now[2:0];
        dirty = 1'b0;
      end
    end

    // Predict the outputs after this edge
    expect_done = 1'b0;
    if (!rst_n) begin
      expect_acc = '0;
      expect_count = '0;
      expect_overflow = 1'b0;
    end else begin
      if (pending && edge_index == pending_edge) begin
        pending = 1'b0;
        expect_done = 1'b1;
        saturated = pending_edges > 65535 ? 16'hffff : 16'(pending_edges);
        expect_count = saturated;
        sum = {1'b0, expect_acc} + {1'b0, power(saturated, pending_select)};
        if (!clear) begin
          expect_acc = sum[64] ? ACC_FULL : sum[63:0];
          expect_overflow |= sum[64] || pending_edges > 65535;
        end
      end
      if (clear) begin
        expect_acc = '0;
        expect_overflow = 1'b0;
      end
    end
  end

  // Compare with the model half a cycle later
  always @(negedge clk) begin
    if (unknown_outputs()) begin
      failed++;
      $display("FAIL at %0t: unknown output bits", $time);
    end else if (!rst_n) begin
      if (acc != 0 || count != 0 || window_done || overflow) begin
        failed++;
        $display("FAIL at %0t: outputs not cleared in reset", $time);
      end
    end else if (window_done !== expect_done || acc !== expect_acc || count !== expect_count
                 || overflow !== expect_overflow) begin
      failed++;
      $display("FAIL at %0t edge %0d: done %b/%b count %0d/%0d acc %0d/%0d overflow %b/%b",
               $time, edge_index, window_done, expect_done, count, expect_count, acc, expect_acc,
               overflow, expect_overflow);
    end else if (expect_done) begin
      passed++;
      windows_checked++;
    end
  end

  always @(posedge window_done) done_edges.push_back(edge_index);

  // Stimulus tasks
  task automatic wait_edges(input int edges);
    repeat (edges) @(posedge clk);
    #250;
  endtask

  task automatic wait_done(output int done_edge);
    @(posedge window_done);
    done_edge = edge_index;
    #250;
  endtask

  task automatic set_mode(input logic [1:0] n_value, input logic [2:0] window_value);
    n_select = n_value;
    window_select = window_value;
  endtask

  task automatic restart(input int windows, input int cycles, input string what);
    int pd_edge, done_edge;
    pd = 1'b0;
    @(posedge clk);
    #250;
    pd_edge = edge_index;
    wait_done(done_edge);
    check(done_edge == pd_edge + HOLDOFF + cycles + LATENCY,
          $sformatf("%s: first window_done on edge %0d, expected %0d", what, done_edge,
                    pd_edge + HOLDOFF + cycles + LATENCY));
    repeat (windows - 1) wait_done(done_edge);
  endtask

  initial begin
    int done_edge, previous_done, discarded_before;
    logic [63:0] acc_before;

    $timeformat(-9, 0, " ns", 0);
    $display("Reset");
    #3300;
    check(!unknown_outputs(), "outputs unknown in reset");
    check(acc == 0 && count == 0 && !window_done && !overflow, "outputs not cleared by reset");
    rst_n = 1'b1;

    $display("Hold-off and n = 1 over 128-cycle windows");
    set_mode(2'd0, 3'd0);
    restart(4, 128, "n = 1");

    $display("n = 2, with a change that discards one window");
    discarded_before = windows_discarded;
    previous_done = done_edges[$];
    set_mode(2'd1, 3'd0);
    wait_done(done_edge);
    check(done_edge == previous_done + 2 * 128, "window_done in the window of a change");
    check(windows_discarded == discarded_before + 1, "changed window not discarded");
    repeat (3) wait_done(done_edge);

    $display("Changes first sampled on the last edge of a window and on the next edge");
    previous_done = done_edge;
    wait_edges(128 - LATENCY - 1);
    set_mode(2'd0, 3'd0);
    wait_done(done_edge);
    check(done_edge == previous_done + 2 * 128, "change on a window's last edge kept the window");
    previous_done = done_edge;
    wait_edges(128 - LATENCY);
    set_mode(2'd1, 3'd0);
    wait_done(done_edge);
    check(done_edge == previous_done + 128, "change after a window's last edge lost the window");
    wait_done(done_edge);
    check(done_edge == previous_done + 3 * 128, "change after a window's last edge kept the next");

    $display("n = 4 over 256 cycles, n_select = 3 over 512 cycles");
    set_mode(2'd2, 3'd1);
    repeat (4) wait_done(done_edge);
    set_mode(2'd3, 3'd2);
    repeat (4) wait_done(done_edge);

    $display("Power-down in mid-window, then restart");
    wait_edges(200);
    pd = 1'b1;
    previous_done = done_edges.size();
    wait_edges(700);
    check(done_edges.size() == previous_done, "window_done while powered down");
    fout_half = 2345.6;
    restart(3, 512, "restart");

    $display("Clear between windows and on a window_done edge");
    set_mode(2'd1, 3'd0);
    repeat (2) wait_done(done_edge);
    wait_edges(30);
    clear = 1'b1;
    wait_edges(1);
    clear = 1'b0;
    check(acc == 0 && !overflow, "clear left acc or overflow");
    wait_done(done_edge);
    wait_edges(128 - 1);
    clear = 1'b1;
    wait_edges(1);
    clear = 1'b0;
    check(acc == 0 && window_done, "clear on a window_done edge did not win");
    repeat (3) wait_done(done_edge);

    // The window holds about 1,078,000 ring edges, so a count taken modulo
    // 2^20 would read about 29,000 with overflow clear.
    $display("Count saturation with more than 2^20 ring edges in one window");
    acc_before = acc;
    set_mode(2'd0, 3'd7);
    fout_half = 7.6;
    wait_done(done_edge);
    check(count == 16'hffff && overflow, "count did not saturate with overflow");
    check(acc == acc_before + 65535, "saturated count not accumulated as 65535");
    set_mode(2'd0, 3'd0);
    fout_half = 1713.7;
    repeat (3) wait_done(done_edge);
    check(overflow, "overflow not sticky");
    clear = 1'b1;
    wait_edges(1);
    clear = 1'b0;
    check(!overflow && acc == 0, "clear left overflow set");

    $display("Accumulator saturation at n = 4");
    set_mode(2'd2, 3'd0);
    fout_half = 0.9;
    wait_done(done_edge);
    check(acc == 64'd18445618199572250625 && overflow, "first saturated window not 65535^4");
    wait_done(done_edge);
    check(acc == ACC_FULL && overflow, "acc did not saturate with overflow");
    wait_done(done_edge);
    check(acc == ACC_FULL, "saturated acc moved");

    $display("Reset in mid-run");
    wait_edges(50);
    rst_n = 1'b0;
    #2000;
    check(acc == 0 && count == 0 && !window_done && !overflow,
          "outputs not cleared by a second reset");
    rst_n = 1'b1;
    fout_half = 1713.7;
    set_mode(2'd1, 3'd0);
    restart(3, 128, "after reset");

    check(windows_checked >= 30, $sformatf("only %0d windows checked", windows_checked));
    $display("%0d windows checked, %0d discarded", windows_checked, windows_discarded);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
