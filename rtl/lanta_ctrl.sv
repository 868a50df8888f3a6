module lanta_ctrl #(
  parameter int SETTLE          = 8,  // transmission-gate banks settle within nanoseconds
  parameter int TIMEOUT         = 64,
  parameter int FLUSH           = 2,
  parameter int LAUNCHES        = 4,
  parameter int QUIET           = 16,
  parameter int RING_CYCLES     = 65536,
  parameter int REPEATS         = 8,
  parameter int OFFSET_LAUNCHES = 64
) (
  input  logic        CLK_REF,
  input  logic        RST_N,
  input  logic [1:0]  GAIN_SEL,
  input  logic [3:0]  ADDR,
  input  logic [15:0] WDATA,
  input  logic        WE,
  output logic [15:0] RDATA,
  input  logic [31:0] Q,
  input  logic        DONE,
  input  logic        WINA,
  input  logic        WINB,
  input  logic        RING_DIV,
  input  logic        CAL_DIV,
  output logic [4:0]  SETA,
  output logic [4:0]  SETB,
  output logic        SEL_CAL,
  output logic        ARM,
  output logic        LAUNCH,
  output logic        COM,
  output logic [10:0] CAL_CODE,
  output logic        RING8,
  output logic        RING16,
  output logic        RINGP,
  output logic        RINGF,
  output logic [5:0]  CODE,
  output logic        OVER,
  output logic        VALID,
  output logic        CAL_DONE,
  output logic        CAL_FAIL
);

  localparam logic [10:0] MID_CODE = 11'h408;
  localparam logic [10:0] TOP_CODE = 11'h7ff;

  localparam int COUNT_LIMIT  = (SETTLE > TIMEOUT ? (SETTLE > FLUSH ? SETTLE : FLUSH)
                                                  : (TIMEOUT > FLUSH ? TIMEOUT : FLUSH));
  localparam int COUNT_BITS   = $clog2((COUNT_LIMIT > QUIET ? COUNT_LIMIT : QUIET) + 1);
  localparam int LAUNCH_BITS  = $clog2(LAUNCHES + 1);
  localparam int SUM_BITS     = $clog2(32 * LAUNCHES + 1);
  localparam int MEAN_SHIFT   = $clog2(LAUNCHES);

  localparam logic [COUNT_BITS-1:0]  SETTLE_LAST  = COUNT_BITS'(SETTLE - 1);
  localparam logic [COUNT_BITS-1:0]  TIMEOUT_LAST = COUNT_BITS'(TIMEOUT - 1);
  localparam logic [COUNT_BITS-1:0]  FLUSH_LAST   = COUNT_BITS'(FLUSH - 1);
  localparam logic [COUNT_BITS-1:0]  QUIET_LAST   = COUNT_BITS'(QUIET - 1);
  localparam logic [LAUNCH_BITS-1:0] LAUNCH_LAST  = LAUNCH_BITS'(LAUNCHES - 1);
  localparam logic [SUM_BITS-1:0]    MEAN_HALF    = SUM_BITS'(LAUNCHES / 2);

  // ring counts: a ring runs WARM cycles before the gate opens and DRAIN cycles after it closes,
  // which covers four periods of the slowest divided ring that still counts in range
  localparam int WARM        = 256;
  localparam int DRAIN       = 1024;
  localparam int RING_BITS   = $clog2(RING_CYCLES) + 3;
  localparam int WAIT_BITS   = $clog2(RING_CYCLES + DRAIN + 1);
  localparam int VOTE_BITS   = $clog2(REPEATS + 1);
  localparam int OFFSET_BITS = $clog2(32 * OFFSET_LAUNCHES + 1);
  localparam int OFFSET_SHIFT = $clog2(OFFSET_LAUNCHES);

  localparam logic [WAIT_BITS-1:0] WARM_LAST   = WAIT_BITS'(WARM - 1);
  localparam logic [WAIT_BITS-1:0] WINDOW_LAST = WAIT_BITS'(RING_CYCLES - 1);
  localparam logic [WAIT_BITS-1:0] DRAIN_LAST  = WAIT_BITS'(DRAIN - 1);
  localparam logic [RING_BITS-1:0] COUNT_MIN   = RING_BITS'(RING_CYCLES / 256);
  localparam logic [RING_BITS-1:0] COUNT_MAX   = RING_BITS'(4 * RING_CYCLES);
  localparam logic [VOTE_BITS-1:0] VOTE_TRUE   = VOTE_BITS'(REPEATS / 2 + 1);
  localparam logic [VOTE_BITS-1:0] VOTE_FALSE  = VOTE_BITS'(REPEATS - REPEATS / 2);
  localparam logic [VOTE_BITS-1:0] REPEAT_LAST = VOTE_BITS'(REPEATS - 1);
  localparam logic [WAIT_BITS-1:0]   OFFSET_LAST = WAIT_BITS'(OFFSET_LAUNCHES - 1);

  // times are in units of 2^-28 CLK_REF periods, and a ring period is RING_CYCLES * 2^23 / count
  localparam logic [47:0] PERIOD_NUMERATOR = 48'(RING_CYCLES) << 23;

  if (SETTLE < 1 || TIMEOUT < 1 || FLUSH < 1) begin : gen_count_check
    $error("SETTLE, TIMEOUT and FLUSH must be at least 1");
  end
  if (LAUNCHES < 1 || (LAUNCHES & (LAUNCHES - 1)) != 0) begin : gen_launch_check
    $error("LAUNCHES must be a power of two");
  end
  if (QUIET < 12) begin : gen_quiet_check
    $error("QUIET must be at least 12");
  end
  if (RING_CYCLES < 1024 || RING_CYCLES > (1 << 24)) begin : gen_ring_check
    $error("RING_CYCLES must be 1024 to 2^24");
  end
  if (REPEATS < 1 || REPEATS > 64) begin : gen_repeat_check
    $error("REPEATS must be 1 to 64");
  end
  if (OFFSET_LAUNCHES < 1 || (OFFSET_LAUNCHES & (OFFSET_LAUNCHES - 1)) != 0 || OFFSET_LAUNCHES > 256)
  begin : gen_offset_check
    $error("OFFSET_LAUNCHES must be a power of two up to 256");
  end

  typedef enum logic [5:0] {
    IDLE,
    PARK,
    APPLY,
    SETTLING,
    LAUNCHING,
    RELEASING,
    FLUSHING,
    ENTER,
    MEASURING,
    CAL_QUIET,
    CAL_RING_START,
    CAL_RING_WARM,
    CAL_RING_GATE,
    CAL_RING_DRAIN,
    CAL_RING_CHECK,
    CAL_RING_DIVIDE,
    CAL_RING_RESULTS,
    CAL_TARGET,
    CAL_SETTING,
    CAL_SETTLE,
    CAL_WINDOW,
    CAL_WINDOW_POSITIVE,
    CAL_WINDOW_NEGATIVE,
    CAL_END_POSITIVE,
    CAL_END_NEGATIVE,
    CAL_TRANSITION,
    CAL_TRANSITION_FOUND,
    CAL_TRANSITION_SECOND,
    CAL_TRANSITION_DONE,
    CAL_GAIN,
    CAL_GAIN_DIVIDE,
    CAL_WALK,
    CAL_OFFSET,
    CAL_OFFSET_SUM,
    CAL_STORE,
    CAL_BISECT,
    CAL_BISECT_STEP,
    CAL_VOTE,
    CAL_SAR,
    CAL_SAR_HALF,
    CAL_SAR_TEST,
    CAL_EVAL,
    CAL_LAUNCH_ARM,
    CAL_LAUNCH_FLUSH,
    CAL_LAUNCH_WAIT,
    CAL_LAUNCH_READ,
    CAL_FAILED
  } state_t;

  // asynchronous assertion, release synchronised to CLK_REF
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge CLK_REF or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // synchronisers
  logic [1:0] done_sync;
  logic [1:0] gain_meta;
  logic [1:0] gain_now;
  logic       done;
  logic       done_last;

  always_ff @(posedge CLK_REF or negedge reset_n)
    if (!reset_n) begin
      done_sync <= 2'b00;
      done_last <= 1'b0;
      gain_meta <= 2'b00;
      gain_now  <= 2'b00;
    end else begin
      done_sync <= {done_sync[0], DONE};
      done_last <= done;
      gain_meta <= GAIN_SEL;
      gain_now  <= gain_meta;
    end

  assign done = done_sync[1];

  // one ring counter for both rings
  // Only one ring runs at a time, and the select moves while both are stopped and the counter is
  // cleared, so a glitch on the mux can only reach a cleared counter whose gate is closed.
  logic                 counting;
  logic                 ring_gate;
  logic                 ring_clock;
  logic [RING_BITS-1:0] ring_count;
  logic [3:0]           ring_index;

  assign ring_clock = ring_index < 4'd2 ? RING_DIV : CAL_DIV;

  lanta_ring_counter #(.WIDTH(RING_BITS)) ring_counter (
    .ring_clock (ring_clock),
    .clear_n    (counting),
    .gate       (ring_gate),
    .count      (ring_count)
  );

  // registers
  logic [15:0]       tap;
  logic [15:0]       step;
  logic [5:0]        setting [4];
  logic [15:0]       gain [4];
  logic [5:0]        offset [4];
  logic signed [7:0] residual [4];
  logic [31:0]       raw_word;
  logic              raw_high;
  logic              win_a;
  logic              win_b;

  state_t                 state;
  logic                   offset_mode;
  logic [1:0]             target;
  logic [COUNT_BITS-1:0]  count;
  logic [LAUNCH_BITS-1:0] launch_count;
  logic [SUM_BITS-1:0]    sum;
  logic                   captured;
  logic                   discard;

  logic       control_write;
  logic       start_offset;
  logic       start_calibration;
  logic       start_measure;
  logic       calibrating;
  logic       busy;
  logic       capture;
  logic       store;
  logic [5:0] offset_mean;

  assign control_write     = WE && ADDR == 4'h0;
  assign start_offset      = control_write && WDATA[0];
  assign start_calibration = control_write && WDATA[1];
  assign start_measure     = control_write && WDATA[2];
  assign calibrating       = state >= CAL_QUIET;
  assign busy              = state != IDLE && state != MEASURING;
  assign capture           = ((state == LAUNCHING || state == CAL_LAUNCH_WAIT) && done)
                             || (state == MEASURING && ARM && done && !done_last);
  assign store             = state == FLUSHING && count == FLUSH_LAST && launch_count == LAUNCH_LAST;

  // offset in taps, mean - 16, rounded half up
  logic [SUM_BITS-1:0] mean_sum;

  assign mean_sum    = sum + MEAN_HALF;
  assign offset_mean = 6'(mean_sum >> MEAN_SHIFT) - 6'd16;

  // calibration state
  // The accumulator holds a ring period during the counts, then the skew sums of the search, the
  // spacing of the transitions and the sum of the offset launches in turn.
  logic [WAIT_BITS-1:0]     wait_count;
  logic signed [31:0]       accumulator;
  logic [31:0]              operand;
  logic                     subtract;
  logic [31:0]              sum_out;
  logic [30:0]              line;
  logic signed [31:0]       skew_mid;
  logic [31:0]              weight_flat;
  logic                     ring_store;

  logic [1:0]               cal_target;
  logic [5:0]               cal_setting;
  logic [5:0]               visits;
  logic                     walk_up;
  logic                     offset_phase;
  logic [5:0]               best_setting;
  logic [15:0]              best_gain;
  logic [16:0]              best_error;
  logic                     gain_valid;
  logic [1:0]               widen;
  logic [10:0]              code_positive;
  logic [10:0]              code_negative;
  logic [5:0]               level_positive;
  logic [5:0]               level_negative;
  logic [2:0]               transitions;
  logic [1:0]               transition_index;
  logic                     cal_store;

  assign ring_store = state == CAL_RING_RESULTS;
  assign cal_store  = state == CAL_STORE;

  logic [10:0]              bisect_low;
  logic [10:0]              bisect_high;
  logic [VOTE_BITS-1:0]     votes;
  logic [VOTE_BITS-1:0]     votes_true;
  logic                     vote_result;

  logic                     sar_negative;
  logic [3:0]               sar_bit;

  state_t                   eval_return;
  logic                     eval_negate;
  logic [3:0]               eval_index;

  state_t                   launch_return;
  logic [5:0]               reading;

  // shared divider, one quotient bit a cycle, numerator bits taken in place
  logic                 dividing;
  logic [5:0]           divide_bit;
  logic [23:0]          remainder;
  logic [31:0]          quotient;
  logic                 quotient_over;
  logic                 numerator_bit;
  logic [23:0]          divisor;
  logic [24:0]          shifted;
  logic [24:0]          trial;
  logic [47:0]          gain_numerator;
  logic [15:0]          measured_gain;

  assign gain_numerator = 48'(line) << (transitions == 3'd4 ? 4'd8 : transitions == 3'd3 ? 4'd7 : 4'd6);
  assign numerator_bit  = state == CAL_GAIN_DIVIDE ? gain_numerator[divide_bit]
                                                   : PERIOD_NUMERATOR[divide_bit];
  assign divisor        = state == CAL_GAIN_DIVIDE ? accumulator[23:0] : 24'(ring_count);
  assign shifted        = {remainder, numerator_bit};
  assign trial          = shifted - {1'b0, divisor};
  assign measured_gain  = quotient_over || quotient[31:16] != 16'd0 ? 16'hffff : quotient[15:0];

  // bit weights, each as the change of the path P period from mid-code
  // Bit k is kept in 14 + k bits, which is the range of STEP at bit 4 scaled by the binary weight.
  // A change outside its field sets CAL_FAIL.
  logic signed [23:0] weight [11];
  logic               weight_fits [11];

  for (genvar k = 0; k < 11; k++) begin : gen_weight
    logic signed [13+k:0] field;

    always_ff @(posedge CLK_REF or negedge reset_n)
      if (!reset_n)
        field <= '0;
      else if (state == CAL_RING_DIVIDE && !dividing && ring_index == 4'(k + 4))
        field <= weight_flat[13+k:0];

    assign weight[k]      = 24'(field);
    assign weight_fits[k] = weight_flat[31:13+k] == {(19-k){weight_flat[13+k]}};
  end

  // offset in 1/256 taps, split into rounded whole taps and a remainder
  logic [OFFSET_BITS-1:0] offset_sum;
  logic signed [15:0]     offset_fine;
  logic signed [15:0]     offset_rounded;
  logic [5:0]             offset_whole;
  logic signed [7:0]      offset_residual;

  assign offset_sum      = accumulator[OFFSET_BITS-1:0];
  assign offset_fine     = $signed(16'((32'(offset_sum) << 8) >> OFFSET_SHIFT)) - 16'sd4096;
  assign offset_rounded  = (offset_fine + 16'sd128) >>> 8;
  assign offset_whole    = offset_rounded[5:0];
  assign offset_residual = 8'(offset_fine - (offset_rounded <<< 8));

  // target gain in 7.9, and 5% of it
  logic [16:0] target_gain;
  logic [16:0] tolerance;
  logic [16:0] gain_error;
  logic        gain_low;

  assign target_gain = 17'h00800 << cal_target;
  assign gain_low    = !gain_valid || {1'b0, measured_gain} < target_gain;
  assign gain_error  = {1'b0, measured_gain} > target_gain ? {1'b0, measured_gain} - target_gain
                                                           : target_gain - {1'b0, measured_gain};

  always_comb
    case (cal_target)
      2'd0:    tolerance = 17'd102;
      2'd1:    tolerance = 17'd204;
      2'd2:    tolerance = 17'd409;
      default: tolerance = 17'd819;
    endcase

  // window half-width, 3/4 of a stage at the target gain, doubled on each widening
  // It is held in the idle divider's quotient while the window ends are searched.
  logic [32:0] line_three;
  logic [31:0] half_width;
  logic [31:0] half;

  assign line_three = {2'b00, line} + {1'b0, line, 1'b0};
  assign half_width = 32'(({2'b00, line_three} << widen) >> (4'd7 + 4'(cal_target)));
  assign half       = quotient;

  logic [5:0] negative_next;

  assign negative_next = reading > level_negative ? reading : level_negative;

  // up to four consecutive transitions, centred in the window
  logic signed [6:0] spread;
  logic [2:0]        used;
  logic [5:0]        first_level;
  logic [5:0]        bisect_level;
  logic              lower_pair;
  logic              upper_pair;

  assign spread       = $signed({1'b0, level_positive}) - $signed({1'b0, level_negative});
  assign used         = spread >= 7'sd4 ? 3'd4 : 3'(spread);
  assign first_level  = spread > 7'sd4 ? level_negative + 6'((spread - 7'sd4) >>> 1) : level_negative;
  assign bisect_level = first_level + 6'(transition_index);
  assign lower_pair   = transition_index == 2'd0 || (transitions == 3'd4 && transition_index == 2'd1);
  assign upper_pair   = 3'(transition_index) + 3'd1 == transitions
                        || (transitions == 3'd4 && transition_index == 2'd2);

  // codes of the search
  logic [10:0] sar_code;
  logic [10:0] sar_trial;
  logic [10:0] bisect_mid;
  logic [10:0] eval_code;
  logic [10:0] launch_code;

  assign sar_code    = sar_negative ? code_negative : code_positive;
  assign sar_trial   = sar_code | (11'd1 << sar_bit);
  assign bisect_mid  = 11'((12'(bisect_low) + 12'(bisect_high)) >> 1);
  assign eval_code   = eval_return == CAL_SAR_TEST ? sar_trial
                       : eval_return == CAL_TRANSITION_SECOND ? bisect_low : bisect_high;
  assign weight_flat = ~sum_out;

  always_comb
    case (launch_return)
      CAL_OFFSET_SUM:   launch_code = MID_CODE;
      CAL_END_POSITIVE: launch_code = code_positive;
      CAL_END_NEGATIVE: launch_code = code_negative;
      default:          launch_code = bisect_mid;
    endcase

  // divider
  logic divide_start;

  assign divide_start = (state == CAL_RING_CHECK && ring_count >= COUNT_MIN && ring_count < COUNT_MAX)
                        || (state == CAL_GAIN && accumulator > 32'sd0 && accumulator[31:24] == 8'd0);

  always_ff @(posedge CLK_REF or negedge reset_n)
    if (!reset_n) begin
      dividing      <= 1'b0;
      divide_bit    <= 6'd0;
      remainder     <= 24'd0;
      quotient      <= 32'd0;
      quotient_over <= 1'b0;
    end else if (divide_start) begin
      dividing      <= 1'b1;
      divide_bit    <= 6'd47;
      remainder     <= 24'd0;
      quotient      <= 32'd0;
      quotient_over <= 1'b0;
    end else if (dividing) begin
      remainder     <= trial[24] ? shifted[23:0] : trial[23:0];
      quotient      <= {quotient[30:0], !trial[24]};
      quotient_over <= quotient_over || quotient[31];
      divide_bit    <= divide_bit - 1'b1;
      dividing      <= divide_bit != 6'd0;
    end else if (state == CAL_WINDOW) begin
      quotient <= half_width;
    end

  always_ff @(posedge CLK_REF or negedge reset_n)
    if (!reset_n) begin
      raw_high <= 1'b0;
      tap  <= 16'h0000;
      step <= 16'h0000;
      for (int i = 0; i < 4; i++) begin
        setting[i]  <= 6'd0;
        offset[i]   <= 6'd0;
        residual[i] <= 8'sd0;
      end
      // gain 4, 8, 16 and 32 in unsigned 7.9 fixed point
      gain[0] <= 16'h0800;
      gain[1] <= 16'h1000;
      gain[2] <= 16'h2000;
      gain[3] <= 16'h4000;
    end else begin
      if (WE)
        case (ADDR[3:2])
          2'd0: begin
            if (ADDR[1:0] == 2'd0) raw_high <= WDATA[3];
            if (ADDR[1:0] == 2'd1) tap  <= WDATA;
            if (ADDR[1:0] == 2'd2) step <= WDATA;
          end
          2'd1: setting[ADDR[1:0]] <= WDATA[5:0] == 6'd63 ? 6'd62 : WDATA[5:0];
          2'd2: gain[ADDR[1:0]]    <= WDATA;
          2'd3: begin
            offset[ADDR[1:0]]   <= WDATA[5:0];
            residual[ADDR[1:0]] <= $signed(WDATA[15:8]);
          end
        endcase
      if (store) begin
        offset[target]   <= offset_mean;
        residual[target] <= 8'sd0;
      end
      if (ring_store) begin
        tap  <= line[30:26] != 5'd0 ? 16'hffff : line[25:10];
        step <= weight[4] < 24'sd0 ? 16'h0000 : weight[4][16:1];
      end
      if (cal_store) begin
        setting[cal_target]  <= best_setting;
        gain[cal_target]     <= best_gain;
        offset[cal_target]   <= offset_whole;
        residual[cal_target] <= offset_residual;
      end
    end

  // reading
  logic [5:0]         ones;
  logic [5:0]         offset_now;
  logic signed [15:0] offset_target;
  logic signed [15:0] difference_fine;
  logic signed [7:0]  difference;
  logic               word_full;
  logic               word_empty;
  logic [5:0]         reading_code;
  logic               reading_over;

  always_comb begin
    ones = 6'd0;
    for (int i = 0; i < 32; i++)
      ones = ones + 6'(raw_word[i]);
  end

  assign offset_now      = offset[target];
  assign offset_target   = $signed({{2{offset_now[5]}}, offset_now, 8'd0})
                           + 16'(residual[target]);
  assign difference_fine = $signed({2'b00, ones, 8'd0}) - 16'sd4096 - offset_target + 16'sd128;
  assign difference      = 8'(difference_fine >>> 8);
  assign word_full       = ones == 6'd32;
  assign word_empty      = ones == 6'd0;

  // both latches alike, or a word past either end of the line, reads as full scale
  always_comb begin
    reading_over = win_a == win_b || word_full || word_empty;
    if ((win_a && win_b) || (win_a != win_b && word_full))
      reading_code = 6'd31;
    else if ((!win_a && !win_b) || word_empty)
      reading_code = 6'd32;
    else if (difference > 8'sd31)
      reading_code = 6'd31;
    else if (difference < -8'sd32)
      reading_code = 6'd32;
    else
      reading_code = difference[5:0];
  end

  // calibration reading: both latches alike count as either end of the line
  logic [5:0] cal_level;

  assign cal_level = win_a && win_b ? 6'd32 : !win_a && !win_b ? 6'd0 : ones;

  // shared adder, with the operand inverted and a carry in to subtract
  // During the ring divisions the carry is left off for the bit weights, so that the inverted sum
  // gives quotient - accumulator.
  always_comb begin
    operand  = 32'd0;
    subtract = 1'b0;
    case (state)
      CAL_RING_DIVIDE: begin
        operand  = quotient;
        subtract = 1'b1;
      end
      CAL_SAR_HALF: begin
        operand  = half;
        subtract = !sar_negative;
      end
      CAL_TRANSITION_FOUND, CAL_TRANSITION_SECOND: begin
        operand  = skew_mid;
        subtract = !upper_pair;
      end
      CAL_EVAL: begin
        operand  = eval_code[eval_index] != MID_CODE[eval_index] ? 32'(weight[eval_index]) : 32'd0;
        subtract = !eval_negate;
      end
      CAL_OFFSET_SUM: operand = 32'(ones);
      default: ;
    endcase
  end

  assign sum_out = accumulator + (subtract ? ~operand : operand)
                   + 32'(subtract && !(state == CAL_RING_DIVIDE && ring_index >= 4'd4));

  // sequencer
  always_ff @(posedge CLK_REF or negedge reset_n)
    if (!reset_n) begin
      state        <= CAL_QUIET;
      offset_mode  <= 1'b0;
      target       <= 2'd0;
      count        <= '0;
      launch_count <= '0;
      sum          <= '0;
      captured     <= 1'b0;
      discard      <= 1'b0;
      raw_word     <= 32'h0000_0000;
      win_a        <= 1'b0;
      win_b        <= 1'b0;
      SEL_CAL      <= 1'b1;
      ARM          <= 1'b0;
      LAUNCH       <= 1'b0;
      COM          <= 1'b0;
      SETA         <= 5'd0;
      SETB         <= 5'd0;
      CAL_CODE     <= MID_CODE;
      RING8        <= 1'b0;
      RING16       <= 1'b0;
      RINGP        <= 1'b0;
      RINGF        <= 1'b0;
      CODE         <= 6'd0;
      OVER         <= 1'b0;
      VALID        <= 1'b0;
      CAL_DONE     <= 1'b0;
      CAL_FAIL     <= 1'b0;

      counting         <= 1'b0;
      ring_gate        <= 1'b0;
      ring_index       <= 4'd0;
      wait_count       <= '0;
      accumulator      <= 32'sd0;
      line             <= 31'd0;
      skew_mid         <= 32'sd0;
      cal_target       <= 2'd0;
      cal_setting      <= 6'd0;
      visits           <= 6'd0;
      walk_up          <= 1'b0;
      offset_phase     <= 1'b0;
      best_setting     <= 6'd0;
      best_gain        <= 16'd0;
      best_error       <= '1;
      gain_valid       <= 1'b0;
      widen            <= 2'd0;
      code_positive    <= 11'd0;
      code_negative    <= 11'd0;
      level_positive   <= 6'd0;
      level_negative   <= 6'd0;
      transitions      <= 3'd0;
      transition_index <= 2'd0;
      bisect_low       <= 11'd0;
      bisect_high      <= 11'd0;
      votes            <= '0;
      votes_true       <= '0;
      vote_result      <= 1'b0;
      sar_negative     <= 1'b0;
      sar_bit          <= 4'd0;
      eval_return      <= IDLE;
      eval_negate      <= 1'b0;
      eval_index       <= 4'd0;
      launch_return    <= IDLE;
      reading          <= 6'd0;
    end else begin
      captured     <= capture;
      if (capture) begin
        raw_word <= Q;
        win_a    <= WINA;
        win_b    <= WINB;
      end

      if (captured && state == RELEASING)
        sum <= sum + SUM_BITS'(ones);

      if (captured && state == MEASURING)
        ARM <= 1'b0;
      else if (state == MEASURING && !ARM && !done)
        ARM <= 1'b1;

      if (captured && state == MEASURING) begin
        if (discard) begin
          discard <= 1'b0;
        end else begin
          CODE  <= reading_code;
          OVER  <= reading_over;
          VALID <= 1'b1;
        end
      end

      // assignments below take priority over the reading update
      case (state)
        IDLE, MEASURING: begin
          if (start_offset || start_measure || (state == MEASURING && gain_now != target)) begin
            state       <= PARK;
            offset_mode <= start_offset;
            target      <= gain_now;
            ARM         <= 1'b0;
            VALID       <= 1'b0;
            if (start_offset) begin
              CAL_DONE <= 1'b0;
              CAL_FAIL <= 1'b0;
            end
          end else if (start_calibration) begin
            state    <= CAL_QUIET;
            count    <= '0;
            ARM      <= 1'b0;
            VALID    <= 1'b0;
            CAL_DONE <= 1'b0;
            CAL_FAIL <= 1'b0;
          end
        end

        // SEL_CAL and the setting move only while ARM, LAUNCH and DONE are low
        PARK: begin
          if (!done) begin
            SEL_CAL <= 1'b1;
            COM     <= offset_mode;
            state   <= APPLY;
          end
        end

        APPLY: begin
          if (!done) begin
            SETA  <= setting[target][5:1];
            SETB  <= 5'((7'(setting[target]) + 7'd1) >> 1);
            ARM   <= offset_mode;
            count <= '0;
            state <= SETTLING;
          end
        end

        SETTLING: begin
          if (!offset_mode && gain_now != target) begin
            ARM    <= 1'b0;
            target <= gain_now;
            state  <= APPLY;
          end else if (count == SETTLE_LAST) begin
            if (offset_mode) begin
              LAUNCH       <= 1'b1;
              count        <= '0;
              launch_count <= '0;
              sum          <= '0;
              state        <= LAUNCHING;
            end else begin
              state <= ENTER;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        LAUNCHING: begin
          if (done) begin
            LAUNCH <= 1'b0;
            ARM    <= 1'b0;
            count  <= '0;
            state  <= RELEASING;
          end else if (count == TIMEOUT_LAST) begin
            LAUNCH   <= 1'b0;
            ARM      <= 1'b0;
            COM      <= 1'b0;
            CAL_FAIL <= 1'b1;
            state    <= IDLE;
          end else begin
            count <= count + 1'b1;
          end
        end

        // the next launch is armed while both paths are low
        RELEASING: begin
          if (!done) begin
            ARM   <= 1'b1;
            count <= '0;
            state <= FLUSHING;
          end else if (count == TIMEOUT_LAST) begin
            COM      <= 1'b0;
            CAL_FAIL <= 1'b1;
            state    <= IDLE;
          end else begin
            count <= count + 1'b1;
          end
        end

        FLUSHING: begin
          if (store) begin
            ARM      <= 1'b0;
            CAL_DONE <= 1'b1;
            state    <= ENTER;
          end else if (count == FLUSH_LAST) begin
            LAUNCH       <= 1'b1;
            count        <= '0;
            launch_count <= launch_count + 1'b1;
            state        <= LAUNCHING;
          end else begin
            count <= count + 1'b1;
          end
        end

        ENTER: begin
          if (!done) begin
            SEL_CAL <= 1'b0;
            COM     <= 1'b0;
            discard <= 1'b1;
            state   <= MEASURING;
          end
        end

        // quiet start: no ring and no launch while the line flushes
        CAL_QUIET: begin
          ARM    <= 1'b0;
          LAUNCH <= 1'b0;
          COM    <= 1'b0;
          if (done) begin
            count <= '0;
          end else begin
            SEL_CAL <= 1'b1;
            if (count == QUIET_LAST) begin
              ring_index <= 4'd0;
              state      <= CAL_RING_START;
            end else begin
              count <= count + 1'b1;
            end
          end
        end

        // ring counts: 16 and 8 stages, path F, path P at mid-code, then each bit changed
        CAL_RING_START: begin
          counting   <= 1'b1;
          CAL_CODE   <= ring_index >= 4'd4 ? MID_CODE ^ (11'd1 << (ring_index - 4'd4)) : MID_CODE;
          RING16     <= ring_index == 4'd0;
          RING8      <= ring_index == 4'd1;
          RINGF      <= ring_index == 4'd2;
          RINGP      <= ring_index >= 4'd3;
          wait_count <= '0;
          state      <= CAL_RING_WARM;
        end

        CAL_RING_WARM: begin
          wait_count <= wait_count + 1'b1;
          if (wait_count == WARM_LAST) begin
            ring_gate  <= 1'b1;
            wait_count <= '0;
            state      <= CAL_RING_GATE;
          end
        end

        CAL_RING_GATE: begin
          wait_count <= wait_count + 1'b1;
          if (wait_count == WINDOW_LAST) begin
            ring_gate  <= 1'b0;
            wait_count <= '0;
            state      <= CAL_RING_DRAIN;
          end
        end

        CAL_RING_DRAIN: begin
          wait_count <= wait_count + 1'b1;
          if (wait_count == DRAIN_LAST) begin
            RING16 <= 1'b0;
            RING8  <= 1'b0;
            RINGF  <= 1'b0;
            RINGP  <= 1'b0;
            state  <= CAL_RING_CHECK;
          end
        end

        // the count stays in the stopped counter until its division ends
        CAL_RING_CHECK: begin
          if (divide_start) state <= CAL_RING_DIVIDE;
          else              state <= CAL_FAILED;
        end

        // the divider's time also flushes the line after the ring
        CAL_RING_DIVIDE: begin
          if (!dividing) begin
            counting <= 1'b0;
            case (ring_index)
              4'd0, 4'd2: accumulator <= $signed(quotient);
              4'd1:       line        <= sum_out[30:0];
              4'd3: begin
                skew_mid    <= sum_out;
                accumulator <= $signed(quotient);
              end
              default: ;
            endcase
            if ((ring_index == 4'd1 && quotient >= accumulator)
                || (ring_index >= 4'd4 && !weight_fits[ring_index - 4'd4])) begin
              state <= CAL_FAILED;
            end else if (ring_index == 4'd14) begin
              state <= CAL_RING_RESULTS;
            end else begin
              ring_index <= ring_index + 1'b1;
              state      <= CAL_RING_START;
            end
          end
        end

        CAL_RING_RESULTS: begin
          cal_target <= 2'd0;
          CAL_CODE   <= MID_CODE;
          state      <= CAL_TARGET;
        end

        // each target starts from the previous target's setting
        CAL_TARGET: begin
          cal_setting  <= cal_target == 2'd0 ? 6'd0 : best_setting;
          visits       <= 6'd0;
          best_error   <= '1;
          offset_phase <= 1'b0;
          state        <= CAL_SETTING;
        end

        CAL_SETTING: begin
          if (!done) begin
            SETA       <= cal_setting[5:1];
            SETB       <= 5'((7'(cal_setting) + 7'd1) >> 1);
            COM        <= offset_phase;
            count      <= '0;
            gain_valid <= 1'b0;
            widen      <= 2'd0;
            state      <= CAL_SETTLE;
          end
        end

        CAL_SETTLE: begin
          if (count == SETTLE_LAST) begin
            if (offset_phase) begin
              accumulator   <= 32'sd0;
              wait_count    <= '0;
              launch_return <= CAL_OFFSET_SUM;
              state         <= CAL_LAUNCH_ARM;
            end else begin
              state <= CAL_WINDOW;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        // window about zero skew, as codes
        CAL_WINDOW: begin
          code_positive <= 11'd0;
          sar_negative  <= 1'b0;
          sar_bit       <= 4'd10;
          state         <= CAL_SAR;
        end

        CAL_WINDOW_POSITIVE: begin
          code_negative <= 11'd0;
          sar_negative  <= 1'b1;
          sar_bit       <= 4'd10;
          state         <= CAL_SAR;
        end

        // each end is read REPEATS times, and only the transitions that every reading clears are used
        CAL_WINDOW_NEGATIVE: begin
          level_positive <= 6'd32;
          votes          <= '0;
          launch_return  <= CAL_END_POSITIVE;
          state          <= CAL_LAUNCH_ARM;
        end

        CAL_END_POSITIVE: begin
          if (reading < level_positive)
            level_positive <= reading;
          votes <= votes + 1'b1;
          if (votes == REPEAT_LAST) begin
            level_negative <= 6'd0;
            votes          <= '0;
            launch_return  <= CAL_END_NEGATIVE;
          end
          state <= CAL_LAUNCH_ARM;
        end

        CAL_END_NEGATIVE: begin
          if (reading > level_negative)
            level_negative <= reading;
          votes <= votes + 1'b1;
          state <= CAL_LAUNCH_ARM;
          if (votes == REPEAT_LAST) begin
            state            <= CAL_TRANSITION;
            transition_index <= 2'd0;
            if ($signed({1'b0, level_positive}) - $signed({1'b0, negative_next}) < 7'sd3
                && widen != 2'd2 && !(code_positive == 11'd0 && code_negative == TOP_CODE)) begin
              widen <= widen + 1'b1;
              state <= CAL_WINDOW;
            end
          end
        end

        // each transition by bisection between the window ends
        CAL_TRANSITION: begin
          if (transition_index == 2'd0) begin
            transitions <= used;
            accumulator <= 32'sd0;
          end
          if (transition_index == 2'd0 && spread < 7'sd2) begin
            state <= CAL_WALK;
          end else begin
            bisect_low  <= code_positive;
            bisect_high <= code_negative;
            state       <= CAL_BISECT;
          end
        end

        // the skews on both sides of a transition go into the spacing of the stage pairs
        CAL_TRANSITION_FOUND: begin
          if (upper_pair || lower_pair) accumulator <= sum_out;
          eval_negate <= !upper_pair;
          eval_index  <= 4'd0;
          eval_return <= CAL_TRANSITION_SECOND;
          if (upper_pair || lower_pair) state <= CAL_EVAL;
          else                          state <= CAL_TRANSITION_DONE;
        end

        CAL_TRANSITION_SECOND: begin
          accumulator <= sum_out;
          eval_index  <= 4'd0;
          eval_return <= CAL_TRANSITION_DONE;
          state       <= CAL_EVAL;
        end

        CAL_TRANSITION_DONE: begin
          if (3'(transition_index) + 3'd1 == transitions) begin
            state <= CAL_GAIN;
          end else begin
            transition_index <= transition_index + 1'b1;
            state            <= CAL_TRANSITION;
          end
        end

        // gain in 7.9, from four, two or one taps spanned
        CAL_GAIN: begin
          if (divide_start) state <= CAL_GAIN_DIVIDE;
          else              state <= CAL_WALK;
        end

        CAL_GAIN_DIVIDE: begin
          if (!dividing) begin
            gain_valid <= 1'b1;
            state      <= CAL_WALK;
          end
        end

        // walk the law until the gain crosses the target
        // A setting whose gain could not be measured counts as below the target.
        CAL_WALK: begin
          visits <= visits + 1'b1;
          if (gain_valid && gain_error < best_error) begin
            best_error   <= gain_error;
            best_gain    <= measured_gain;
            best_setting <= cal_setting;
          end
          if (visits == 6'd0)
            walk_up <= gain_low;
          if ((visits != 6'd0 && walk_up != gain_low)
              || (visits == 6'd0 ? (gain_low ? cal_setting == 6'd62 : cal_setting == 6'd0)
                                 : (walk_up ? cal_setting == 6'd62 : cal_setting == 6'd0))
              || visits == 6'd62) begin
            offset_phase <= 1'b1;
            state        <= CAL_OFFSET;
          end else begin
            cal_setting <= (visits == 6'd0 ? gain_low : walk_up) ? cal_setting + 1'b1
                                                                  : cal_setting - 1'b1;
            state       <= CAL_SETTING;
          end
        end

        // the kept setting's offset with one common edge
        CAL_OFFSET: begin
          if (best_error > tolerance)
            CAL_FAIL <= 1'b1;
          cal_setting <= best_setting;
          state       <= CAL_SETTING;
        end

        CAL_OFFSET_SUM: begin
          accumulator <= sum_out;
          if (wait_count == OFFSET_LAST) begin
            state <= CAL_STORE;
          end else begin
            wait_count    <= wait_count + 1'b1;
            launch_return <= CAL_OFFSET_SUM;
            state         <= CAL_LAUNCH_ARM;
          end
        end

        CAL_STORE: begin
          cal_target <= cal_target + 1'b1;
          if (cal_target == 2'd3) begin
            CAL_DONE    <= 1'b1;
            CAL_CODE    <= MID_CODE;
            offset_mode <= 1'b0;
            target      <= gain_now;
            state       <= PARK;
          end else begin
            state <= CAL_TARGET;
          end
        end

        // bisection: bisect_low reads above bisect_level, bisect_high does not
        CAL_BISECT: begin
          if (bisect_high - bisect_low <= 11'd1) begin
            state <= CAL_TRANSITION_FOUND;
          end else begin
            votes         <= '0;
            votes_true    <= '0;
            launch_return <= CAL_VOTE;
            state         <= CAL_LAUNCH_ARM;
          end
        end

        CAL_BISECT_STEP: begin
          if (vote_result) bisect_low  <= bisect_mid;
          else             bisect_high <= bisect_mid;
          state <= CAL_BISECT;
        end

        // majority vote near the level
        // A first reading two taps or more from the level decides alone.
        CAL_VOTE: begin
          if (votes == '0 && (reading >= bisect_level + 6'd2 || reading < bisect_level)) begin
            vote_result <= reading > bisect_level;
            state       <= CAL_BISECT_STEP;
          end else if (votes_true + VOTE_BITS'(reading > bisect_level) >= VOTE_TRUE) begin
            vote_result <= 1'b1;
            state       <= CAL_BISECT_STEP;
          end else if (votes + 1'b1 - votes_true - VOTE_BITS'(reading > bisect_level) >= VOTE_FALSE) begin
            vote_result <= 1'b0;
            state       <= CAL_BISECT_STEP;
          end else begin
            votes         <= votes + 1'b1;
            votes_true    <= votes_true + VOTE_BITS'(reading > bisect_level);
            launch_return <= CAL_VOTE;
            state         <= CAL_LAUNCH_ARM;
          end
        end

        // largest code whose skew reaches the window end, assuming the skew falls with the code
        // The end is taken off first, so the test is on the sign of the sum.
        CAL_SAR: begin
          accumulator <= skew_mid;
          state       <= CAL_SAR_HALF;
        end

        CAL_SAR_HALF: begin
          accumulator <= sum_out;
          eval_negate <= 1'b0;
          eval_index  <= 4'd0;
          eval_return <= CAL_SAR_TEST;
          state       <= CAL_EVAL;
        end

        CAL_SAR_TEST: begin
          if (!accumulator[31]) begin
            if (sar_negative) code_negative <= sar_trial;
            else              code_positive <= sar_trial;
          end
          if (sar_bit == 4'd0) begin
            if (sar_negative) state <= CAL_WINDOW_NEGATIVE;
            else              state <= CAL_WINDOW_POSITIVE;
          end else begin
            sar_bit <= sar_bit - 1'b1;
            state   <= CAL_SAR;
          end
        end

        // skew sum of eval_code, from the ring periods
        CAL_EVAL: begin
          accumulator <= sum_out;
          eval_index  <= eval_index + 1'b1;
          if (eval_index == 4'd10) state <= eval_return;
        end

        // one launch through the calibration delay
        CAL_LAUNCH_ARM: begin
          if (!done) begin
            CAL_CODE <= launch_code;
            ARM      <= 1'b1;
            count    <= '0;
            state    <= CAL_LAUNCH_FLUSH;
          end
        end

        CAL_LAUNCH_FLUSH: begin
          if (count == FLUSH_LAST) begin
            LAUNCH <= 1'b1;
            count  <= '0;
            state  <= CAL_LAUNCH_WAIT;
          end else begin
            count <= count + 1'b1;
          end
        end

        CAL_LAUNCH_WAIT: begin
          if (done) begin
            LAUNCH <= 1'b0;
            ARM    <= 1'b0;
            state  <= CAL_LAUNCH_READ;
          end else if (count == TIMEOUT_LAST) begin
            state <= CAL_FAILED;
          end else begin
            count <= count + 1'b1;
          end
        end

        CAL_LAUNCH_READ: begin
          reading <= cal_level;
          state   <= launch_return;
        end

        CAL_FAILED: begin
          RING16    <= 1'b0;
          RING8     <= 1'b0;
          RINGF     <= 1'b0;
          RINGP     <= 1'b0;
          LAUNCH    <= 1'b0;
          ARM       <= 1'b0;
          COM       <= 1'b0;
          CAL_CODE  <= MID_CODE;
          ring_gate <= 1'b0;
          counting  <= 1'b0;
          CAL_FAIL  <= 1'b1;
          state     <= IDLE;
        end

        default: state <= IDLE;
      endcase

      // an offset step or measure mode ends the calibration at once, so that results written
      // through the register port are used as they stand
      if (calibrating && (start_offset || start_measure)) begin
        state       <= PARK;
        offset_mode <= start_offset;
        target      <= gain_now;
        RING16      <= 1'b0;
        RING8       <= 1'b0;
        RINGF       <= 1'b0;
        RINGP       <= 1'b0;
        LAUNCH      <= 1'b0;
        ARM         <= 1'b0;
        CAL_CODE    <= MID_CODE;
        ring_gate   <= 1'b0;
        counting    <= 1'b0;
        CAL_DONE    <= 1'b0;
        CAL_FAIL    <= 1'b0;
      end
    end

  // status and read back
  logic [15:0] status;

  assign status = {CODE, win_b, win_a, target, state == MEASURING,
                   OVER, VALID, CAL_FAIL, CAL_DONE, busy};

  always_comb
    case (ADDR[3:2])
      2'd0: begin
        case (ADDR[1:0])
          2'd0:    RDATA = status;
          2'd1:    RDATA = tap;
          2'd2:    RDATA = step;
          default: RDATA = raw_high ? raw_word[31:16] : raw_word[15:0];
        endcase
      end
      2'd1:    RDATA = {10'd0, setting[ADDR[1:0]]};
      2'd2:    RDATA = gain[ADDR[1:0]];
      default: RDATA = {residual[ADDR[1:0]], {2{offset[ADDR[1:0]][5]}}, offset[ADDR[1:0]]};
    endcase

endmodule

/* verilator lint_off DECLFILENAME */

// The count is read in the CLK_REF domain only after the gate has closed and the ring has been
// stopped, so it needs no synchroniser. The clear is released while the ring is stopped.
module lanta_ring_counter #(
  parameter int WIDTH = 19
) (
  input  logic             ring_clock,
  input  logic             clear_n,
  input  logic             gate,
  output logic [WIDTH-1:0] count
);

  logic [1:0] gate_sync;

  always_ff @(posedge ring_clock or negedge clear_n)
    if (!clear_n) begin
      gate_sync <= 2'b00;
      count     <= '0;
    end else begin
      gate_sync <= {gate_sync[0], gate};
      if (gate_sync[1] && count != '1)
        count <= count + 1'b1;
    end

endmodule
