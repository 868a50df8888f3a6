`timescale 1ps/1fs

// a launch at zero skew is a real #0
/* verilator lint_off ZERODLY */

module lanta_model_tb;

  // analog blocks alone
  logic        in1 = 1'b0;
  logic        in2 = 1'b0;
  logic [4:0]  seta = 5'd0;
  logic [4:0]  setb = 5'd0;
  logic        sel_cal = 1'b0;
  logic        arm = 1'b0;
  logic        launch = 1'b0;
  logic        com = 1'b0;
  logic [10:0] cal_code = 11'h408;
  logic        ring8 = 1'b0;
  logic        ring16 = 1'b0;
  logic        ringp = 1'b0;
  logic        ringf = 1'b0;
  wire  [31:0] q;
  wire         done;
  wire         wina;
  wire         winb;
  wire         ring_div;
  wire         cal_div;

  lanta_analog block (
    .IN1      (in1),
    .IN2      (in2),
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
    .Q        (q),
    .DONE     (done),
    .WINA     (wina),
    .WINB     (winb),
    .RING_DIV (ring_div),
    .CAL_DIV  (cal_div)
  );

  // whole macro with the controller
  logic        macro_in1 = 1'b0;
  logic        macro_in2 = 1'b0;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [1:0]  gain_sel = 2'd0;
  logic [3:0]  addr = 4'h0;
  logic [15:0] wdata = 16'h0000;
  logic        we = 1'b0;
  wire  [15:0] rdata;
  wire  [31:0] macro_q;
  wire  [5:0]  code;
  wire         over;
  wire         valid;
  wire         cal_done;
  wire         cal_fail;

  lanta_model macro (
    .IN1      (macro_in1),
    .IN2      (macro_in2),
    .CLK_REF  (clk),
    .RST_N    (rst_n),
    .GAIN_SEL (gain_sel),
    .ADDR     (addr),
    .WDATA    (wdata),
    .WE       (we),
    .RDATA    (rdata),
    .Q        (macro_q),
    .CODE     (code),
    .OVER     (over),
    .VALID    (valid),
    .CAL_DONE (cal_done),
    .CAL_FAIL (cal_fail)
  );

  int  checks = 0;
  int  errors = 0;
  real sigma = -1.0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) errors++;
    $display("%s: %s", ok ? "pass" : "FAIL", what);
  endtask

  function automatic int ones(input logic [31:0] word);
    int count;
    count = 0;
    for (int k = 0; k < 32; k++)
      count += int'(word[k]);
    return count;
  endfunction

  function automatic bit near(input real value, input real target, input real tolerance);
    return value - target <= tolerance && target - value <= tolerance;
  endfunction

  // one launch through IN1 and IN2, positive skew means IN1 first
  task automatic launch_skew(input int setting, input real skew);
    seta = 5'(setting / 2);
    setb = 5'((setting + 1) / 2);
    sel_cal = 1'b0;
    #1000 arm = 1'b1;
    #1000;
    if (skew >= 0.0) begin
      in1 = 1'b1;
      #(skew) in2 = 1'b1;
    end else begin
      in2 = 1'b1;
      #(-skew) in1 = 1'b1;
    end
    #5000;
  endtask

  task automatic release_inputs;
    arm = 1'b0;
    in1 = 1'b0;
    in2 = 1'b0;
    #1000;
  endtask

  // a launch whose word and winners are typed in from the hand-made parameter file
  task automatic expect_launch(input int setting, input real skew, input int count,
                               input logic expect_a, input logic expect_b, input real output_ps);
    launch_skew(setting, skew);
    check(done === 1'b1 && ones(q) == count && q == (count == 0 ? 32'd0 : 32'hffffffff >> (32 - count)),
          $sformatf("setting %0d, %0.2f ps reads %0d ones (expected %0d)", setting, skew, ones(q), count));
    check(wina === expect_a && winb === expect_b,
          $sformatf("setting %0d, %0.2f ps gives WINA %b WINB %b (expected %b %b)",
                    setting, skew, wina, winb, expect_a, expect_b));
    if (sigma == 0.0)
      check(near(block.output_skew, output_ps, 0.01),
            $sformatf("setting %0d, %0.2f ps gives dTout %0.4f ps (expected %0.4f)",
                      setting, skew, block.output_skew, output_ps));
    release_inputs;
    check(done === 1'b0, "DONE falls with ARM");
  endtask

  // law 21: A 8.4247, B 0.2984, TOFF 24.9194; law 62: A 42, B 0.1, TOFF 15
  // taps 28.0 and 27.6 ps, line_offset_ps 2.0, line thresholds +-14.0, +-41.6, +-69.6 ps and so on
  task automatic test_launch;
    expect_launch(21, 10.0, 19, 1'b0, 1'b1, 89.5622);
    expect_launch(21, -10.0, 13, 1'b0, 1'b1, -88.9654);
    expect_launch(21, 0.0, 16, 1'b0, 1'b1, 0.2984);
    expect_launch(62, 5.0, 24, 1'b0, 1'b1, 218.4414);
    expect_launch(62, -5.0, 8, 1'b0, 1'b1, -218.2414);
    expect_launch(62, 14.9, 32, 1'b0, 1'b1, 446.8);
  endtask

  task automatic test_foldback;
    expect_launch(62, 60.0, 22, 1'b1, 1'b1, 161.0101);
    expect_launch(62, -60.0, 10, 1'b0, 1'b0, -160.8101);
    expect_launch(62, 16.0, 32, 1'b1, 1'b1, 446.8);
    expect_launch(0, 100.0, 17, 1'b1, 1'b1, 34.7567);
    expect_launch(0, -100.0, 15, 1'b0, 1'b0, -33.9567);
  endtask

  // RING_DIV and CAL_DIV against 32 ring periods from the parameter file
  task automatic measure_divider(input string name, input int which, input real ring_ps);
    real enabled;
    real edges [3];
    enabled = $realtime;
    for (int i = 0; i < 3; i++) begin
      if (which == 0) @(ring_div);
      else @(cal_div);
      edges[i] = $realtime;
    end
    check(edges[0] - enabled <= 3.0 * ring_ps,
          $sformatf("%s first edge %0.1f ps after the enable (ring %0.3f ps)", name, edges[0] - enabled, ring_ps));
    check(near(edges[2] - edges[0], 32.0 * ring_ps, 0.01),
          $sformatf("%s period %0.3f ps (expected %0.3f)", name, edges[2] - edges[0], 32.0 * ring_ps));
  endtask

  task automatic test_rings;
    #1000 ring8 = 1'b1;
    measure_divider("RING_DIV, 8 stages", 0, 960.0);
    ring8 = 1'b0;
    #1000 ring16 = 1'b1;
    measure_divider("RING_DIV, 16 stages", 0, 1850.0);
    ring16 = 1'b0;
    #1000 ringf = 1'b1;
    measure_divider("CAL_DIV, path F", 1, 371.0);
    ringf = 1'b0;

    // path P ring: calring_p_ps + 2 (delay(C) - delay(0x408))
    cal_code = 11'h408;
    #1000 ringp = 1'b1;
    measure_divider("CAL_DIV, path P at 0x408", 1, 370.2);
    ringp = 1'b0;
    cal_code = 11'h000;
    #1000 ringp = 1'b1;
    measure_divider("CAL_DIV, path P at 0x000", 1, 370.2 - 2.0 * 16.081);
    ringp = 1'b0;
    cal_code = 11'h7ff;
    #1000 ringp = 1'b1;
    measure_divider("CAL_DIV, path P at 0x7ff", 1, 370.2 + 2.0 * 15.871);
    ringp = 1'b0;
  endtask

  // skew at the amplifier input through paths P and F, and the COM edge
  task automatic calibration_launch(input logic [10:0] code, input logic common, input real expected);
    sel_cal = 1'b1;
    cal_code = code;
    com = common;
    seta = 5'd10;
    setb = 5'd11;
    #1000 arm = 1'b1;
    #1000 launch = 1'b1;
    #5000;
    check(done === 1'b1 && near(block.input_skew, expected, 0.002),
          $sformatf("CAL_CODE 0x%03h COM %b gives dTin %0.4f ps (expected %0.4f)",
                    code, common, block.input_skew, expected));
    launch = 1'b0;
    arm = 1'b0;
    #2000;
  endtask

  // cal_f_ps 182.4, cal_p_ps 181.9, cal_com_ps 0.3; bits 10 and 3 weigh 15.96 and 0.121 ps,
  // and the bits clear at mid-code add up to 15.871 ps
  task automatic test_path_p;
    calibration_launch(11'h408, 1'b0, 0.5);
    calibration_launch(11'h000, 1'b0, 0.5 + 16.081);
    calibration_launch(11'h7ff, 1'b0, 0.5 - 15.871);
    calibration_launch(11'h408, 1'b1, -0.3);
  endtask

  // dTin spread over repeated launches, printed for comparison between runs and simulators
  localparam int LAUNCHES = 200;

  task automatic test_jitter;
    real sum;
    real square;
    real deviation;
    real mean;
    real rms;
    real first [3];
    sum = 0.0;
    square = 0.0;
    for (int i = 0; i < LAUNCHES; i++) begin
      launch_skew(21, 2.0);
      deviation = block.input_skew - 2.0;
      if (i < 3) first[i] = deviation;
      sum += deviation;
      square += deviation * deviation;
      release_inputs;
    end
    mean = sum / LAUNCHES;
    rms = $sqrt(square / LAUNCHES);
    $display("jitter digest: launches %0d mean %0.9f rms %0.9f first %0.9f %0.9f %0.9f",
             block.launches, mean, rms, first[0], first[1], first[2]);
    if (sigma == 0.0)
      check(rms == 0.0, "no spread without jitter");
    else begin
      check(rms > 0.8 * sigma && rms < 1.2 * sigma,
            $sformatf("rms %0.4f ps against sigma %0.4f ps", rms, sigma));
      check(near(mean, 0.0, 5.0 * sigma / $sqrt(LAUNCHES)), $sformatf("mean %0.4f ps", mean));
    end
  endtask

  // register port
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    addr = address;
    wdata = data;
    we = 1'b1;
    @(negedge clk);
    we = 1'b0;
  endtask

  task automatic test_macro;
    int cycles;
    fork
      forever #5000 clk = !clk;
    join_none
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // setting 2 for gain 4: A 4.0016, B 0.3903, TOFF 29.5161, so 5 ps gives dTout 20.59 ps
    write_register(4'h4, 16'd2);
    write_register(4'h0, 16'h0001);
    cycles = 0;
    while (!cal_done && !cal_fail && cycles < 2000) begin
      @(posedge clk);
      cycles++;
    end
    addr = 4'hc;
    #1;
    check(cal_done === 1'b1 && cal_fail === 1'b0,
          $sformatf("offset step done after %0d cycles, stored offset %0d taps", cycles, $signed(rdata)));
    check(rdata == 16'd0, "offset from the COM edge rounds to 0 taps");

    write_register(4'h0, 16'h0004);
    cycles = 0;
    while (!valid && cycles < 10) begin
      #100000 macro_in1 = 1'b1;
      #5 macro_in2 = 1'b1;
      #2000;
      macro_in1 = 1'b0;
      macro_in2 = 1'b0;
      cycles++;
    end
    repeat (4) @(posedge clk);
    $display("macro: 5 ps at setting 2 reads CODE %0d, OVER %b, VALID %b, %0d ones after %0d pairs",
             $signed(code), over, valid, ones(macro_q), cycles);
    check(valid === 1'b1 && code == 6'd1 && over === 1'b0 && ones(macro_q) == 17,
          "5 ps at gain 4 reads CODE 1 without OVER");
  endtask

  string test;

  initial begin
    if (!$value$plusargs("test=%s", test)) test = "load";
    void'($value$plusargs("sigma=%f", sigma));
    wait (block.loaded && macro.analog.loaded);

    if (test == "load") check(1'b1, "parameter file read");
    else if (test == "launch") test_launch;
    else if (test == "foldback") test_foldback;
    else if (test == "rings") test_rings;
    else if (test == "path_p") test_path_p;
    else if (test == "jitter") test_jitter;
    else if (test == "macro") test_macro;
    else $fatal(1, "unknown test %s", test);

    $display("%s: %0d checks, %0d failed", test, checks, errors);
    if (errors != 0 || checks == 0)
      $fatal(1, "%s failed", test);
    $finish;
  end

  initial begin
    #50_000_000;
    $fatal(1, "time-out");
  end

endmodule
