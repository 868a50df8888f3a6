// Stands in for the input buffers, amplifier, delay line and calibration delay of the macro, as seen from lanta_ctrl.
`timescale 1ps / 1fs

module analog_stand_in #(
  parameter int  SEED         = 7,
  parameter real TAP_EVEN     = 27.5,
  parameter real TAP_ODD      = 28.5,
  parameter real LINE_OFFSET  = 3.0,
  parameter real CLOSURE      = 30.0,
  parameter real INPUT_OFFSET = 0.7,
  parameter real COM_SKEW     = 0.2,
  parameter real JITTER       = 0.05,
  parameter real CAL_F        = 400.0,
  parameter real CAL_P        = 403.0,
  parameter real PATH_CLOSURE = 100.0
) (
  input  logic [4:0]  SETA,
  input  logic [4:0]  SETB,
  input  logic        SEL_CAL,
  input  logic        ARM,
  input  logic        LAUNCH,
  input  logic        COM,
  input  logic [10:0] CAL_CODE,
  input  logic        RING8,
  input  logic        RING16,
  input  logic        RINGP,
  input  logic        RINGF,
  output logic [31:0] Q,
  output logic        DONE,
  output logic        WINA,
  output logic        WINB,
  output logic        RING_DIV,
  output logic        CAL_DIV
);

  localparam logic [10:0] MID_CODE = 11'h408;

  int  seed = SEED;
  real weight [11];
  int  launches = 0;

  initial begin
    Q        = 32'h0;
    DONE     = 1'b0;
    WINA     = 1'b0;
    WINB     = 1'b0;
    RING_DIV = 1'b0;
    CAL_DIV  = 1'b0;
    // fine bits binary from 0.0156 ps, coarse from 0.25 ps, each a few percent off
    for (int k = 0; k < 4; k++) weight[k] = 0.0156 * (2.0 ** k) * (1.0 + 0.02 * ((k % 3) - 1));
    for (int k = 4; k < 11; k++) weight[k] = 0.25 * (2.0 ** (k - 4)) * (1.0 + 0.03 * ((k % 3) - 1));
  end

  // gain law of setting s
  function automatic real gain_of(input int s);
    return 3.6 * ((42.0 / 3.6) ** (s / 62.0));
  endfunction

  function automatic real toff_of(input int s);
    return 30.0 - 22.0 * s / 62.0;
  endfunction

  function automatic real output_offset_of(input int s);
    return 2.0 + 0.02 * s;
  endfunction

  function automatic real path_p(input logic [10:0] code);
    real delay = CAL_P;
    for (int k = 0; k < 11; k++) delay += (real'(code[k]) - real'(MID_CODE[k])) * weight[k];
    return delay;
  endfunction

  function automatic real skew_of(input logic [10:0] code);
    return CAL_F - path_p(code);
  endfunction

  function automatic real stage;
    return TAP_EVEN + TAP_ODD;
  endfunction

  function automatic real law(input int s, input real x);
    real amplitude = gain_of(s) * toff_of(s) / 2.0;
    real t = toff_of(s);
    if (x > -t && x < t) return output_offset_of(s) + amplitude * $ln((t + x) / (t - x));
    return output_offset_of(s) + (x > 0.0 ? 1.0 : -1.0) * amplitude * $ln((abs(x) + t) / (abs(x) - t + 1e-6));
  endfunction

  // latch A wins inside the range, both latches alike beyond it
  function automatic logic winner_a(input int s, input real x);
    return (x > -toff_of(s) && x < toff_of(s)) || x > 0.0;
  endfunction

  function automatic logic winner_b(input int s, input real x);
    return !(x > -toff_of(s) && x < toff_of(s)) && x > 0.0;
  endfunction

  function automatic real abs(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // ones of the word: the transition from 15 to 16 ones sits at the line offset
  function automatic int ones_of(input real tout);
    real u = tout - LINE_OFFSET;
    real edge_at = 0.0;
    int  n = 0;
    if (u >= 0.0) begin
      for (int k = 0; k < 16; k++) begin
        edge_at += (k % 2 == 0) ? TAP_EVEN : TAP_ODD;
        if (edge_at <= u) n++;
      end
      return 16 + n;
    end
    for (int k = 0; k < 15; k++) begin
      edge_at += (k % 2 == 0) ? TAP_ODD : TAP_EVEN;
      if (edge_at < -u) n++;
    end
    return 15 - n;
  endfunction

  function automatic logic [31:0] thermometer(input int ones);
    return ones <= 0 ? 32'h0 : ones >= 32 ? 32'hffff_ffff : 32'hffff_ffff >> (32 - ones);
  endfunction

  // launches
  real  skew;
  real  tout;
  logic a;
  logic b;

  always @(posedge LAUNCH) begin
    if (SEL_CAL && ARM) begin
      skew = COM ? COM_SKEW : skew_of(CAL_CODE);
      skew = skew + INPUT_OFFSET + JITTER * $dist_normal(seed, 0, 100000) / 100000.0;
      tout = law(SETA + SETB, skew);
      a    = winner_a(SETA + SETB, skew);
      b    = winner_b(SETA + SETB, skew);
      launches++;
      #1500;
      if (ARM) begin
        Q    = thermometer(ones_of(tout));
        WINA = a;
        WINB = b;
        DONE = 1'b1;
      end
    end
  end

  always @(negedge ARM) begin
    #400;
    DONE = 1'b0;
    Q    = 32'h0;
    WINA = 1'b0;
    WINB = 1'b0;
  end

  // rings with a prescaler of 32 that starts at a random phase
  real line_period;
  real path_period;

  always @(posedge RING8 or posedge RING16) begin
    line_period = 2.0 * ((RING16 ? 16.0 : 8.0) * stage() + CLOSURE);
    #(line_period * ($dist_uniform(seed, 0, 15)));
    while (RING8 || RING16) begin
      #(16.0 * line_period);
      if (RING8 || RING16) RING_DIV = !RING_DIV;
    end
  end

  always @(posedge RINGP or posedge RINGF) begin
    path_period = 2.0 * ((RINGF ? CAL_F : path_p(CAL_CODE)) + PATH_CLOSURE);
    #(path_period * ($dist_uniform(seed, 0, 15)));
    while (RINGP || RINGF) begin
      #(16.0 * path_period);
      if (RINGP || RINGF) CAL_DIV = !CAL_DIV;
    end
  end

endmodule
