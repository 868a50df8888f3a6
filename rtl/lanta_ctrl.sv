module lanta_ctrl #(
  parameter int SETTLE   = 8,  // transmission-gate banks settle within nanoseconds
  parameter int TIMEOUT  = 64,
  parameter int FLUSH    = 2,
  parameter int LAUNCHES = 4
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
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic        RING_DIV,
  input  logic        CAL_DIV,
  /* verilator lint_on UNUSEDSIGNAL */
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

  localparam int COUNT_LIMIT  = (SETTLE > TIMEOUT ? (SETTLE > FLUSH ? SETTLE : FLUSH)
                                                  : (TIMEOUT > FLUSH ? TIMEOUT : FLUSH));
  localparam int COUNT_BITS   = $clog2(COUNT_LIMIT + 1);
  localparam int LAUNCH_BITS  = $clog2(LAUNCHES + 1);
  localparam int SUM_BITS     = $clog2(32 * LAUNCHES + 1);
  localparam int MEAN_SHIFT   = $clog2(LAUNCHES);

  localparam logic [COUNT_BITS-1:0]  SETTLE_LAST  = COUNT_BITS'(SETTLE - 1);
  localparam logic [COUNT_BITS-1:0]  TIMEOUT_LAST = COUNT_BITS'(TIMEOUT - 1);
  localparam logic [COUNT_BITS-1:0]  FLUSH_LAST   = COUNT_BITS'(FLUSH - 1);
  localparam logic [LAUNCH_BITS-1:0] LAUNCH_LAST  = LAUNCH_BITS'(LAUNCHES - 1);
  localparam logic [SUM_BITS-1:0]    MEAN_HALF    = SUM_BITS'(LAUNCHES / 2);

  if (SETTLE < 1 || TIMEOUT < 1 || FLUSH < 1) begin : gen_count_check
    $error("SETTLE, TIMEOUT and FLUSH must be at least 1");
  end
  if (LAUNCHES < 1 || (LAUNCHES & (LAUNCHES - 1)) != 0) begin : gen_launch_check
    $error("LAUNCHES must be a power of two");
  end

  typedef enum logic [3:0] {
    IDLE,
    PARK,
    APPLY,
    SETTLING,
    LAUNCHING,
    RELEASING,
    FLUSHING,
    ENTER,
    MEASURING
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

  // registers
  logic [15:0] tap;
  logic [15:0] step;
  logic [5:0]  setting [4];
  logic [15:0] gain [4];
  logic [5:0]  offset [4];
  logic [31:0] raw_word;
  logic        raw_high;
  logic        win_a;
  logic        win_b;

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
  logic       start_measure;
  logic       busy;
  logic       capture;
  logic       store;
  logic [5:0] offset_mean;

  assign control_write = WE && ADDR == 4'h0;
  assign start_offset  = control_write && WDATA[0];
  assign start_measure = control_write && WDATA[2];
  assign busy          = state != IDLE && state != MEASURING;
  assign capture       = (state == LAUNCHING && done) || (state == MEASURING && ARM && done && !done_last);
  assign store         = state == FLUSHING && count == FLUSH_LAST && launch_count == LAUNCH_LAST;

  // offset in taps, mean - 16, rounded half up
  logic [SUM_BITS-1:0] mean_sum;

  assign mean_sum    = sum + MEAN_HALF;
  assign offset_mean = 6'(mean_sum >> MEAN_SHIFT) - 6'd16;

  always_ff @(posedge CLK_REF or negedge reset_n)
    if (!reset_n) begin
      raw_high <= 1'b0;
      tap  <= 16'h0000;
      step <= 16'h0000;
      for (int i = 0; i < 4; i++) begin
        setting[i] <= 6'd0;
        offset[i]  <= 6'd0;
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
          2'd3: offset[ADDR[1:0]]  <= WDATA[5:0];
        endcase
      if (store)
        offset[target] <= offset_mean;
    end

  // reading
  logic [5:0]        ones;
  logic [5:0]        offset_now;
  logic signed [7:0] level;
  logic signed [7:0] difference;
  logic              word_full;
  logic              word_empty;
  logic [5:0]        reading_code;
  logic              reading_over;

  always_comb begin
    ones = 6'd0;
    for (int i = 0; i < 32; i++)
      ones = ones + 6'(raw_word[i]);
  end

  assign offset_now = offset[target];
  assign level      = $signed({2'b00, ones}) - 8'sd16;
  assign difference = level - $signed({{2{offset_now[5]}}, offset_now});
  assign word_full  = ones == 6'd32;
  assign word_empty = ones == 6'd0;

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

  // sequencer
  always_ff @(posedge CLK_REF or negedge reset_n)
    if (!reset_n) begin
      state        <= IDLE;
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
      CODE         <= 6'd0;
      OVER         <= 1'b0;
      VALID        <= 1'b0;
      CAL_DONE     <= 1'b0;
      CAL_FAIL     <= 1'b0;
    end else begin
      captured <= capture;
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

        default: state <= IDLE;
      endcase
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
      default: RDATA = {{10{offset[ADDR[1:0]][5]}}, offset[ADDR[1:0]]};
    endcase

  // reserved for the power-up calibration
  assign CAL_CODE = MID_CODE;
  assign RING8    = 1'b0;
  assign RING16   = 1'b0;
  assign RINGP    = 1'b0;
  assign RINGF    = 1'b0;

endmodule
