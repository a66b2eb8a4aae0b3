// FAITE window counter and accumulator

`timescale 1ns / 1ps

module faite_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fout,
    input  logic        pd,
    input  logic [1:0]  n_select,
    input  logic [2:0]  window_select,
    input  logic        clear,
    output logic [63:0] acc,
    output logic [15:0] count,
    output logic        window_done,
    output logic        overflow
);

  // The hold-off ends one count later than a window would, so the first window
  // opens exactly 2^11 clk edges after pd is first sampled low.
  localparam logic [13:0] HOLDOFF_LAST = 14'd2048;
  localparam logic [6:0] RELOAD_STEP = 7'd32;
  localparam logic [6:0] FINISH_STEP = 7'd65;

  function automatic logic [19:0] gray_to_binary(input logic [19:0] gray);
    logic [19:0] binary;
    binary = gray ^ (gray >> 1);
    binary = binary ^ (binary >> 2);
    binary = binary ^ (binary >> 4);
    binary = binary ^ (binary >> 8);
    return binary ^ (binary >> 16);
  endfunction

  // Count ring edges in Gray code
  logic [19:0] ring_gray, ring_next;

  assign ring_next = gray_to_binary(ring_gray) + 20'd1;

  always_ff @(posedge fout or negedge rst_n)
    if (!rst_n) ring_gray <= '0;
    else ring_gray <= ring_next ^ (ring_next >> 1);

  // Synchronise into clk
  // Reset leaves pd_sync high, so every reset is followed by the full hold-off.
  // rst_n is used without a release synchroniser because pd_sync holds the
  // timer and window state on the first clk edge after release.
  logic [19:0] gray_meta, gray_sync;
  logic pd_meta, pd_sync;
  logic [4:0] select_meta, select_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      pd_meta <= 1'b1;
      pd_sync <= 1'b1;
      select_meta <= '0;
      select_sync <= '0;
    end else begin
      gray_meta <= ring_gray;
      gray_sync <= gray_meta;
      pd_meta <= pd;
      pd_sync <= pd_meta;
      select_meta <= {n_select, window_select};
      select_sync <= select_meta;
    end

  // Take the per-cycle difference
  // Summing differences every cycle keeps the window count from wrapping
  // however far the 20-bit Gray count runs within one window.
  logic [19:0] ring_binary, ring_previous, ring_delta;
  logic [20:0] count_sum;
  logic count_saturated;
  logic [15:0] count_next;
  logic [15:0] window_count;
  logic window_over;

  assign ring_binary = gray_to_binary(gray_sync);
  assign ring_delta = ring_binary - ring_previous;
  assign count_sum = {5'd0, window_count} + {1'b0, ring_delta};
  assign count_saturated = |count_sum[20:16];
  assign count_next = count_saturated ? 16'hffff : count_sum[15:0];

  // Time the windows
  logic [13:0] timer, timer_last;
  logic [14:0] window_cycles;
  logic running, dirty;
  logic [4:0] select_active;
  logic boundary, changed, capture;

  assign window_cycles = 15'd128 << select_active[2:0];
  assign timer_last = running ? 14'(window_cycles - 15'd1) : HOLDOFF_LAST;
  assign boundary = !pd_sync && timer == timer_last;
  assign changed = select_sync != select_active;
  assign capture = boundary && running && !dirty && !changed;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer <= '0;
      running <= 1'b0;
      dirty <= 1'b0;
      select_active <= '0;
    end else if (pd_sync) begin
      timer <= '0;
      running <= 1'b0;
      dirty <= 1'b0;
    end else if (boundary) begin
      timer <= '0;
      running <= 1'b1;
      dirty <= 1'b0;
      select_active <= select_sync;
    end else begin
      timer <= timer + 14'd1;
      dirty <= dirty || changed;
    end

  // Sum the window count
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ring_previous <= '0;
      window_count <= '0;
      window_over <= 1'b0;
    end else begin
      ring_previous <= ring_binary;
      window_count <= boundary ? 16'd0 : count_next;
      window_over <= !boundary && (window_over || count_saturated);
    end

  // Raise the count to n
  // Shift-add multiplier: 32 steps square the count, one step reloads, and
  // 32 more square the square. Every n takes the same 66 cycles, so
  // window_done rises 68 clk edges after the last sampling edge of a window.
  logic busy;
  logic [6:0] step;
  logic [1:0] power_select;
  logic [15:0] result_count;
  logic result_over;
  logic [31:0] multiplicand;
  logic [63:0] product;
  logic [32:0] partial;
  logic finish;

  assign partial = {1'b0, product[63:32]} + (product[0] ? {1'b0, multiplicand} : 33'd0);
  assign finish = busy && step == FINISH_STEP;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy <= 1'b0;
      step <= '0;
      power_select <= '0;
      result_count <= '0;
      result_over <= 1'b0;
      multiplicand <= '0;
      product <= '0;
    end else if (capture) begin
      busy <= 1'b1;
      step <= '0;
      power_select <= select_active[4:3];
      result_count <= count_next;
      result_over <= window_over || count_saturated;
      multiplicand <= {16'd0, count_next};
      product <= {48'd0, count_next};
    end else if (busy) begin
      step <= step + 7'd1;
      busy <= !finish;
      if (step == RELOAD_STEP) begin
        multiplicand <= product[31:0];
        product <= {32'd0, product[31:0]};
      end else if (!finish) begin
        product <= {partial, product[31:1]};
      end
    end

  // Accumulate with saturation
  logic [63:0] term;
  logic [64:0] acc_sum;

  always_comb
    case (power_select)
      2'd0: term = {48'd0, result_count};
      2'd1: term = {32'd0, multiplicand};
      default: term = product;
    endcase

  assign acc_sum = {1'b0, acc} + {1'b0, term};

  // A clear on the same edge as a finished window wins, and that window's
  // term is lost from acc.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acc <= '0;
      count <= '0;
      window_done <= 1'b0;
      overflow <= 1'b0;
    end else begin
      window_done <= finish;
      if (finish) count <= result_count;
      if (clear) begin
        acc <= '0;
        overflow <= 1'b0;
      end else if (finish) begin
        acc <= acc_sum[64] ? '1 : acc_sum[63:0];
        overflow <= overflow || acc_sum[64] || result_over;
      end
    end

endmodule

`ifdef FAITE_COSIM
// The Icarus shim of ngspice's d_cosim carries only the low 32 bits of a
// port, so the cosimulation top splits acc into two words.
// The 32.768 kHz reference clock runs inside the logic's own simulation. Driven
// from the analog side, each of its edges would cut the analog solver's step,
// which took three quarters of a whole-circuit run's time points.
module faite_logic_cosim (
    input  logic        rst_n,
    input  logic        fout,
    input  logic        pd,
    input  logic [1:0]  n_select,
    input  logic [2:0]  window_select,
    input  logic        clear,
    output logic [31:0] acc_high,
    output logic [31:0] acc_low,
    output logic [15:0] count,
    output logic        window_done,
    output logic        overflow
);

  localparam realtime CLK_HALF_PERIOD = 15258.789ns;

  logic clk = 1'b0;

  always #(CLK_HALF_PERIOD) clk = ~clk;

  faite_logic core (
      .clk, .rst_n, .fout, .pd, .n_select, .window_select, .clear,
      .acc({acc_high, acc_low}), .count, .window_done, .overflow
  );

endmodule
`endif
