// Register block on clk_125. Reads are registered, so reg_rdata follows
// reg_addr one clk_125 cycle later, and a write takes effect on the clk_125
// edge that samples reg_write. Command bits (restart, clear, scan start, scan
// next) are single-cycle pulses and read back as zero.
module registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_write,
  output logic [31:0] reg_rdata,

  output logic        prbs31,
  output logic [3:0]  ctle_start,
  output logic [7:0]  centre_scale,
  output logic        restart,
  output logic        clear_counters,
  output logic        scan_start,
  output logic        scan_next,
  output logic        write_codes,
  output logic        write_trims,
  output logic [31:0] write_value,

  input  logic [3:0]  ctle_code,
  input  logic [5:0]  tap_code,
  input  logic [5:0]  threshold,
  input  logic        cal_mode,
  input  logic        tap_enable,
  input  logic [5:0]  trim_even,
  input  logic [5:0]  trim_odd,
  input  logic [5:0]  trim_monitor,
  input  logic [3:0]  state,
  input  logic [5:0]  cal_status,
  input  logic [2:0]  shift,
  input  logic        locked,
  input  logic [31:0] errors,
  input  logic [31:0] words,
  input  logic        scan_valid,
  input  logic [5:0]  scan_code,
  input  logic [15:0] scan_count,
  input  logic [9:0]  level_plus,
  input  logic [9:0]  level_minus,
  input  logic [7:0]  centre_delta
);

  localparam logic [7:0] ID = 8'h00, CONTROL = 8'h04, CODES = 8'h08, TRIMS = 8'h0C,
                         STATUS = 8'h10, ERRORS = 8'h14, WORDS = 8'h18, SCAN = 8'h1C,
                         CENTRE = 8'h20, LEVELS = 8'h24, SCRATCH = 8'h28;

  // "STRN"
  localparam logic [31:0] IDENTITY = 32'h5354_524E;

  logic [31:0] scratch;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prbs31         <= 1'b0;
      ctle_start     <= 4'd8;
      centre_scale   <= 8'd89;
      scratch        <= '0;
      restart        <= 1'b0;
      clear_counters <= 1'b0;
      scan_start     <= 1'b0;
      scan_next      <= 1'b0;
      write_codes    <= 1'b0;
      write_trims    <= 1'b0;
    end else begin
      restart        <= reg_write && reg_addr == CONTROL && reg_wdata[8];
      clear_counters <= reg_write && reg_addr == CONTROL && reg_wdata[9];
      scan_start     <= reg_write && reg_addr == CONTROL && reg_wdata[10];
      scan_next      <= reg_write && reg_addr == SCAN;
      write_codes    <= reg_write && reg_addr == CODES;
      write_trims    <= reg_write && reg_addr == TRIMS;
      if (reg_write)
        case (reg_addr)
          CONTROL: begin
            prbs31     <= reg_wdata[0];
            ctle_start <= reg_wdata[7:4];
          end
          CENTRE:  centre_scale <= reg_wdata[7:0];
          SCRATCH: scratch <= reg_wdata;
          default: ;
        endcase
    end

  // The code and trim writes reach the trainer one cycle late, with the data
  // held here for that cycle.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) write_value <= '0;
    else if (reg_write) write_value <= reg_wdata;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else
      case (reg_addr)
        ID:      reg_rdata <= IDENTITY;
        CONTROL: reg_rdata <= {24'd0, ctle_start, 3'd0, prbs31};
        CODES:   reg_rdata <= {6'd0, tap_enable, cal_mode, 2'd0, threshold, 2'd0, tap_code, 4'd0, ctle_code};
        TRIMS:   reg_rdata <= {10'd0, trim_monitor, 2'd0, trim_odd, 2'd0, trim_even};
        STATUS:  reg_rdata <= {14'd0, scan_valid, locked, 1'b0, shift, 2'd0, cal_status, state};
        ERRORS:  reg_rdata <= errors;
        WORDS:   reg_rdata <= words;
        SCAN:    reg_rdata <= {scan_valid, 9'd0, scan_code, scan_count};
        CENTRE:  reg_rdata <= {8'd0, centre_delta, 8'd0, centre_scale};
        LEVELS:  reg_rdata <= {6'd0, level_minus, 6'd0, level_plus};
        SCRATCH: reg_rdata <= scratch;
        default: reg_rdata <= '0;
      endcase

endmodule
