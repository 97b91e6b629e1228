// PRBS-7 (x^7 + x^6 + 1) and PRBS-31 (x^31 + x^28 + 1) checker on the 128-bit
// word. Unlocked, it seeds its reference from the last received bits and locks
// after three clean words in a row with ones in the reference, then runs its own
// reference, so a single bit error is counted once. A word with more than a quarter
// of its bits wrong, or an all-zero reference, drops the lock. Errors and checked
// words are counted only while locked.
module prbs_checker (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [127:0] word,
  input  logic         prbs31,
  input  logic         clear,
  output logic         locked,
  output logic [31:0]  errors,
  output logic [31:0]  words
);

  localparam int LOCK_WORDS = 3;
  localparam int LOSS_ERRORS = 32;

  logic [127:0] history;
  logic [127:0] reference;
  logic [127:0] wrong;
  logic [7:0]   wrong_count;
  logic [1:0]   clean_words;
  logic         pattern;

  // The reference comes from the last 128 bits with the squared recurrences
  // b[n] = b[n - 96] ^ b[n - 112] (PRBS-7) and b[n] = b[n - 112] ^ b[n - 124] (PRBS-31),
  // which hold because squaring a polynomial over GF(2) squares each term. This keeps
  // every reference bit within two XORs of the history, where the plain recurrences
  // chain about twenty deep across the word.
  function automatic logic [127:0] extend(input logic [127:0] last, input logic long_pattern);
    logic [255:0] bits;
    bits = {128'd0, last};
    if (long_pattern) begin
      bits[128 +: 112] = bits[16 +: 112] ^ bits[4 +: 112];
      bits[240 +: 16]  = bits[128 +: 16] ^ bits[116 +: 16];
    end else begin
      bits[128 +: 96]  = bits[32 +: 96] ^ bits[16 +: 96];
      bits[224 +: 32]  = bits[128 +: 32] ^ bits[112 +: 32];
    end
    extend = bits[255:128];
  endfunction

  assign reference = extend(history, pattern);
  assign wrong     = word ^ reference;

  // The count of wrong bits is registered in quarters and then whole, so the count, the
  // lock and the counters each have a clk_125 cycle. Lock acts on the word compared one
  // cycle before, and the counters on the one before that.
  logic [5:0]  wrong_quarter [4];
  logic        compared, compared_locked, compared_live, counting;
  logic [7:0]  wrong_total;
  logic [32:0] error_sum;

  assign wrong_count = 8'(wrong_quarter[0]) + 8'(wrong_quarter[1]) + 8'(wrong_quarter[2])
                     + 8'(wrong_quarter[3]);
  assign error_sum   = {1'b0, errors} + 33'(wrong_total);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int quarter = 0; quarter < 4; quarter++)
        wrong_quarter[quarter] <= '0;
      compared        <= 1'b0;
      compared_locked <= 1'b0;
      compared_live   <= 1'b0;
    end else begin
      for (int quarter = 0; quarter < 4; quarter++)
        wrong_quarter[quarter] <= 6'($countones(wrong[32 * quarter +: 32]));
      compared        <= pattern == prbs31;
      compared_locked <= locked && pattern == prbs31;
      compared_live   <= |reference;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history     <= '0;
      pattern     <= 1'b0;
      locked      <= 1'b0;
      clean_words <= '0;
      errors      <= '0;
      words       <= '0;
      wrong_total <= '0;
      counting    <= 1'b0;
    end else begin
      pattern     <= prbs31;
      wrong_total <= wrong_count;
      counting    <= compared_locked && compared_live && wrong_count <= 8'(LOSS_ERRORS);

      if (pattern != prbs31 || !compared) begin
        locked      <= 1'b0;
        clean_words <= '0;
        history     <= word;
      end else if (!locked) begin
        history <= word;
        // An all-zero seed predicts all zeros, which a dead link matches.
        if (wrong_count != 0 || !compared_live)
          clean_words <= '0;
        else if (clean_words == 2'(LOCK_WORDS - 1))
          locked <= 1'b1;
        else
          clean_words <= clean_words + 2'd1;
      end else if (compared_locked && (wrong_count > 8'(LOSS_ERRORS) || !compared_live)) begin
        locked      <= 1'b0;
        clean_words <= '0;
        history     <= word;
      end else begin
        history <= reference;
      end

      // saturating counters
      if (clear) begin
        errors <= '0;
        words  <= '0;
      end else if (counting) begin
        errors <= error_sum[32] ? 32'hFFFF_FFFF : error_sum[31:0];
        words  <= (words == 32'hFFFF_FFFF) ? words : words + 32'd1;
      end
    end

endmodule
