`timescale 1ps / 1fs

module lanta_cal_tb;

  parameter int  RING_CYCLES = 65536;
  parameter int  SEED        = 7;
  parameter real JITTER      = 0.05;

  localparam real PERIOD = 10000.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [1:0]  gain_sel = 2'd0;
  logic [3:0]  addr = 4'h0;
  logic [15:0] wdata = 16'h0000;
  logic        we = 1'b0;

  wire [15:0] rdata;
  wire [31:0] q_word;
  wire        done;
  wire        wina;
  wire        winb;
  wire        ring_div;
  wire        cal_div;
  wire [4:0]  seta;
  wire [4:0]  setb;
  wire        sel_cal;
  wire        arm;
  wire        launch;
  wire        com;
  wire [10:0] cal_code;
  wire        ring8;
  wire        ring16;
  wire        ringp;
  wire        ringf;
  wire [5:0]  code;
  wire        over;
  wire        valid;
  wire        cal_done;
  wire        cal_fail;

  int errors = 0;
  int checks = 0;

  always #(PERIOD / 2) clk = ~clk;

  lanta_ctrl #(.RING_CYCLES(RING_CYCLES)) dut (
    .CLK_REF  (clk),
    .RST_N    (rst_n),
    .GAIN_SEL (gain_sel),
    .ADDR     (addr),
    .WDATA    (wdata),
    .WE       (we),
    .RDATA    (rdata),
    .Q        (q_word),
    .DONE     (done),
    .WINA     (wina),
    .WINB     (winb),
    .RING_DIV (ring_div),
    .CAL_DIV  (cal_div),
    .SETA     (seta),
    .SETB     (setb),
    .SEL_CAL  (sel_cal),
    .ARM      (arm),
    .LAUNCH   (launch),
    .COM      (com),
    .CAL_CODE (cal_code),
    .RING8    (ring8),
    .RING16   (ring16),
    .RINGP    (ringp),
    .RINGF    (ringf),
    .CODE     (code),
    .OVER     (over),
    .VALID    (valid),
    .CAL_DONE (cal_done),
    .CAL_FAIL (cal_fail)
  );

  analog_stand_in #(.SEED(SEED), .JITTER(JITTER)) analog (
    .SETA     (seta),
    .SETB     (setb),
    .SEL_CAL  (sel_cal),
    .ARM      (arm),
    .LAUNCH   (launch),
    .COM      (com),
    .CAL_CODE (cal_code),
    .RING8    (ring8),
    .RING16   (ring16),
    .RINGP    (ringp),
    .RINGF    (ringf),
    .Q        (q_word),
    .DONE     (done),
    .WINA     (wina),
    .WINB     (winb),
    .RING_DIV (ring_div),
    .CAL_DIV  (cal_div)
  );

  task automatic check(input string name, input logic pass, input string detail = "");
    checks++;
    if (!pass) begin
      $display("error at %0t ps: %s %s", $time, name, detail);
      errors++;
    end
  endtask

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    addr  = address;
    wdata = data;
    we    = 1'b1;
    @(negedge clk);
    we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk);
    addr = address;
    #1 data = rdata;
  endtask

  // sequence rules, checked on every clock
  int   cycles_since_reset = 0;
  int   rule_errors = 0;
  logic sel_before;
  logic [9:0] set_before;
  logic busy_before;

  always @(negedge clk) begin
    sel_before  = sel_cal;
    set_before  = {setb, seta};
    busy_before = arm || launch || dut.done;
  end

  task automatic breach(input string rule);
    rule_errors++;
    if (rule_errors <= 5) $display("error at %0t ps: %s", $time, rule);
  endtask

  always @(posedge clk) begin
    #1;
    if (rst_n) cycles_since_reset++;
    if (rst_n && (sel_cal != sel_before || {setb, seta} != set_before) && busy_before)
      breach("SEL_CAL or setting moved while ARM, LAUNCH or DONE was high");
    if (rst_n && cycles_since_reset <= 12 && (ring8 || ring16 || ringp || ringf || launch || arm))
      breach("ring or launch in the first 12 cycles");
    if (int'(ring8) + int'(ring16) + int'(ringp) + int'(ringf) > 1)
      breach("two rings at once");
    if ((ring8 || ring16 || ringp || ringf) && (launch || arm || !sel_cal))
      breach("launch, ARM or measure mode during a ring");
    if (dut.state > dut.CAL_QUIET && !sel_cal)
      breach("SEL_CAL low in the calibration");
  end

  always @(posedge launch)
    if (!arm) breach("LAUNCH rose while ARM was low");

  function automatic real relative(input real actual, input real expected);
    return (actual - expected) / expected;
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // mean ones - 16 of the common edge at setting s, over the jitter
  function automatic real expected_offset(input int s);
    int  draw_seed;
    real total;
    real skew;
    draw_seed = 11;
    total = 0.0;
    for (int i = 0; i < 4000; i++) begin
      skew = analog.COM_SKEW + analog.INPUT_OFFSET
             + analog.JITTER * $dist_normal(draw_seed, 0, 100000) / 100000.0;
      total += analog.ones_of(analog.law(s, skew)) - 16;
    end
    return total / 4000.0;
  endfunction

  logic [15:0] data;
  real         start_time;
  real         tap_ps;
  real         path_ps;
  real         gain_read;
  real         law_gain;
  real         offset_read;
  real         offset_expected;
  int          kept [4];
  real         target;

  initial begin
    #(3 * PERIOD);
    rst_n = 1'b1;
    start_time = $realtime;

    // calibration from reset release
    @(negedge clk);
    fork
      wait (!dut.calibrating);
      #(100.0 * 1e9);
    join_any
    disable fork;
    $display("calibration time %0.3f ms at %0.0f MHz, %0d launches", ($realtime - start_time) / 1e9,
             1e6 / PERIOD, analog.launches);
    @(negedge clk);
    check("CAL_DONE", cal_done === 1'b1);
    check("CAL_FAIL", cal_fail === 1'b0);

    read_register(4'h1, data);
    tap_ps = data * PERIOD / 2.0 ** 23;
    check("TAP", magnitude(relative(tap_ps, analog.stage() / 2.0)) < 0.005,
          $sformatf("%0.3f ps, expected %0.3f", tap_ps, analog.stage() / 2.0));
    // a bit's weight is half the difference of two counts, each good to one divided period
    read_register(4'h2, data);
    path_ps = 2.0 * (analog.CAL_P + analog.PATH_CLOSURE);
    check("STEP", magnitude(data * PERIOD / 2.0 ** 28 - analog.weight[4])
                  <= path_ps * path_ps * 32.0 / (RING_CYCLES * PERIOD),
          $sformatf("%0.4f ps, expected %0.4f", data * PERIOD / 2.0 ** 28, analog.weight[4]));

    for (int t = 0; t < 4; t++) begin
      target = 4.0 * (2 ** t);
      read_register(4'(4 + t), data);
      kept[t] = data;
      law_gain = analog.gain_of(kept[t]);
      read_register(4'(8 + t), data);
      gain_read = data / 512.0;
      read_register(4'(12 + t), data);
      offset_read = $signed(data[5:0]) + $signed(data[15:8]) / 256.0;
      offset_expected = expected_offset(kept[t]);
      $display("target %0d: setting %0d, gain %0.3f (law %0.3f), offset %0.3f taps (expected %0.3f)",
               int'(target), kept[t], gain_read, law_gain, offset_read, offset_expected);
      check("gain read against target", magnitude(relative(gain_read, target)) < 0.05);
      check("law gain against target", magnitude(relative(law_gain, target)) < 0.05);
      check("gain read against law", magnitude(relative(gain_read, law_gain)) < 0.05);
      check("offset", magnitude(offset_read - offset_expected) < 0.2);
      if (t > 0) check("settings rise with the target", kept[t] > kept[t - 1]);
    end

    // measure mode follows, then a restart that an offset step ends during the rings
    wait (!sel_cal);
    check("measure mode", dut.state == dut.MEASURING);
    write_register(4'h0, 16'h0002);
    @(negedge clk);
    check("CAL_DONE cleared by a restart", cal_done === 1'b0);
    wait (ringp);
    write_register(4'h0, 16'h0001);
    check("rings stopped by an offset step", !(ring8 || ring16 || ringp || ringf));
    wait (cal_done || cal_fail);
    @(negedge clk);
    check("offset step after the restart", cal_done === 1'b1 && cal_fail === 1'b0);
    check("offset step launches with COM", dut.offset_mode === 1'b1);
    wait (!sel_cal);

    check("sequence rules", rule_errors == 0, $sformatf("%0d breaches", rule_errors));
    $display("failures = %0d", errors);
    $display("checks = %0d", checks);
    if (errors != 0) $fatal(1, "lanta_cal_tb: %0d errors", errors);
    $finish;
  end

endmodule
