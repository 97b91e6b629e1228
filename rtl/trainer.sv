// Training sequencer. After reset it waits until every slicer line toggles, then
// calibrates the three slicers at once with cal_mode asserted, by two binary searches
// on the trims for the codes where a quarter and three quarters of the decisions are
// ones, and sets each trim midway. It finds the monitor's delay against even line 0 and
// runs sign-sign LMS on the threshold, tap and CTLE code from the monitor's error. A
// centring step then tracks the +1 and -1 levels and takes their midpoint, the front
// end's offset, off all three trims, twice, before the codes freeze. Every decision is
// taken on a window of words that starts a fixed number of words after the last code
// change.
module trainer #(
  parameter int SKIP_CYCLES     = 4,
  parameter int CAL_CYCLES      = 8,
  parameter int ALIGN_CYCLES    = 8,
  parameter int ALIGN_LIMIT     = 16,
  parameter int LMS_CYCLES      = 8,
  parameter int LMS_STEPS       = 256,
  parameter int AVERAGE_STEPS   = 64,
  parameter int CTLE_LIMIT      = 32,
  parameter int CTLE_LATE_LIMIT = 96,
  parameter int CENTRE_STEPS    = 96,
  parameter int CENTRE_AVERAGE  = 64,
  parameter int SCAN_CYCLES     = 32,
  parameter int WATCHDOG_CYCLES = 1024
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [127:0] word,
  input  logic [15:0]  monitor_word,

  input  logic         restart,
  input  logic         scan_start,
  input  logic         scan_next,
  input  logic [3:0]   ctle_start,
  input  logic [7:0]   centre_scale,
  input  logic         write_codes,
  input  logic         write_trims,
  input  logic [31:0]  write_value,

  output logic [3:0]   ctle_code,
  output logic [5:0]   tap_code,
  output logic [5:0]   trim_even,
  output logic [5:0]   trim_odd,
  output logic [5:0]   trim_monitor,
  output logic [5:0]   threshold,
  output logic         cal_mode,
  output logic         tap_enable,
  output logic [5:0]   cal_status,

  output logic [3:0]   state,
  output logic [2:0]   shift,
  output logic         scan_valid,
  output logic [5:0]   scan_code,
  output logic [15:0]  scan_count,
  output logic [9:0]   level_plus,
  output logic [9:0]   level_minus,
  output logic [7:0]   centre_delta
);

  localparam logic [3:0] LIVE = 4'd0, CALIBRATE_LOW = 4'd1, CALIBRATE_HIGH = 4'd2, ALIGN = 4'd3,
                         LMS = 4'd4, CENTRE_PLUS = 4'd5, CENTRE_MINUS = 4'd6,
                         APPLY = 4'd7, FROZEN = 4'd8, SCAN = 4'd9, SCAN_HOLD = 4'd10,
                         HALTED = 4'd11;

  localparam logic [1:0] SKIPPING = 2'd0, COUNTING = 2'd1, DECIDING = 2'd2;

  // Slicer index: 0 even, 1 odd, 2 monitor. cal_status holds out of range at
  // bit 2s and the watchdog at bit 2s + 1.

  // previous word's second half, for the bits ahead of a late monitor
  logic [63:0]  previous;
  logic [191:0] recent;

  assign recent = {word, previous};

  // Calibration counts line 0 of each half, 16 decisions a word like the monitor, to keep
  // the adders small. Every line must still toggle before calibration starts.
  logic [15:0] even_line, odd_line;
  logic [4:0]  ones_even, ones_odd, ones_monitor;

  for (genvar j = 0; j < 16; j++) begin : lines
    assign even_line[j] = word[8 * j];
    assign odd_line[j]  = word[8 * j + 1];
  end

  assign ones_even    = 5'($countones(even_line));
  assign ones_odd     = 5'($countones(odd_line));
  assign ones_monitor = 5'($countones(monitor_word));

  // Each of the eight data lines (bit positions 8k + offset) and the monitor line must show a 1 and a 0.
  logic [8:0] line_one, line_zero;

  for (genvar offset = 0; offset < 8; offset++) begin : activity
    logic [15:0] bits;
    for (genvar k = 0; k < 16; k++) begin : positions
      assign bits[k] = word[8 * k + offset];
    end
    assign line_one[offset]  = |bits;
    assign line_zero[offset] = ~&bits;
  end

  assign line_one[8]  = |monitor_word;
  assign line_zero[8] = ~&monitor_word;

  // data decisions beside each monitor sample, after the monitor's delay
  logic [191:0] aligned;
  logic [15:0]  level_bit, previous_bit, second_bit;

  assign aligned = recent << (8 * shift);

  for (genvar j = 0; j < 16; j++) begin : samples
    assign level_bit[j]    = aligned[64 + 8 * j];
    assign previous_bit[j] = aligned[63 + 8 * j];
    assign second_bit[j]   = aligned[62 + 8 * j];
  end

  // votes of the samples on the tracked level
  logic        track_level;
  logic [15:0] tracked;
  logic [4:0]  disagree, qualified, above, tap_agree, ctle_agree;

  assign tracked    = track_level ? level_bit : ~level_bit;
  assign disagree   = 5'($countones(monitor_word ^ level_bit));
  assign qualified  = 5'($countones(tracked));
  assign above      = 5'($countones(monitor_word & tracked));
  assign tap_agree  = 5'($countones(~(monitor_word ^ previous_bit) & tracked));
  assign ctle_agree = 5'($countones(~(monitor_word ^ second_bit) & tracked));

  assign track_level = (state != CENTRE_MINUS);

  // window accumulators
  logic [1:0]  phase;
  logic [9:0]  cycle;
  logic [9:0]  window_cycles;
  logic [7:0]  sum_even, sum_odd;
  logic [11:0] sum_disagree;
  logic [8:0]  sum_monitor, sum_qualified, sum_above, sum_tap, sum_ctle;

  always_comb
    case (state)
      CALIBRATE_LOW, CALIBRATE_HIGH: window_cycles = 10'(CAL_CYCLES);
      ALIGN:                         window_cycles = 10'(ALIGN_CYCLES);
      SCAN:                          window_cycles = 10'(SCAN_CYCLES);
      default:                       window_cycles = 10'(LMS_CYCLES);
    endcase

  // The latch decides at random within its sensitivity of zero, so the fraction of ones
  // is flat at one half there and a majority search stops anywhere in that band. We find
  // the band's edges instead, where a quarter and three quarters of the decisions are ones.
  logic [8:0] ones_limit;
  logic [2:0] too_high;

  assign ones_limit  = (state == CALIBRATE_HIGH) ? 9'(CAL_CYCLES * 12) : 9'(CAL_CYCLES * 4);
  assign too_high[0] = {1'b0, sum_even} > ones_limit;
  assign too_high[1] = {1'b0, sum_odd} > ones_limit;
  assign too_high[2] = sum_monitor > ones_limit;

  // one step toward more than half agreeing, none on a tie
  function automatic logic [5:0] step_code(input logic [5:0] code, input logic [8:0] agree,
                                           input logic [8:0] total);
    if ({agree, 1'b0} > {1'b0, total} && code != 6'd63)
      step_code = code + 6'd1;
    else if ({agree, 1'b0} < {1'b0, total} && code != 6'd0)
      step_code = code - 6'd1;
    else
      step_code = code;
  endfunction

  function automatic logic [5:0] clamp_code(input logic signed [11:0] value);
    if (value < 0)
      clamp_code = 6'd0;
    else if (value > 12'sd63)
      clamp_code = 6'd63;
    else
      clamp_code = value[5:0];
  endfunction

  // LMS votes are the agreements less the disagreements. The CTLE vote is kept across
  // windows until it passes a limit, so the CTLE code, whose step moves every cursor, dithers
  // less than the tap. The monitor's latch decides at random close to its threshold, so the
  // tap's vote has no slope within a few codes of h1 and the tap walks there at random. The
  // last AVERAGE_STEPS windows hold the CTLE code and the tap ends at the mean of its walk.
  logic signed [9:0]  ctle_vote, ctle_total, ctle_limit;
  logic               late, averaging;
  logic [8:0]         steps;
  logic [5:0]         tap_step;
  logic [11:0]        tap_sum, tap_sum_next;

  assign late         = steps >= 9'(LMS_STEPS / 2);
  assign averaging    = steps >= 9'(LMS_STEPS - AVERAGE_STEPS);
  assign ctle_total   = ctle_vote + $signed({sum_ctle, 1'b0}) - $signed({1'b0, sum_qualified});
  assign ctle_limit   = late ? 10'(CTLE_LATE_LIMIT) : 10'(CTLE_LIMIT);
  assign tap_step     = step_code(tap_code, sum_tap, sum_qualified);
  assign tap_sum_next = tap_sum + 12'(tap_step);

  // sequencer
  logic [5:0]  monitor_trim;
  logic [8:0]  seen_one, seen_zero, seen;
  logic [2:0]  live;
  logic [10:0] watchdog;
  logic [2:0]  search_bit;
  logic [5:0]  low_even, low_odd, low_monitor;
  logic [5:0]  saved_threshold;

  assign seen = seen_one & seen_zero;
  assign live = {seen[8], &{seen[7], seen[5], seen[3], seen[1]}, &{seen[6], seen[4], seen[2], seen[0]}};

  // next codes of the search and of the tracked level
  logic [5:0] threshold_step, even_code, odd_code, monitor_code, bit_mask;

  assign threshold_step = step_code(threshold, sum_above, sum_qualified);
  assign bit_mask       = 6'd1 << search_bit;
  assign even_code      = too_high[0] ? trim_even & ~bit_mask : trim_even;
  assign odd_code       = too_high[1] ? trim_odd & ~bit_mask : trim_odd;
  assign monitor_code   = too_high[2] ? monitor_trim & ~bit_mask : monitor_trim;

  // midway between the two edges, and out of range when both searches end at one end code
  logic [5:0] even_centre, odd_centre, monitor_centre;
  logic [2:0] out_of_range;

  assign even_centre    = 6'((7'(low_even) + 7'(even_code) + 7'd1) >> 1);
  assign odd_centre     = 6'((7'(low_odd) + 7'(odd_code) + 7'd1) >> 1);
  assign monitor_centre = 6'((7'(low_monitor) + 7'(monitor_code) + 7'd1) >> 1);

  assign out_of_range[0] = low_even == even_code && (even_code == 6'd0 || even_code == 6'd63);
  assign out_of_range[1] = low_odd == odd_code && (odd_code == 6'd0 || odd_code == 6'd63);
  assign out_of_range[2] = low_monitor == monitor_code && (monitor_code == 6'd0 || monitor_code == 6'd63);

  // Each level is the sum of its last CENTRE_AVERAGE threshold codes (a power of 2, at most
  // 64), so the midpoint is in 1/(2 CENTRE_AVERAGE) of a threshold code. The scale is in
  // 1/16 of a trim code a threshold code, and APPLY forms their product by shift and add,
  // one scale bit a cycle.
  localparam int AVERAGE_BITS = $clog2(CENTRE_AVERAGE);

  logic        [11:0] sum_plus, sum_minus;
  logic signed [13:0] midpoint;
  logic signed [21:0] product, addend;
  logic        [7:0]  scale_left;
  logic signed [11:0] delta, delta_total;
  logic signed [11:0] half_eye;
  logic               second_pass;

  assign midpoint    = $signed({2'b00, sum_plus}) + $signed({2'b00, sum_minus}) - 14'(64 * CENTRE_AVERAGE);
  assign delta       = 12'((product + 22'(1 << (AVERAGE_BITS + 4))) >>> (AVERAGE_BITS + 5));
  assign half_eye    = 12'(($signed({2'b00, sum_plus}) - $signed({2'b00, sum_minus})) >>> (AVERAGE_BITS + 1));
  assign level_plus  = 10'(sum_plus >> (AVERAGE_BITS - 4));
  assign level_minus = 10'(sum_minus >> (AVERAGE_BITS - 4));

  assign delta_total = second_pass ? delta + 12'(signed'(centre_delta)) : delta;

  // Centring dithers the monitor's trim over about one threshold step, with a mean of zero
  // over every 8 windows. Without it a level with little spread has the threshold alternate
  // between two codes, and the mean of the walk sticks at the half code between them.
  logic [2:0]        dither_phase;
  logic signed [2:0] dither;
  logic              dithering;

  always_comb
    case (dither_phase)
      3'd0:    dither = -3'sd3;
      3'd1:    dither = 3'sd2;
      3'd2:    dither = -3'sd1;
      3'd4:    dither = 3'sd3;
      3'd5:    dither = -3'sd2;
      3'd6:    dither = 3'sd1;
      default: dither = 3'sd0;
    endcase

  assign dithering    = state == CENTRE_PLUS || state == CENTRE_MINUS;
  assign trim_monitor = dithering ? clamp_code($signed({6'd0, monitor_trim}) + $signed({{9{dither[2]}}, dither}))
                                  : monitor_trim;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous <= '0;
    end else begin
      previous <= word[127:64];
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= LIVE;
      phase        <= SKIPPING;
      cycle        <= '0;
      ctle_code    <= 4'd8;
      tap_code     <= '0;
      trim_even    <= 6'd32;
      trim_odd     <= 6'd32;
      monitor_trim <= 6'd32;
      threshold    <= 6'd32;
      cal_mode     <= 1'b0;
      tap_enable   <= 1'b0;
      cal_status   <= '0;
      shift        <= '0;
      scan_valid   <= 1'b0;
      scan_code    <= '0;
      scan_count   <= '0;
      sum_plus     <= '0;
      sum_minus    <= '0;
      centre_delta <= '0;
      second_pass  <= 1'b0;
      dither_phase <= '0;
      seen_one     <= '0;
      seen_zero    <= '0;
      watchdog     <= '0;
      search_bit   <= '0;
      low_even     <= '0;
      low_odd      <= '0;
      low_monitor  <= '0;
      steps        <= '0;
      saved_threshold <= 6'd32;
      product      <= '0;
      addend       <= '0;
      scale_left   <= '0;
      sum_even     <= '0;
      sum_odd      <= '0;
      sum_monitor  <= '0;
      sum_disagree <= '0;
      sum_qualified <= '0;
      sum_above    <= '0;
      sum_tap      <= '0;
      sum_ctle     <= '0;
      tap_sum      <= '0;
      ctle_vote    <= '0;
    end else if (restart) begin
      state        <= LIVE;
      phase        <= SKIPPING;
      cycle        <= '0;
      ctle_code    <= ctle_start;
      tap_code     <= '0;
      trim_even    <= 6'd32;
      trim_odd     <= 6'd32;
      monitor_trim <= 6'd32;
      threshold    <= 6'd32;
      cal_mode     <= 1'b0;
      tap_enable   <= 1'b0;
      cal_status   <= '0;
      shift        <= '0;
      scan_valid   <= 1'b0;
      seen_one     <= '0;
      seen_zero    <= '0;
      watchdog     <= '0;
    end else begin

      // window phases
      case (phase)
        SKIPPING:
          if (cycle == 10'(SKIP_CYCLES - 1)) begin
            phase         <= COUNTING;
            cycle         <= '0;
            sum_even      <= '0;
            sum_odd       <= '0;
            sum_monitor   <= '0;
            sum_disagree  <= '0;
            sum_qualified <= '0;
            sum_above     <= '0;
            sum_tap       <= '0;
            sum_ctle      <= '0;
          end else begin
            cycle <= cycle + 10'd1;
          end
        COUNTING: begin
          sum_even      <= sum_even + 8'(ones_even);
          sum_odd       <= sum_odd + 8'(ones_odd);
          sum_monitor   <= sum_monitor + 9'(ones_monitor);
          sum_disagree  <= sum_disagree + 12'(disagree);
          sum_qualified <= sum_qualified + 9'(qualified);
          sum_above     <= sum_above + 9'(above);
          sum_tap       <= sum_tap + 9'(tap_agree);
          sum_ctle      <= sum_ctle + 9'(ctle_agree);
          if (cycle == window_cycles - 10'd1)
            phase <= DECIDING;
          else
            cycle <= cycle + 10'd1;
        end
        default: begin
          phase <= SKIPPING;
          cycle <= '0;
        end
      endcase

      case (state)

        // every line must toggle before the search means anything
        LIVE: begin
          seen_one  <= seen_one | line_one;
          seen_zero <= seen_zero | line_zero;
          watchdog  <= watchdog + 11'd1;
          if (&live) begin
            state        <= CALIBRATE_LOW;
            cal_mode     <= 1'b1;
            search_bit   <= 3'd5;
            trim_even    <= 6'd32;
            trim_odd     <= 6'd32;
            monitor_trim <= 6'd32;
            phase        <= SKIPPING;
            cycle        <= '0;
          end else if (watchdog == 11'(WATCHDOG_CYCLES - 1)) begin
            cal_status <= {!live[2], 1'b0, !live[1], 1'b0, !live[0], 1'b0};
            state      <= HALTED;
          end
        end

        // binary searches, MSB first: more ones than the limit means the trim is too high
        CALIBRATE_LOW, CALIBRATE_HIGH:
          if (phase == DECIDING) begin
            if (search_bit != 3'd0) begin
              trim_even    <= even_code | (bit_mask >> 1);
              trim_odd     <= odd_code | (bit_mask >> 1);
              monitor_trim <= monitor_code | (bit_mask >> 1);
              search_bit   <= search_bit - 3'd1;
            end else if (state == CALIBRATE_LOW) begin
              low_even     <= even_code;
              low_odd      <= odd_code;
              low_monitor  <= monitor_code;
              trim_even    <= 6'd32;
              trim_odd     <= 6'd32;
              monitor_trim <= 6'd32;
              search_bit   <= 3'd5;
              state        <= CALIBRATE_HIGH;
            end else begin
              trim_even     <= even_centre;
              trim_odd      <= odd_centre;
              monitor_trim  <= monitor_centre;
              cal_status[0] <= out_of_range[0];
              cal_status[2] <= out_of_range[1];
              cal_status[4] <= out_of_range[2];
              state         <= ALIGN;
              cal_mode      <= 1'b0;
              tap_enable    <= 1'b1;
              shift         <= '0;
              watchdog      <= '0;
            end
          end

        // monitor against even line 0, one delay of 8 UI after another
        ALIGN: begin
          watchdog <= watchdog + 11'd1;
          if (phase == DECIDING && sum_disagree <= 12'(ALIGN_LIMIT)) begin
            state <= LMS;
            steps <= '0;
            tap_sum   <= '0;
            ctle_vote <= '0;
          end else if (watchdog == 11'(WATCHDOG_CYCLES - 1)) begin
            cal_status[5] <= 1'b1;
            state <= HALTED;
          end else if (phase == DECIDING) begin
            shift <= shift + 3'd1;
          end
        end

        // sign-sign LMS on the +1 level
        LMS:
          if (phase == DECIDING) begin
            threshold <= threshold_step;

            tap_code <= tap_step;
            if (averaging)
              tap_sum <= tap_sum_next;

            if (!averaging && (ctle_total > ctle_limit || ctle_total < -ctle_limit)) begin
              ctle_vote <= '0;
              if (ctle_total > 0 && ctle_code != 4'd15) ctle_code <= ctle_code + 4'd1;
              if (ctle_total < 0 && ctle_code != 4'd0) ctle_code <= ctle_code - 4'd1;
            end else begin
              ctle_vote <= ctle_total;
            end

            steps <= steps + 9'd1;
            if (steps == 9'(LMS_STEPS - 1)) begin
              tap_code <= 6'((tap_sum_next + 12'(AVERAGE_STEPS / 2)) / 12'(AVERAGE_STEPS));
              state <= CENTRE_PLUS;
              steps <= '0;
              sum_plus <= '0;
              second_pass <= 1'b0;
              dither_phase <= '0;
            end
          end

        // centring: the threshold alone tracks each level, and its last codes add up
        CENTRE_PLUS:
          if (phase == DECIDING) begin
            threshold <= threshold_step;
            dither_phase <= dither_phase + 3'd1;
            steps <= steps + 9'd1;
            if (steps >= 9'(CENTRE_STEPS - CENTRE_AVERAGE))
              sum_plus <= sum_plus + 12'(threshold_step);
            if (steps == 9'(CENTRE_STEPS - 1)) begin
              state <= CENTRE_MINUS;
              steps <= '0;
              sum_minus <= '0;
              threshold <= 6'd63 - threshold_step;
            end
          end

        CENTRE_MINUS:
          if (phase == DECIDING) begin
            threshold <= threshold_step;
            dither_phase <= dither_phase + 3'd1;
            steps <= steps + 9'd1;
            if (steps >= 9'(CENTRE_STEPS - CENTRE_AVERAGE))
              sum_minus <= sum_minus + 12'(threshold_step);
            if (steps == 9'(CENTRE_STEPS - 1)) begin
              state <= APPLY;
              steps <= '0;
            end
          end

        APPLY:
          if (steps == 9'd0) begin
            product    <= '0;
            addend     <= 22'(midpoint);
            scale_left <= centre_scale;
            steps      <= 9'd1;
          end else if (scale_left != 8'd0) begin
            if (scale_left[0]) product <= product + addend;
            addend     <= addend <<< 1;
            scale_left <= scale_left >> 1;
          end else begin
            centre_delta <= (delta_total > 12'sd127) ? 8'sd127
                          : (delta_total < -12'sd128) ? -8'sd128 : 8'(delta_total);
            trim_even    <= clamp_code($signed({6'd0, trim_even}) - delta);
            trim_odd     <= clamp_code($signed({6'd0, trim_odd}) - delta);
            monitor_trim <= clamp_code($signed({6'd0, monitor_trim}) - delta);
            threshold    <= clamp_code(12'sd32 + half_eye);

            // The scale is only known to about 10%, so the second pass takes off what the
            // first left.
            if (second_pass) begin
              state <= FROZEN;
            end else begin
              second_pass <= 1'b1;
              state       <= CENTRE_PLUS;
              steps       <= '0;
              sum_plus    <= '0;
              dither_phase <= '0;
              phase       <= SKIPPING;
              cycle       <= '0;
            end
          end

        FROZEN, HALTED: begin
          if (write_codes) begin
            ctle_code  <= write_value[3:0];
            tap_code   <= write_value[13:8];
            threshold  <= write_value[21:16];
            tap_enable <= write_value[25];
          end
          if (write_trims) begin
            trim_even    <= write_value[5:0];
            trim_odd     <= write_value[13:8];
            monitor_trim <= write_value[21:16];
          end
          if (scan_start && state == FROZEN) begin
            state           <= SCAN;
            saved_threshold <= threshold;
            threshold       <= '0;
            scan_code       <= '0;
            scan_valid      <= 1'b0;
            phase           <= SKIPPING;
            cycle           <= '0;
          end
        end

        // one window a threshold code, held until the result is taken
        SCAN:
          if (phase == DECIDING) begin
            scan_count <= 16'(sum_disagree);
            scan_valid <= 1'b1;
            state      <= SCAN_HOLD;
          end

        SCAN_HOLD: begin
          phase <= DECIDING;
          if (scan_next) begin
            scan_valid <= 1'b0;
            phase      <= SKIPPING;
            cycle      <= '0;
            if (scan_code == 6'd63) begin
              threshold <= saved_threshold;
              state     <= FROZEN;
            end else begin
              scan_code <= scan_code + 6'd1;
              threshold <= scan_code + 6'd1;
              state     <= SCAN;
            end
          end
        end

        default: state <= HALTED;
      endcase
    end

endmodule
