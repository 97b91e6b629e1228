// Capture stage and 64:128 gearbox. The tree outputs are registered on the
// falling edge of clk_250, half a cycle from the trees' own edge, and put into
// time order. Two consecutive words go to a 128-bit register on clk_125, so the
// logic behind it has the whole clk_125 period.
module capture (
  input  logic         clk_250,
  input  logic         rst_n,
  input  logic [63:0]  data,
  input  logic [7:0]   monitor,
  output logic         clk_125,
  output logic         rst_125_n,
  output logic [127:0] word,
  output logic [15:0]  monitor_word
);

  // Reset release on the edge of the flip-flops it frees. The capture registers have
  // their own synchroniser on the falling edge, because the pin's release comes late
  // from the rising edge and leaves them less than half a cycle of recovery.
  logic [1:0] sync_250;
  logic [1:0] sync_capture;
  logic [1:0] sync_125;
  logic       rst_250_n;
  logic       rst_capture_n;

  always_ff @(posedge clk_250 or negedge rst_n)
    if (!rst_n) sync_250 <= 2'b00;
    else        sync_250 <= {sync_250[0], 1'b1};

  assign rst_250_n = sync_250[1];

  always_ff @(negedge clk_250 or negedge rst_n)
    if (!rst_n) sync_capture <= 2'b00;
    else        sync_capture <= {sync_capture[0], 1'b1};

  assign rst_capture_n = sync_capture[1];

  always_ff @(posedge clk_125 or negedge rst_250_n)
    if (!rst_250_n) sync_125 <= 2'b00;
    else            sync_125 <= {sync_125[0], 1'b1};

  assign rst_125_n = sync_125[1];

  // divided word clock
  always_ff @(posedge clk_250 or negedge rst_250_n)
    if (!rst_250_n) clk_125 <= 1'b0;
    else            clk_125 <= ~clk_125;

  // Line L carries word positions 8k + 2L (even half) or 8k + 2(L - 4) + 1.
  logic [63:0] ordered;

  for (genvar line = 0; line < 8; line++) begin : lines
    for (genvar k = 0; k < 8; k++) begin : bits
      assign ordered[8 * k + (line < 4 ? 2 * line : 2 * (line - 4) + 1)] = data[8 * line + k];
    end
  end

  logic [63:0] captured;
  logic [7:0]  captured_monitor;
  logic [63:0] first;
  logic [7:0]  first_monitor;

  always_ff @(negedge clk_250 or negedge rst_capture_n)
    if (!rst_capture_n) begin
      captured         <= '0;
      captured_monitor <= '0;
    end else begin
      captured         <= ordered;
      captured_monitor <= monitor;
    end

  // Gearbox. The earlier word moves to first on the clk_250 edge where clk_125 falls,
  // and clk_125 takes both on its rising edge, when first is 4 ns and captured 2 ns old.
  // Neither changes on the rising edge of clk_125, so the transfer has no hold race.
  always_ff @(posedge clk_250 or negedge rst_250_n)
    if (!rst_250_n) begin
      first         <= '0;
      first_monitor <= '0;
    end else if (clk_125) begin
      first         <= captured;
      first_monitor <= captured_monitor;
    end

  always_ff @(posedge clk_125 or negedge rst_n)
    if (!rst_n) begin
      word         <= '0;
      monitor_word <= '0;
    end else begin
      word         <= {captured, first};
      monitor_word <= {captured_monitor, first_monitor};
    end

endmodule
