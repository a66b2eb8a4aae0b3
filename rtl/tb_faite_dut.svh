// Logic under test, with its outputs

  wire [63:0] acc;
  wire [15:0] count;
  wire window_done;
  wire overflow;

  faite_logic dut (
      .clk, .rst_n, .fout, .pd, .n_select, .window_select, .clear,
      .acc, .count, .window_done, .overflow
  );
