`timescale 1ps / 1fs

module lanta_cal_tb;

  localparam real PERIOD = 10000.0;
  localparam int  WORST_CYCLES = 4_000_000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  addr = 4'h0;
  logic [15:0] wdata = 16'h0000;
  logic        we = 1'b0;

  wire [15:0] rdata;
  wire [31:0] q_word;
  wire [5:0]  code;
  wire        over;
  wire        valid;
  wire        cal_done;
  wire        cal_fail;

  always #(PERIOD / 2) clk = ~clk;

  lanta_model macro (
    .IN1      (1'b0),
    .IN2      (1'b0),
    .CLK_REF  (clk),
    .RST_N    (rst_n),
    .GAIN_SEL (2'd0),
    .ADDR     (addr),
    .WDATA    (wdata),
    .WE       (we),
    .RDATA    (rdata),
    .Q        (q_word),
    .CODE     (code),
    .OVER     (over),
    .VALID    (valid),
    .CAL_DONE (cal_done),
    .CAL_FAIL (cal_fail)
  );

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk);
    addr = address;
    #1 data = rdata;
  endtask

  function automatic int ones_of(input logic [31:0] word);
    int n = 0;
    for (int k = 0; k < 32; k++) n += word[k];
    return n;
  endfunction

  // corrected reading of a skew on the model's law, without jitter
  function automatic real corrected(input int setting, input real skew, input real offset);
    return ones_of(macro.analog.thermometer(macro.analog.chain_law(setting, skew))) - 16 - offset;
  endfunction

  // skew at which the rounded corrected reading leaves zero on the given side; a zero code that
  // reaches the end of the law's range, where the word is clipped, ends there
  function automatic real bin_edge(input int setting, input real offset, input real gain, input real side);
    real near_edge;
    real far_edge;
    real middle;
    real range_end;
    near_edge = 0.0;
    range_end = 0.999 * macro.analog.law_toff[setting];
    far_edge = side * 2.0 * macro.analog.tap_even_ps / gain;
    while ($floor(corrected(setting, far_edge, offset) + 0.5) == 0.0) begin
      if (side * far_edge >= range_end) return side * range_end;
      far_edge = 2.0 * far_edge;
      if (side * far_edge > range_end) far_edge = side * range_end;
    end
    for (int step = 0; step < 40; step++) begin
      middle = (near_edge + far_edge) / 2.0;
      if ($floor(corrected(setting, middle, offset) + 0.5) == 0.0) near_edge = middle;
      else far_edge = middle;
    end
    return (near_edge + far_edge) / 2.0;
  endfunction

  logic [15:0] data;
  real         start_time;
  int          setting;
  real         gain;
  real         offset;
  real         centre;

  initial begin
    #(3 * PERIOD);
    rst_n = 1'b1;
    start_time = $realtime;

    fork
      wait (macro.ctrl.state != macro.ctrl.CAL_QUIET && !macro.ctrl.calibrating);
      #(WORST_CYCLES * PERIOD);
    join_any
    disable fork;
    $display("calibration ms=%0.4f done=%0d fail=%0d ended=%0d", ($realtime - start_time) / 1e9,
             cal_done, cal_fail, !macro.ctrl.calibrating);

    read_register(4'h1, data);
    $display("tap ps=%0.5f rings_ps=%0.5f", data * PERIOD / 2.0 ** 23,
             (macro.analog.ring16_ps - macro.analog.ring8_ps) / 32.0);
    read_register(4'h2, data);
    $display("step ps=%0.5f", data * PERIOD / 2.0 ** 28);

    for (int t = 0; t < 4; t++) begin
      read_register(4'(4 + t), data);
      setting = data;
      read_register(4'(8 + t), data);
      gain = data / 512.0;
      read_register(4'(12 + t), data);
      offset = (data[5] ? int'(data[5:0]) - 64 : int'(data[5:0])) + $signed(data[15:8]) / 256.0;
      // the input-referred offset after calibration: the centre of the corrected zero code
      centre = (bin_edge(setting, offset, macro.analog.law_gain[setting], 1.0)
                + bin_edge(setting, offset, macro.analog.law_gain[setting], -1.0)) / 2.0;
      $display("target gain=%0d setting=%0d measured=%0.4f law=%0.4f offset_taps=%0.4f offset_register=%0d offset_ps=%0.5f",
               4 * (2 ** t), setting, gain, macro.analog.law_gain[setting], offset, data, centre);
    end
    $finish;
  end

endmodule
