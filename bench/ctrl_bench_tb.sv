`timescale 1ps / 1fs

module ctrl_bench_tb;

  localparam real PERIOD  = 10000.0;
  localparam int  WORST_CYCLES = 4_000_000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        in1 = 1'b0;
  logic        in2 = 1'b0;
  logic [1:0]  gain_sel = 2'd0;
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

  int failures = 0;
  int checks = 0;

  always #(PERIOD / 2) clk = ~clk;

  lanta_model #(.SEED(3)) macro (
    .IN1      (in1),
    .IN2      (in2),
    .CLK_REF  (clk),
    .RST_N    (rst_n),
    .GAIN_SEL (gain_sel),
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

  task automatic check(input string name, input bit pass, input string detail = "");
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %0.1f ns: %s %s", $realtime / 1000.0, name, detail);
    end
  endtask

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic bit near(input real actual, input real expected, input real fraction);
    return magnitude(actual - expected) <= fraction * magnitude(expected);
  endfunction

  function automatic int signed6(input logic [5:0] value);
    return value[5] ? int'(value) - 64 : int'(value);
  endfunction

  function automatic int ones_of(input logic [31:0] word);
    int n = 0;
    for (int k = 0; k < 32; k++) n += word[k];
    return n;
  endfunction

  // register port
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

  // sequence rules of the controller, checked on every clock
  int   breaches = 0;
  int   cycles_since_reset = 0;
  logic sel_before;
  logic [9:0] set_before;
  logic busy_before;

  task automatic breach(input string rule);
    breaches++;
    if (breaches <= 5) $display("FAIL at %0.1f ns: %s", $realtime / 1000.0, rule);
  endtask

  always @(negedge clk) begin
    sel_before  = macro.sel_cal;
    set_before  = {macro.setb, macro.seta};
    busy_before = macro.arm || macro.launch || macro.ctrl.done;
  end

  always @(posedge clk) begin
    #1;
    if (rst_n) cycles_since_reset++;
    if (rst_n && (macro.sel_cal != sel_before || {macro.setb, macro.seta} != set_before) && busy_before)
      breach("SEL_CAL or a setting moved while ARM, LAUNCH or DONE was high");
    if (int'(macro.ring8) + int'(macro.ring16) + int'(macro.ringp) + int'(macro.ringf) > 1)
      breach("two rings at once");
    if ((macro.ring8 || macro.ring16 || macro.ringp || macro.ringf)
        && (macro.launch || macro.arm || !macro.sel_cal))
      breach("a launch, ARM or measure mode during a ring");
    if (macro.ctrl.state > macro.ctrl.CAL_QUIET && !macro.sel_cal)
      breach("SEL_CAL low in the calibration");
  end

  always @(posedge macro.launch)
    if (!macro.arm) breach("LAUNCH rose while ARM was low");

  // expected values from the parameter file
  function automatic real mean_tap;
    return (macro.analog.ring16_ps - macro.analog.ring8_ps) / 32.0;
  endfunction

  function automatic int closest_setting(input real target);
    int best = 0;
    for (int s = 1; s < 63; s++)
      if (magnitude(macro.analog.law_gain[s] - target) < magnitude(macro.analog.law_gain[best] - target))
        best = s;
    return best;
  endfunction

  // mean ones - 16 of the common edge over the jitter
  function automatic real expected_offset(input int s);
    int  draw_seed;
    real total;
    real skew;
    draw_seed = 5;
    total = 0.0;
    for (int i = 0; i < 2000; i++) begin
      skew = -macro.analog.cal_com_ps
             + macro.analog.jitter_ps * $dist_normal(draw_seed, 0, 100000) / 100000.0;
      total += ones_of(macro.analog.thermometer(macro.analog.chain_law(s, skew))) - 16;
    end
    return total / 2000.0;
  endfunction

  // CODE of a skew without jitter: ones - 16 - offset, rounded half up
  function automatic int expected_code(input int s, input real skew, input real offset);
    int ones;
    ones = ones_of(macro.analog.thermometer(macro.analog.chain_law(s, skew)));
    return $floor(ones - 16 - offset + 0.5);
  endfunction

  // one pair of edges into an armed macro, IN1 first for a positive skew
  task automatic pair(input real skew);
    int guard;
    guard = 0;
    while (!(macro.arm && !macro.ctrl.done && macro.ctrl.state == macro.ctrl.MEASURING) && guard < 1000) begin
      @(negedge clk);
      guard++;
    end
    #2000;
    if (skew >= 0.0) begin
      in1 = 1'b1;
      #(skew) in2 = 1'b1;
    end else begin
      in2 = 1'b1;
      #(-skew) in1 = 1'b1;
    end
    #3000;
    in1 = 1'b0;
    in2 = 1'b0;
    guard = 0;
    while (macro.arm && guard < 1000) begin
      @(negedge clk);
      guard++;
    end
    @(negedge clk);
  endtask

  logic [15:0] data;
  real         start_time;
  real         calibration_ms;
  real         target;
  real         law;
  real         gain_read;
  real         offset_read;
  real         offset_expected;
  real         skew;
  int          kept [4];
  real         offset_taps [4];  // expected from the model
  logic [15:0] saved [16];
  int          launches_before;
  int          observed_sum;

  initial begin
    // reset
    #(3 * PERIOD);
    check("SEL_CAL in reset", macro.sel_cal === 1'b1);
    check("rings and LAUNCH in reset",
          {macro.ring8, macro.ring16, macro.ringp, macro.ringf, macro.launch, macro.arm} === 6'b0);
    check("CAL_DONE, CAL_FAIL and VALID in reset", {cal_done, cal_fail, valid} === 3'b0);
    rst_n = 1'b1;
    start_time = $realtime;

    // quiet phase
    for (int i = 0; i < 12; i++) begin
      @(negedge clk);
      check($sformatf("quiet cycle %0d", i),
            macro.sel_cal && {macro.ring8, macro.ring16, macro.ringp, macro.ringf, macro.launch,
                              macro.arm} == 6'b0);
    end

    // full calibration
    fork
      wait (macro.ctrl.state != macro.ctrl.CAL_QUIET && !macro.ctrl.calibrating);
      #(WORST_CYCLES * PERIOD);
    join_any
    disable fork;
    calibration_ms = ($realtime - start_time) / 1e9;
    $display("calibration: %0.3f ms at 100 MHz, %0d launches", calibration_ms, macro.analog.launches);
    check("calibration ends", !macro.ctrl.calibrating);
    check("CAL_DONE", cal_done === 1'b1);
    check("CAL_FAIL", cal_fail === 1'b0);

    read_register(4'h1, data);
    check("TAP against the rings of the parameter file",
          near(data * PERIOD / 2.0 ** 23, mean_tap(), 0.005),
          $sformatf("%0.3f ps against %0.3f ps", data * PERIOD / 2.0 ** 23, mean_tap()));
    $display("tap: %0.3f ps (parameter file %0.3f ps)", data * PERIOD / 2.0 ** 23, mean_tap());
    read_register(4'h2, data);
    check("STEP against cal_bit 4", near(data * PERIOD / 2.0 ** 28, macro.analog.cal_bit_ps[4], 0.05),
          $sformatf("%0.4f ps against %0.4f ps", data * PERIOD / 2.0 ** 28, macro.analog.cal_bit_ps[4]));
    $display("step: %0.4f ps (parameter file %0.4f ps)", data * PERIOD / 2.0 ** 28,
             macro.analog.cal_bit_ps[4]);

    for (int t = 0; t < 4; t++) begin
      target = 4.0 * (2 ** t);
      read_register(4'(4 + t), data);
      kept[t] = data;
      law = macro.analog.law_gain[kept[t]];
      read_register(4'(8 + t), data);
      gain_read = data / 512.0;
      read_register(4'(12 + t), data);
      offset_read = signed6(data[5:0]) + $signed(data[15:8]) / 256.0;
      offset_expected = expected_offset(kept[t]);
      offset_taps[t] = offset_expected;
      $display("target %0d: setting %0d (closest %0d), gain %0.3f, law %0.3f, offset %0.3f taps (expected %0.3f)",
               int'(target), kept[t], closest_setting(target), gain_read, law, offset_read,
               offset_expected);
      check($sformatf("gain %0d of the law at the kept setting", int'(target)), near(law, target, 0.05));
      check($sformatf("gain %0d read back", int'(target)), near(gain_read, target, 0.05));
      check($sformatf("gain %0d setting next to the closest", int'(target)),
            kept[t] - closest_setting(target) <= 1 && closest_setting(target) - kept[t] <= 1);
      check($sformatf("offset at gain %0d", int'(target)), magnitude(offset_read - offset_expected) < 0.15,
            $sformatf("%0.3f against %0.3f taps", offset_read, offset_expected));
      if (t > 0) check("settings rise with the target", kept[t] > kept[t - 1]);
    end
    check("sequence rules in the calibration", breaches == 0, $sformatf("%0d breaches", breaches));

    // register port: patterns in, read back, the results restored
    for (int a = 1; a < 16; a++)
      if (a != 3) read_register(4'(a), saved[a]);
    for (int a = 1; a < 16; a++) begin
      if (a == 3) continue;
      write_register(4'(a), 16'h5a00 + 16'(a));
      read_register(4'(a), data);
      if (a >= 4 && a < 8)
        check($sformatf("register %0d pattern", a), data == 16'(6'h00 + a));
      else if (a >= 12)
        check($sformatf("register %0d pattern", a), data == 16'h5a00 + 16'(a));
      else
        check($sformatf("register %0d pattern", a), data == 16'h5a00 + 16'(a));
    end
    write_register(4'h5, 16'h003f);
    read_register(4'h5, data);
    check("setting 63 is stored as 62", data == 16'd62);
    write_register(4'hd, 16'h80e0);
    read_register(4'hd, data);
    check("negative offset with a remainder", data == 16'h80e0);
    for (int a = 1; a < 16; a++)
      if (a != 3) write_register(4'(a), saved[a]);
    for (int a = 4; a < 16; a++) begin
      read_register(4'(a), data);
      check($sformatf("register %0d restored", a), data == saved[a]);
    end

    // measure mode at each target: VALID after the change, readings against the law, OVER at both ends
    for (int t = 0; t < 4; t++) begin
      target = 4.0 * (2 ** t);
      gain_sel = 2'(t);
      if (t > 0) begin
        repeat (4) @(negedge clk);
        check($sformatf("VALID low after GAIN_SEL %0d", t), valid === 1'b0);
      end
      wait (macro.ctrl.state == macro.ctrl.MEASURING);
      check($sformatf("setting of target %0d in the banks", t),
            int'(macro.seta) == kept[t] / 2 && int'(macro.setb) == (kept[t] + 1) / 2);
      pair(0.0);
      check($sformatf("first reading at target %0d discarded", t), valid === 1'b0);
      for (int k = -3; k <= 3; k++) begin
        skew = k * 12.0 / target;
        pair(skew);
        check($sformatf("VALID at %0.3f ps, gain %0d", skew, int'(target)), valid === 1'b1);
        check($sformatf("OVER at %0.3f ps, gain %0d", skew, int'(target)), over === 1'b0);
        check($sformatf("CODE at %0.3f ps, gain %0d", skew, int'(target)),
              signed6(code) - expected_code(kept[t], skew, offset_taps[t]) <= 1
              && expected_code(kept[t], skew, offset_taps[t]) - signed6(code) <= 1,
              $sformatf("%0d against %0d", signed6(code), expected_code(kept[t], skew, offset_taps[t])));
      end
      pair(50.0);
      check($sformatf("OVER at +50 ps, gain %0d", int'(target)), over === 1'b1 && signed6(code) == 31);
      pair(-50.0);
      check($sformatf("OVER at -50 ps, gain %0d", int'(target)), over === 1'b1 && signed6(code) == -32);
    end

    // RAW shows the last word in two halves
    pair(0.0);
    read_register(4'h3, data);
    check("RAW low half", data == macro.ctrl.raw_word[15:0]);
    write_register(4'h0, 16'h0008);
    read_register(4'h3, data);
    check("RAW high half", data == macro.ctrl.raw_word[31:16]);
    write_register(4'h0, 16'h0000);

    // offset step at gain 32: four launches with COM high, their rounded mean stored
    launches_before = macro.analog.launches;
    observed_sum = 0;
    write_register(4'h0, 16'h0001);
    @(negedge clk);
    check("offset step clears CAL_DONE", cal_done === 1'b0);
    for (int i = 0; i < 4; i++) begin
      @(posedge macro.ctrl.done);
      check($sformatf("offset step launch %0d with COM", i), macro.com === 1'b1 && macro.sel_cal === 1'b1);
      #1 observed_sum += ones_of(q_word);
    end
    wait (cal_done);
    read_register(4'hf, data);
    check("offset step stores the rounded mean", signed6(data[5:0]) == (observed_sum + 2) / 4 - 16
          && data[15:8] == 8'd0,
          $sformatf("%0d against a sum of %0d", signed6(data[5:0]), observed_sum));
    check("offset step launches", macro.analog.launches - launches_before == 4);
    wait (macro.ctrl.state == macro.ctrl.MEASURING);

    // a restart, which an offset step ends during the rings
    write_register(4'h0, 16'h0002);
    @(negedge clk);
    check("restart clears CAL_DONE", cal_done === 1'b0 && macro.ctrl.calibrating);
    wait (macro.ring16);
    write_register(4'h0, 16'h0001);
    check("rings stop on the offset step", {macro.ring8, macro.ring16, macro.ringp, macro.ringf} == 4'b0);
    wait (cal_done);
    check("offset step after the restart", cal_fail === 1'b0);
    wait (macro.ctrl.state == macro.ctrl.MEASURING);

    // a restart, which measure mode ends during the rings with the stored results
    write_register(4'h0, 16'h0002);
    wait (macro.ring16);
    write_register(4'h0, 16'h0004);
    check("rings stop on measure mode", {macro.ring8, macro.ring16, macro.ringp, macro.ringf} == 4'b0);
    wait (macro.ctrl.state == macro.ctrl.MEASURING);
    check("measure mode after an ended calibration", cal_done === 1'b0 && !macro.ctrl.calibrating
          && macro.com === 1'b0);
    check("stored setting in the banks after an ended calibration",
          int'(macro.seta) == kept[3] / 2 && int'(macro.setb) == (kept[3] + 1) / 2);

    // a part whose chain adds 20 ps at the line, about 0.7 tap, recalibrated with CONTROL bit 1
    for (int s = 0; s < 63; s++) macro.analog.law_offset[s] += 20.0;
    write_register(4'h0, 16'h0002);
    fork
      wait (cal_done || (cal_fail && !macro.ctrl.calibrating));
      #(WORST_CYCLES * PERIOD);
    join_any
    disable fork;
    check("CAL_DONE with an output offset", cal_done === 1'b1 && cal_fail === 1'b0);
    for (int t = 0; t < 4; t++) begin
      target = 4.0 * (2 ** t);
      read_register(4'(4 + t), data);
      kept[t] = data;
      read_register(4'(8 + t), data);
      check($sformatf("gain %0d with an output offset", int'(target)), near(data / 512.0, target, 0.05));
      read_register(4'(12 + t), data);
      offset_read = signed6(data[5:0]) + $signed(data[15:8]) / 256.0;
      offset_expected = expected_offset(kept[t]);
      offset_taps[t] = offset_expected;
      $display("offset part, target %0d: setting %0d, offset %0.3f taps (expected %0.3f)", int'(target),
               kept[t], offset_read, offset_expected);
      check($sformatf("offset at gain %0d with an output offset", int'(target)),
            magnitude(offset_read - offset_expected) < 0.15,
            $sformatf("%0.3f against %0.3f taps", offset_read, offset_expected));
    end
    for (int t = 0; t < 4; t++) begin
      target = 4.0 * (2 ** t);
      gain_sel = 2'(t);
      repeat (4) @(negedge clk);
      wait (macro.ctrl.state == macro.ctrl.MEASURING);
      pair(0.0);
      for (int k = -1; k <= 1; k++) begin
        skew = k * 12.0 / target;
        pair(skew);
        check($sformatf("CODE at %0.3f ps, gain %0d, with an output offset", skew, int'(target)),
              valid === 1'b1 && over === 1'b0
              && signed6(code) - expected_code(kept[t], skew, offset_taps[t]) <= 1
              && expected_code(kept[t], skew, offset_taps[t]) - signed6(code) <= 1,
              $sformatf("%0d against %0d", signed6(code), expected_code(kept[t], skew, offset_taps[t])));
      end
    end
    check("sequence rules", breaches == 0, $sformatf("%0d breaches", breaches));

    $display("calibration_ms = %0.3f", calibration_ms);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
