// Testbench top: the logic with its codes gathered on one bus, so the model loop reads them once a word
module bench_top (
  input  logic        clk_250,
  input  logic        rst_n,
  input  logic [63:0] data,
  input  logic [7:0]  monitor,
  input  logic [7:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_write,
  output logic [31:0] reg_rdata,
  output logic        clk_125,
  output logic [35:0] codes
);

  logic [3:0] ctle_code;
  logic [5:0] tap_code, trim_even, trim_odd, trim_monitor, threshold, cal_status;
  logic       cal_mode, tap_enable;

  stirna_logic logic_under_test (.*);

  assign codes = {cal_mode, tap_enable, threshold, trim_monitor, trim_odd, trim_even, tap_code, ctle_code};

endmodule
