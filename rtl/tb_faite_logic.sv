// FAITE logic testbench

`timescale 1ps / 1ps

module tb_faite_logic;

  localparam longint CLOCK_PS = 1_000_000;
  localparam longint QUARTER_PS = CLOCK_PS / 4;
  localparam int HOLDOFF = 2048;
  localparam int LATENCY = 68;
  localparam longint COUNT_FULL = 65535;
  localparam logic [127:0] ACC_FULL = {64'd0, {64{1'b1}}};
  localparam int WINDOWS_WANTED = 240;
  localparam longint CYCLE_LIMIT = 400_000;
  localparam int MESSAGE_LIMIT = 20;

  logic clk = 1'b0;
  logic rst_n;
  logic fout = 1'b0;
  logic pd = 1'b1;
  logic [1:0] n_select = 2'd0;
  logic [2:0] window_select = 3'd0;
  logic clear = 1'b0;
  `include "tb_faite_dut.svh"

  int failures = 0;
  int messages = 0;
  int edge_index = 0;

  task automatic fail(input string what);
    failures++;
    messages++;
    if (messages <= MESSAGE_LIMIT) $display("FAIL at cycle %0d: %s", edge_index, what);
    else if (messages == MESSAGE_LIMIT + 1) $display("further failures not shown");
  endtask

  // Draw from a seeded xorshift generator
  // The generator is the testbench's own, so a seed gives the same run on any simulator.
  logic [63:0] rng_state;

  function automatic logic [63:0] rng_next();
    rng_state ^= rng_state >> 12;
    rng_state ^= rng_state << 25;
    rng_state ^= rng_state >> 27;
    return rng_state * 64'h2545_f491_4f6c_dd1d;
  endfunction

  function automatic longint pick(input longint low, input longint high);
    return low + longint'(rng_next() % 64'(high - low + 1));
  endfunction

  function automatic bit chance(input int percent);
    return pick(0, 99) < percent;
  endfunction

  // Clock
  // clk edges fall on even picoseconds and ring edges on odd ones, so no ring
  // edge ever meets a sampling edge and the model's sample is never a race.
  always #(CLOCK_PS / 2) clk = ~clk;

  // Ring
  // A long half period is waited in slices so that a new rate starts within a
  // fifth of a clk cycle.
  int ring_half = 0;
  bit ring_restart = 1'b0;
  event ring_change;

  initial begin : ring
    int half, remaining;
    forever begin
      half = ring_half;
      ring_restart = 1'b0;
      if (half == 0) begin
        fout = 1'b0;
        @(ring_change);
        if ($time % 2 == 0) #1;
      end else if (half <= 200_000) begin
        while (!ring_restart) #(half) fout = ~fout;
      end else begin
        while (!ring_restart) begin
          for (remaining = half; remaining > 0 && !ring_restart; remaining -= 200_000)
            #(remaining < 200_000 ? remaining : 200_000);
          if (!ring_restart) fout = ~fout;
        end
      end
    end
  end

  task automatic set_ring(input int half_ps);
    ring_half = half_ps;
    ring_restart = 1'b1;
    ->ring_change;
  endtask

  longint fout_total = 0;
  always @(posedge fout) fout_total++;

  // Reference model
  // The model samples the inputs on the same clk edge as the first
  // synchroniser flop. A window is the samples after one boundary up to and
  // including the next, its count is the ring edges between the two samples,
  // and its result appears LATENCY cycles after its last sample.
  typedef enum int {DOWN, HOLD, RUN} model_state_t;

  model_state_t state = DOWN;
  longint hold_end;
  longint window_start, window_length, window_start_total;
  logic [4:0] window_setting;
  bit window_changed;
  longint window_change_at;

  longint due_edge[$];
  longint due_total[$];
  int due_setting[$];

  logic [63:0] expect_acc = '0;
  logic [15:0] expect_count = '0;
  bit expect_done = 1'b0;
  bit expect_overflow = 1'b0;
  int expect_setting;
  longint expect_total;

  int windows_checked = 0;
  int windows_discarded = 0;
  int windows_aborted = 0;

  int kept_by_window[8];
  int kept_by_n[4];
  int holdoffs = 0;
  int changes_first_sample = 0;
  int changes_last_sample = 0;
  int pd_while_pending = 0;
  int pd_in_holdoff = 0;
  int pd_on_last_sample = 0;
  int pd_on_holdoff_end = 0;
  int clears = 0;
  int clears_on_done = 0;
  int counts_zero = 0;
  int counts_slower = 0;
  int counts_faster = 0;
  int counts_full_exact = 0;
  int counts_saturated = 0;
  int counts_past_gray = 0;
  int acc_saturations = 0;
  int resets = 0;

  function automatic logic [127:0] raise(input longint value, input int n_code);
    logic [127:0] base;
    base = 128'(value);
    case (n_code)
      0: return base;
      1: return base * base;
      default: return base * base * base * base;
    endcase
  endfunction

  task automatic open_window(input logic [4:0] setting);
    window_start = edge_index;
    window_length = 128 << setting[2:0];
    window_start_total = fout_total;
    window_setting = setting;
    window_changed = 1'b0;
  endtask

  task automatic close_window();
    if (window_changed) begin
      windows_discarded++;
      if (window_change_at == window_start + 1) changes_first_sample++;
      if (window_change_at == window_start + window_length) changes_last_sample++;
    end else begin
      due_edge.push_back(edge_index + LATENCY);
      due_total.push_back(fout_total - window_start_total);
      due_setting.push_back(window_setting);
    end
  endtask

  task automatic deliver(input bit clear_now);
    longint total;
    longint value;
    int setting;
    logic [127:0] sum;
    bit over;

    total = due_total.pop_front();
    setting = due_setting.pop_front();
    void'(due_edge.pop_front());
    over = total > COUNT_FULL;
    value = over ? COUNT_FULL : total;
    expect_done = 1'b1;
    expect_count = 16'(value);
    expect_setting = setting;
    expect_total = total;
    if (!clear_now) begin
      sum = 128'(expect_acc) + raise(value, setting[4:3]);
      if (sum > ACC_FULL) begin
        acc_saturations++;
        expect_acc = '1;
        expect_overflow = 1'b1;
      end else begin
        expect_acc = sum[63:0];
      end
      if (over) expect_overflow = 1'b1;
    end
  endtask

  task automatic reset_model();
    state = DOWN;
    due_edge.delete();
    due_total.delete();
    due_setting.delete();
    expect_acc = '0;
    expect_count = '0;
    expect_done = 1'b0;
    expect_overflow = 1'b0;
  endtask

  always @(negedge rst_n) reset_model();

  always @(posedge clk) begin
    logic [4:0] setting;

    edge_index++;
    setting = {n_select, window_select};
    expect_done = 1'b0;

    if (!rst_n) begin
      reset_model();
    end else begin

      // Step the window timer
      // A window that closed before pd rose still delivers its result.
      if (pd) begin
        if (state == RUN) windows_aborted++;
        if (state == HOLD) pd_in_holdoff++;
        if (state == RUN && edge_index == window_start + window_length) pd_on_last_sample++;
        if (state == HOLD && edge_index == hold_end) pd_on_holdoff_end++;
        if (due_edge.size() != 0) pd_while_pending++;
        state = DOWN;
      end else if (state == DOWN) begin
        state = HOLD;
        hold_end = edge_index + HOLDOFF;
      end else if (state == HOLD) begin
        if (edge_index == hold_end) begin
          holdoffs++;
          state = RUN;
          open_window(setting);
        end
      end else begin
        if (setting != window_setting && !window_changed) begin
          window_changed = 1'b1;
          window_change_at = edge_index;
        end
        if (edge_index == window_start + window_length) begin
          close_window();
          open_window(setting);
        end
      end

      // Predict the outputs
      // A clear on the edge of a result wins, and that result's term is lost.
      if (due_edge.size() != 0 && due_edge[0] == edge_index) begin
        if (clear) clears_on_done++;
        deliver(clear);
      end
      if (clear) begin
        clears++;
        expect_acc = '0;
        expect_overflow = 1'b0;
      end
    end
  end

  // Compare half a cycle later
  function automatic int unknown_bits(input logic [81:0] value);
    int total = 0;
    for (int index = 0; index < 82; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1) total++;
    return total;
  endfunction

  always @(negedge clk) begin
    int unknown;
    unknown = 0;
    if ((^{acc, count, window_done, overflow}) === 1'bx)
      unknown = unknown_bits({acc, count, window_done, overflow});
    if (unknown != 0) begin
      fail($sformatf("%0d output bits unknown", unknown));
    end else if (window_done !== expect_done || count !== expect_count || acc !== expect_acc
                 || overflow !== expect_overflow) begin
      fail($sformatf({"done %b want %b, count %0d want %0d, acc %0d want %0d, ",
                      "overflow %b want %b"}, window_done, expect_done, count, expect_count,
                     acc, expect_acc, overflow, expect_overflow));
    end
    if (expect_done && rst_n) begin
      windows_checked++;
      kept_by_window[expect_setting[2:0]]++;
      kept_by_n[expect_setting[4:3]]++;
      if (expect_total == 0) counts_zero++;
      else if (expect_total < (128 << expect_setting[2:0])) counts_slower++;
      else counts_faster++;
      if (expect_total == COUNT_FULL) counts_full_exact++;
      if (expect_total > COUNT_FULL) counts_saturated++;
      if (expect_total >= (1 << 20)) counts_past_gray++;
      if (windows_checked % 50 == 0)
        $display("  %0d windows compared by cycle %0d, %0d failures", windows_checked,
                 edge_index, failures);
    end
  end

  // Stop a run that never ends
  initial begin
    #(CYCLE_LIMIT * CLOCK_PS);
    fail($sformatf("no end after %0d cycles", CYCLE_LIMIT));
    finish_run();
  end

  // Stimulus steps
  // Every input changes a quarter cycle after a clk edge, so the edge after
  // it is the first to sample the new value.
  task automatic step(input longint cycles);
    repeat (cycles) begin
      @(posedge clk);
      #(QUARTER_PS);
    end
  endtask

  task automatic step_to(input longint sample);
    while (edge_index < sample) step(1);
  endtask

  task automatic wait_windows(input int windows, input string what);
    int target;
    longint spent;
    target = windows_checked + windows;
    spent = 0;
    while (windows_checked < target && spent < 3 * 16384 + HOLDOFF) begin
      step(1);
      spent++;
    end
    if (windows_checked < target) fail($sformatf("no window came %s", what));
  endtask

  task automatic wait_boundary(input string what);
    longint spent;
    step(1);
    spent = 1;
    while (!(state == RUN && window_start == edge_index) && spent < 16384 + HOLDOFF) begin
      step(1);
      spent++;
    end
    if (spent == 16384 + HOLDOFF) fail($sformatf("no window boundary came %s", what));
  endtask

  task automatic wait_pending(input string what);
    longint spent;
    spent = 0;
    while (due_edge.size() == 0 && spent < 16384 + HOLDOFF) begin
      step(1);
      spent++;
    end
    if (due_edge.size() == 0) fail($sformatf("no window result pending %s", what));
  endtask

  task automatic pulse_clear(input int cycles);
    clear = 1'b1;
    step(cycles);
    clear = 1'b0;
  endtask

  // Burst the ring at 2 ps a half period, with the generator stopped
  task automatic burst(input int edges);
    #1;
    repeat (2 * edges) #2 fout = ~fout;
    step(1);
  endtask

  // Ring rates, as half periods
  int ring_resume = 0;

  function automatic int even(input longint value);
    return value < 2 ? 2 : int'(value) & ~1;
  endfunction

  function automatic int rate_slow();
    return even(pick(3 * CLOCK_PS, 60 * CLOCK_PS));
  endfunction

  function automatic int rate_near();
    return even(pick(3 * CLOCK_PS / 10, 3 * CLOCK_PS));
  endfunction

  function automatic int rate_ring();
    return even(pick(CLOCK_PS / 12, CLOCK_PS / 2));
  endfunction

  function automatic int rate_fast();
    return even(pick(CLOCK_PS / 40, CLOCK_PS / 10));
  endfunction

  function automatic int rate_saturating();
    return even(pick(700, 950));
  endfunction

  function automatic int rate_any();
    case (pick(0, 9))
      0: return 0;
      1, 2: return rate_slow();
      3, 4: return rate_near();
      5, 6, 7, 8: return rate_ring();
      default: return rate_fast();
    endcase
  endfunction

  task automatic ring_on(input int half_ps);
    ring_resume = half_ps;
    set_ring(half_ps);
  endtask

  task automatic power_down(input longint cycles, input bit ring_stops);
    pd = 1'b1;
    if (ring_stops) set_ring(0);
    step(cycles);
    pd = 1'b0;
    set_ring(ring_resume);
  endtask

  task automatic finish_run();
    string missing;

    // Check what the run reached
    missing = "";
    for (int index = 0; index < 8; index++)
      if (kept_by_window[index] == 0) missing = {missing, $sformatf(" window_select %0d,", index)};
    for (int index = 0; index < 4; index++)
      if (kept_by_n[index] == 0) missing = {missing, $sformatf(" n_select %0d,", index)};
    if (windows_checked < 200) missing = {missing, " 200 windows,"};
    if (holdoffs < 2) missing = {missing, " hold-off after pd,"};
    if (changes_first_sample == 0) missing = {missing, " change on a window's first sample,"};
    if (changes_last_sample == 0) missing = {missing, " change on a window's last sample,"};
    if (windows_aborted == 0) missing = {missing, " window cut by pd,"};
    if (pd_while_pending == 0) missing = {missing, " pd while a result is pending,"};
    if (pd_in_holdoff == 0) missing = {missing, " pd in a hold-off,"};
    if (pd_on_last_sample == 0) missing = {missing, " pd on a window's last sample,"};
    if (pd_on_holdoff_end == 0) missing = {missing, " pd on a hold-off's last sample,"};
    if (clears_on_done == 0) missing = {missing, " clear on a window_done edge,"};
    if (counts_zero == 0) missing = {missing, " count of zero,"};
    if (counts_slower == 0) missing = {missing, " ring slower than clk,"};
    if (counts_faster == 0) missing = {missing, " ring faster than clk,"};
    if (counts_full_exact == 0) missing = {missing, " count of exactly 65535,"};
    if (counts_saturated == 0) missing = {missing, " saturated count,"};
    if (counts_past_gray == 0) missing = {missing, " window of 2^20 ring edges,"};
    if (acc_saturations == 0) missing = {missing, " saturated acc,"};
    if (resets < 2) missing = {missing, " reset in mid-run,"};
    if (missing != "") fail({"stimulus did not reach:", missing});

    // Report
    $display("windows compared %0d, discarded %0d, cut by pd %0d", windows_checked,
             windows_discarded, windows_aborted);
    $display("by window_select: %0d %0d %0d %0d %0d %0d %0d %0d", kept_by_window[0],
             kept_by_window[1], kept_by_window[2], kept_by_window[3], kept_by_window[4],
             kept_by_window[5], kept_by_window[6], kept_by_window[7]);
    $display("by n_select: %0d %0d %0d %0d", kept_by_n[0], kept_by_n[1], kept_by_n[2],
             kept_by_n[3]);
    $display({"hold-offs %0d, clears %0d (%0d on window_done), saturated counts %0d, ",
              "saturated acc %0d"}, holdoffs, clears, clears_on_done, counts_saturated,
             acc_saturations);
    $display("clk cycles %0d, ring edges %0d", edge_index, fout_total);
    $display("failures = %0d", failures);
    $display("windows_checked = %0d", windows_checked);
    $finish(0);
  endtask

  // Stimulus
  initial begin
    logic [63:0] seed;
    int action, window_value;

    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    rng_state = seed * 64'h9e37_79b9_7f4a_7c15 + 64'h6a09_e667_f3bc_c908;
    $display("seed %0d", seed);

    $display("Reset and the first hold-off");
    #100 rst_n = 1'b0;
    resets++;
    step(5);
    rst_n = 1'b1;
    n_select = 2'(pick(0, 3));
    step(pick(2, 20));
    pd = 1'b0;
    ring_on(rate_ring());
    wait_windows(3, "after the first hold-off");

    $display("Every window length");
    for (int value = 1; value < 8; value++) begin
      int kept_before;
      kept_before = kept_by_window[value];
      step(pick(0, 100));
      window_select = 3'(value);
      n_select = 2'(pick(0, 3));
      ring_on(value < 5 ? rate_any() : (chance(50) ? rate_slow() : rate_ring()));
      for (int attempt = 0; attempt < 3 && kept_by_window[value] == kept_before; attempt++)
        wait_windows(1, $sformatf("at window_select %0d", value));
    end
    window_select = 3'd0;
    ring_on(rate_ring());
    wait_windows(2, "back at window_select 0");

    $display("Settings changed at the window edges");
    wait_boundary("before a change on a first sample");
    n_select = n_select + 2'd1;
    wait_boundary("before a change on a last sample");
    step_to(window_start + window_length - 1);
    n_select = n_select + 2'd1;
    wait_boundary("before a change and back");
    step(pick(1, 100));
    window_select = 3'd1;
    step(pick(1, 20));
    window_select = 3'd0;
    wait_boundary("before n_select 2 to 3");
    n_select = 2'd2;
    wait_boundary("before n_select 3");
    step(pick(1, 120));
    n_select = 2'd3;
    wait_windows(2, "after the changes");

    $display("Count saturation");
    n_select = 2'd0;
    ring_on(rate_saturating());
    wait_windows(2, "with a saturating ring");
    ring_on(0);
    wait_boundary("before 65535 edges");
    pulse_clear(1);
    burst(COUNT_FULL);
    wait_boundary("before 65536 edges");
    burst(COUNT_FULL + 1);
    wait_boundary("before window_select 3");
    window_select = 3'd3;
    wait_boundary("before 2^20 edges");
    pulse_clear(1);
    step(pick(1, 200));
    burst((1 << 20) + pick(1000, 60000));
    ring_on(rate_near());
    wait_windows(2, "after the bursts");
    window_select = 3'd0;
    wait_windows(1, "back at window_select 0");
    pulse_clear(1);

    $display("Accumulator saturation");
    n_select = 2'(pick(2, 3));
    wait_boundary("before the saturating ring");
    pulse_clear(1);
    ring_on(rate_saturating());
    wait_windows(3, "at n = 4 with a saturating ring");
    ring_on(rate_ring());
    wait_windows(1, "after acc saturated");
    pulse_clear(pick(1, 3));

    $display("Clears and power-downs around a window result");
    n_select = 2'd1;
    wait_windows(1, "before the clears");
    for (int offset = -1; offset <= 1; offset++) begin
      wait_pending("before a clear");
      step_to(due_edge[0] + offset - 1);
      pulse_clear(1);
    end
    wait_pending("before a power-down");
    step_to(due_edge[0] - pick(5, 60));
    power_down(pick(1, 300), chance(50));
    step(pick(100, 1500));
    power_down(1, 1'b0);
    wait_windows(2, "after the power-downs");
    wait_boundary("before pd on a last sample");
    step_to(window_start + window_length - 1);
    power_down(1, 1'b0);
    step(1);
    step_to(hold_end - 1);
    power_down(1, 1'b0);
    wait_boundary("before pd on a first sample");
    power_down(1, 1'b0);
    wait_windows(2, "after the power-down pulses");

    $display("Random settings, rings, clears and power-downs");
    while (windows_checked < WINDOWS_WANTED - 4) begin
      step(pick(1, 300));
      action = pick(0, 79);
      if (action < 16) begin
        ring_on(rate_any());
      end else if (action < 32) begin
        n_select = 2'(pick(0, 3));
      end else if (action < 40) begin
        window_value = pick(0, 9);
        window_select = window_value < 7 ? 3'd0 : 3'(window_value - 6);
      end else if (action < 52) begin
        pulse_clear(pick(1, 3));
      end else if (action == 52) begin
        power_down(pick(1, 40), chance(70));
      end else if (action == 53) begin
        power_down(pick(40, 3000), chance(90));
      end else if (action == 54 && window_select == 3'd0) begin
        ring_on(rate_saturating());
        wait_windows(1, "with a saturating ring");
        ring_on(rate_ring());
      end
    end

    $display("Reset in mid-run");
    window_select = 3'd0;
    ring_on(rate_ring());
    wait_pending("before the reset");
    step(pick(1, 60));
    rst_n = 1'b0;
    resets++;
    step(pick(1, 4));
    rst_n = 1'b1;
    wait_windows(4, "after the reset");

    step(200);
    finish_run();
  end

endmodule
