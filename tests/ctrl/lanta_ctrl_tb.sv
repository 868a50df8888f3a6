`timescale 1ns / 1ps

module lanta_ctrl_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [1:0]  gain_sel = 2'd0;
  logic [3:0]  addr = 4'h0;
  logic [15:0] wdata = 16'h0000;
  logic        we = 1'b0;
  logic [31:0] q_word = 32'h0000_0000;
  logic        wina = 1'b1;
  logic        winb = 1'b0;
  logic        hit = 1'b0;
  logic        line_done = 1'b0;
  logic        respond = 1'b1;

  wire [15:0] rdata;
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
  wire        done;

  int errors = 0;
  int launches = 0;
  int pattern [4];

  always #10 clk = ~clk;

  // stand-in for the buffers, amplifier and delay line: an armed pair holds its edges, and
  // DONE stays high until ARM falls
  assign done = line_done || hit;

  function automatic logic [31:0] thermometer(input int ones);
    return ones == 0 ? 32'h0000_0000 : 32'hffff_ffff >> (32 - ones);
  endfunction

  always @(posedge launch) begin
    if (!arm) begin
      $display("error at %0t: LAUNCH rose while ARM was low", $time);
      errors++;
    end
    q_word = thermometer(pattern[launches % 4]);
    launches++;
    if (respond) #3 line_done = 1'b1;
  end

  always @(negedge arm) #5 line_done = 1'b0;

  lanta_ctrl #(.SETTLE(100)) dut (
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
    .RING_DIV (1'b0),
    .CAL_DIV  (1'b0),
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

  // SEL_CAL and the setting may move only while ARM, LAUNCH and the synchronised DONE are low
  logic       sel_before;
  logic [9:0] set_before;
  logic       busy_before;

  always @(negedge clk) begin
    sel_before  = sel_cal;
    set_before  = {setb, seta};
    busy_before = arm || launch || dut.done;
  end

  always @(posedge clk) begin
    #1;
    if (rst_n && (sel_cal != sel_before || {setb, seta} != set_before) && busy_before) begin
      $display("error at %0t: SEL_CAL or setting moved while ARM, LAUNCH or DONE was high", $time);
      errors++;
    end
  end

  task automatic check(input string name, input int actual, input int expected);
    if (actual !== expected) begin
      $display("error at %0t: %s = %0d, expected %0d", $time, name, actual, expected);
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

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  // one pair of edges after the controller has armed the buffers
  task automatic reading(input int ones, input logic a, input logic b);
    wait (arm && !done);
    wait_cycles(3);
    q_word = thermometer(ones);
    wina   = a;
    winb   = b;
    #7 line_done = 1'b1;
    wait (!arm);
    wait (!done);
    wait_cycles(2);
  endtask

  function automatic int signed6(input logic [5:0] value);
    return value[5] ? int'(value) - 64 : int'(value);
  endfunction

  task automatic reads(input int ones, input logic a, input logic b, input string name,
                       input int expected_code, input int expected_over);
    reading(ones, a, b);
    check(name, signed6(code), expected_code);
    check("OVER", over, expected_over);
  endtask

  function automatic int signed16(input logic [15:0] value);
    return value[15] ? int'(value) - 65536 : int'(value);
  endfunction

  logic [15:0] data;
  int          settle_cycles;

  initial begin
    pattern = '{18, 18, 18, 18};

    // reset state
    wait_cycles(4);
    check("SEL_CAL", sel_cal, 1);
    check("ARM", arm, 0);
    check("LAUNCH", launch, 0);
    check("COM", com, 0);
    check("CAL_CODE", cal_code, 'h408);
    check("rings", {ring8, ring16, ringp, ringf}, 0);
    check("SETA", seta, 0);
    check("SETB", setb, 0);
    check("CODE", code, 0);
    check("OVER", over, 0);
    check("VALID", valid, 0);
    check("CAL_DONE", cal_done, 0);
    check("CAL_FAIL", cal_fail, 0);
    rst_n = 1'b1;

    // the calibration starts quietly on reset release
    for (int i = 0; i < 14; i++) begin
      @(negedge clk);
      if ({ring8, ring16, ringp, ringf, launch, arm} != 0 || !sel_cal) begin
        $display("error at %0t: ring, launch or measure mode in the quiet phase", $time);
        errors++;
      end
    end
    read_register(4'h0, data);
    check("busy in the calibration", data[0], 1);

    // register port
    write_register(4'h1, 16'h1234);
    write_register(4'h2, 16'hbeef);
    write_register(4'h5, 16'd63);
    write_register(4'hf, 16'h003d);
    read_register(4'h1, data);
    check("TAP", data, 'h1234);
    read_register(4'h2, data);
    check("STEP", data, 'hbeef);
    read_register(4'h5, data);
    check("SETTING[1] after 63", data, 62);
    read_register(4'hf, data);
    check("OFFSET[3]", signed6(data[5:0]), -3);
    check("OFFSET[3] residual", data[15:6], 'h003);
    write_register(4'he, 16'hc005);
    read_register(4'he, data);
    check("OFFSET[2] with a residual", data, 'hc005);
    read_register(4'h8, data);
    check("GAIN[0]", data, 'h0800);
    read_register(4'hb, data);
    check("GAIN[3]", data, 'h4000);
    read_register(4'h0, data);
    check("STATUS in the calibration", data, 1);
    check("rings without RING_DIV", {ring8, ring16, ringp, ringf}, 4'b0100);

    // offset step at target 0, which ends the calibration
    write_register(4'h4, 16'd5);
    launches = 0;
    write_register(4'h0, 16'h0001);
    wait_cycles(3);
    check("SEL_CAL in offset step", sel_cal, 1);
    check("ARM in offset step", arm, 1);
    check("COM in offset step", com, 1);
    check("SETA", seta, 2);
    check("SETB", setb, 3);
    read_register(4'h0, data);
    check("busy", data[0], 1);
    write_register(4'h0, 16'h0004);
    settle_cycles = 0;
    while (!launch) begin
      @(negedge clk);
      settle_cycles++;
    end
    check("cycles from setting to LAUNCH", settle_cycles, 96);
    wait (cal_done);
    check("launches", launches, 4);
    wait_cycles(2);
    check("SEL_CAL in measure mode", sel_cal, 0);
    wait_cycles(1);
    check("ARM in measure mode", arm, 1);
    check("COM in measure mode", com, 0);
    check("VALID before readings", valid, 0);
    read_register(4'hc, data);
    check("OFFSET[0]", signed16(data), 2);
    check("rings after the offset step", {ring8, ring16, ringp, ringf}, 0);

    // readings, CODE = ones - 16 - OFFSET
    reading(24, 1'b1, 1'b0);
    check("VALID after the first reading", valid, 0);
    check("CODE held over the first reading", code, 0);
    wait_cycles(3);
    check("ARM re-armed", arm, 1);
    reads(24, 1'b1, 1'b0, "CODE", 6, 0);
    check("VALID", valid, 1);
    reads(1, 1'b0, 1'b1, "CODE", -17, 0);
    reads(32, 1'b1, 1'b0, "CODE with a word of all ones", 31, 1);
    reads(0, 1'b1, 1'b0, "CODE with a word of all zeros", -32, 1);
    reads(17, 1'b1, 1'b0, "CODE", -1, 0);
    reads(5, 1'b1, 1'b1, "CODE with IN1 far ahead", 31, 1);
    reads(5, 1'b0, 1'b0, "CODE with IN2 far ahead", -32, 1);
    write_register(4'hc, 16'hffe1);
    reads(20, 1'b1, 1'b0, "CODE saturated high", 31, 0);
    read_register(4'h3, data);
    check("RAW low half", data, 'hffff);
    write_register(4'h0, 16'h0008);
    read_register(4'h3, data);
    check("RAW high half", data, 'h000f);
    write_register(4'h0, 16'h0000);
    write_register(4'hc, 16'd31);
    reading(4, 1'b1, 1'b0);
    check("CODE saturated low", signed6(code), -32);
    read_register(4'h3, data);
    check("RAW", data, 'h000f);
    read_register(4'h0, data);
    check("STATUS", data, {6'b100000, 1'b0, 1'b1, 2'd0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0});

    // change of target in measure mode
    write_register(4'h9, 16'd4);
    hit = 1'b1;
    wait_cycles(3);
    gain_sel = 2'd1;
    wait_cycles(6);
    check("SEL_CAL held while DONE is high", sel_cal, 0);
    hit = 1'b0;
    wait_cycles(6);
    check("VALID after GAIN_SEL", valid, 0);
    check("SEL_CAL after GAIN_SEL", sel_cal, 1);
    check("SETA", seta, 31);
    check("SETB", setb, 31);
    wait (!sel_cal);
    reading(20, 1'b1, 1'b0);
    check("VALID after the first reading", valid, 0);
    reading(20, 1'b1, 1'b0);
    check("VALID", valid, 1);
    check("CODE at target 1", signed6(code), 4);

    // rounding of the mean, 16.75 - 16
    pattern  = '{17, 17, 16, 17};
    launches = 0;
    write_register(4'h0, 16'h0001);
    wait_cycles(2);
    check("CAL_DONE cleared", cal_done, 0);
    wait (cal_done);
    read_register(4'hd, data);
    check("OFFSET[1] rounded", signed16(data), 1);
    pattern  = '{8, 8, 8, 8};
    write_register(4'h0, 16'h0001);
    wait_cycles(2);
    wait (cal_done);
    read_register(4'hd, data);
    check("OFFSET[1] negative", signed6(data[5:0]), -8);
    check("OFFSET[1] residual", data[15:8], 0);

    // measure mode with stored offsets
    gain_sel = 2'd0;
    wait_cycles(4);
    wait (!sel_cal);
    write_register(4'hc, 16'd2);
    write_register(4'h0, 16'h0004);
    wait_cycles(2);
    check("SEL_CAL in safe sequence", sel_cal, 1);
    check("COM in safe sequence", com, 0);
    wait (!sel_cal);
    reading(18, 1'b1, 1'b0);
    reading(18, 1'b1, 1'b0);
    check("VALID", valid, 1);
    check("CODE at target 0", signed6(code), 0);

    // no DONE
    respond = 1'b0;
    write_register(4'h0, 16'h0001);
    wait (cal_fail);
    wait_cycles(2);
    check("SEL_CAL after time-out", sel_cal, 1);
    check("LAUNCH after time-out", launch, 0);
    check("ARM after time-out", arm, 0);
    check("COM after time-out", com, 0);
    check("CAL_DONE after time-out", cal_done, 0);
    read_register(4'h0, data);
    check("busy after time-out", data[0], 0);

    // asynchronous reset
    #3 rst_n = 1'b0;
    #1;
    check("SEL_CAL in reset", sel_cal, 1);
    check("ARM in reset", arm, 0);
    check("CAL_FAIL in reset", cal_fail, 0);
    check("SETA in reset", seta, 0);

    if (errors == 0) $display("lanta_ctrl_tb: all checks passed");
    else $fatal(1, "lanta_ctrl_tb: %0d errors", errors);
    $finish;
  end

  initial begin
    #200us;
    $fatal(1, "lanta_ctrl_tb: time limit");
  end

endmodule
