// Training logic of the Stirna receiver slice
module stirna_logic (
  input  logic        clk_250,
  input  logic        rst_n,
  input  logic [63:0] data,
  input  logic [7:0]  monitor,

  output logic [3:0]  ctle_code,
  output logic [5:0]  tap_code,
  output logic [5:0]  trim_even,
  output logic [5:0]  trim_odd,
  output logic [5:0]  trim_monitor,
  output logic [5:0]  threshold,
  output logic        cal_mode,
  output logic        tap_enable,
  output logic        clk_125,

  input  logic [7:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_write,
  output logic [31:0] reg_rdata,
  output logic [5:0]  cal_status
);

  logic         rst_125_n;
  logic [127:0] word;
  logic [15:0]  monitor_word;

  capture capture (
    .clk_250, .rst_n, .data, .monitor,
    .clk_125, .rst_125_n, .word, .monitor_word
  );

  logic        prbs31, clear_counters, locked;
  logic [31:0] errors, words;

  prbs_checker prbs (
    .clk(clk_125), .rst_n(rst_125_n), .word, .prbs31, .clear(clear_counters),
    .locked, .errors, .words
  );

  logic        restart, scan_start, scan_next, write_codes, write_trims;
  logic [3:0]  ctle_start;
  logic [7:0]  centre_scale;
  logic [31:0] write_value;
  logic [3:0]  state;
  logic [2:0]  shift;
  logic        scan_valid;
  logic [5:0]  scan_code;
  logic [15:0] scan_count;
  logic [9:0]  level_plus, level_minus;
  logic [7:0]  centre_delta;

  trainer trainer (
    .clk(clk_125), .rst_n(rst_125_n), .word, .monitor_word,
    .restart, .scan_start, .scan_next, .ctle_start, .centre_scale,
    .write_codes, .write_trims, .write_value,
    .ctle_code, .tap_code, .trim_even, .trim_odd, .trim_monitor, .threshold,
    .cal_mode, .tap_enable, .cal_status,
    .state, .shift, .scan_valid, .scan_code, .scan_count,
    .level_plus, .level_minus, .centre_delta
  );

  registers registers (
    .clk(clk_125), .rst_n(rst_125_n), .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .prbs31, .ctle_start, .centre_scale, .restart, .clear_counters, .scan_start, .scan_next,
    .write_codes, .write_trims, .write_value,
    .ctle_code, .tap_code, .threshold, .cal_mode, .tap_enable,
    .trim_even, .trim_odd, .trim_monitor, .state, .cal_status, .shift,
    .locked, .errors, .words, .scan_valid, .scan_code, .scan_count,
    .level_plus, .level_minus, .centre_delta
  );

endmodule
