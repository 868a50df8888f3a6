`timescale 1ns / 1ps

module lanta_ctrl_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [1:0]  gain_sel = 2'd0;
  logic [3:0]  addr = 4'h0;
  logic [15:0] wdata = 16'h0000;
  logic        we = 1'b0;
  logic [15:0] q_word = 16'h0000;
  logic        wina = 1'b1;
  logic        winb = 1'b0;
  logic        hit = 1'b0;
  logic        respond = 1'b1;

  wire [15:0] rdata;
  wire [4:0]  seta;
  wire [4:0]  setb;
  wire        sel_cal;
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
  wire        launch_late;
  wire        done;

  int errors = 0;
  int launches = 0;
  int pattern [4];

  always #10 clk = ~clk;

  // stand-in for the amplifier and delay line
  assign #(3, 5) launch_late = launch && respond;
  assign done = launch_late || hit;

  always @(posedge launch) begin
    q_word = 16'hffff >> (16 - pattern[launches % 4]);
    launches++;
  end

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

  // SEL_CAL and the setting may move only while LAUNCH and the synchronised DONE are low
  logic       sel_before;
  logic [9:0] set_before;
  logic       busy_before;

  always @(negedge clk) begin
    sel_before  = sel_cal;
    set_before  = {setb, seta};
    busy_before = launch || dut.done;
  end

  always @(posedge clk) begin
    #1;
    if (rst_n && (sel_cal != sel_before || {setb, seta} != set_before) && busy_before) begin
      $display("error at %0t: SEL_CAL or setting moved while LAUNCH or DONE was high", $time);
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

  task automatic reading(input int ones, input logic a, input logic b);
    wait (!done);
    wait_cycles(3);
    q_word = 16'hffff >> (16 - ones);
    wina   = a;
    winb   = b;
    #7 hit = 1'b1;
    wait_cycles(5);
    hit = 1'b0;
    wait_cycles(5);
  endtask

  function automatic int signed6(input logic [5:0] value);
    return value[5] ? int'(value) - 64 : int'(value);
  endfunction

  function automatic int signed16(input logic [15:0] value);
    return value[15] ? int'(value) - 65536 : int'(value);
  endfunction

  logic [15:0] data;
  int          settle_cycles;

  initial begin
    pattern = '{9, 9, 9, 9};

    // reset state
    wait_cycles(4);
    check("SEL_CAL", sel_cal, 1);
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
    wait_cycles(4);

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
    check("OFFSET[3]", signed16(data), -3);
    read_register(4'h8, data);
    check("GAIN[0]", data, 'h0800);
    read_register(4'hb, data);
    check("GAIN[3]", data, 'h4000);
    read_register(4'h0, data);
    check("STATUS", data, 0);

    // offset step at target 0
    write_register(4'h4, 16'd5);
    launches = 0;
    write_register(4'h0, 16'h0001);
    wait_cycles(3);
    check("SEL_CAL in offset step", sel_cal, 1);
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
    check("COM in measure mode", com, 0);
    check("VALID before readings", valid, 0);
    read_register(4'hc, data);
    check("OFFSET[0]", signed16(data), 2);

    // readings
    reading(12, 1'b1, 1'b0);
    check("VALID after the first reading", valid, 0);
    check("CODE held over the first reading", code, 0);
    reading(12, 1'b1, 1'b0);
    check("VALID", valid, 1);
    check("CODE", signed6(code), 6);
    check("OVER", over, 0);
    reading(0, 1'b0, 1'b1);
    check("CODE", signed6(code), -18);
    reading(5, 1'b1, 1'b1);
    check("CODE with IN1 far ahead", signed6(code), 31);
    check("OVER", over, 1);
    reading(5, 1'b0, 1'b0);
    check("CODE with IN2 far ahead", signed6(code), -32);
    check("OVER", over, 1);
    write_register(4'hc, 16'hffe1);
    reading(16, 1'b1, 1'b0);
    check("CODE saturated high", signed6(code), 31);
    check("OVER", over, 0);
    write_register(4'hc, 16'd31);
    reading(0, 1'b1, 1'b0);
    check("CODE saturated low", signed6(code), -32);
    read_register(4'h3, data);
    check("RAW", data, 0);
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
    reading(10, 1'b1, 1'b0);
    check("VALID after the first reading", valid, 0);
    reading(10, 1'b1, 1'b0);
    check("VALID", valid, 1);
    check("CODE at target 1", signed6(code), 4);

    // rounding of the mean, 2 * 8.75 - 16 = 1.5
    pattern  = '{9, 9, 8, 9};
    launches = 0;
    write_register(4'h0, 16'h0001);
    wait_cycles(2);
    check("CAL_DONE cleared", cal_done, 0);
    wait (cal_done);
    read_register(4'hd, data);
    check("OFFSET[1] rounded", signed16(data), 2);
    pattern  = '{4, 4, 4, 4};
    write_register(4'h0, 16'h0001);
    wait_cycles(2);
    wait (cal_done);
    read_register(4'hd, data);
    check("OFFSET[1] negative", signed16(data), -8);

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
    reading(9, 1'b1, 1'b0);
    reading(9, 1'b1, 1'b0);
    check("VALID", valid, 1);
    check("CODE at target 0", signed6(code), 0);

    // no DONE
    respond = 1'b0;
    write_register(4'h0, 16'h0001);
    wait (cal_fail);
    wait_cycles(2);
    check("SEL_CAL after time-out", sel_cal, 1);
    check("LAUNCH after time-out", launch, 0);
    check("COM after time-out", com, 0);
    check("CAL_DONE after time-out", cal_done, 0);
    read_register(4'h0, data);
    check("busy after time-out", data[0], 0);

    // asynchronous reset
    #3 rst_n = 1'b0;
    #1;
    check("SEL_CAL in reset", sel_cal, 1);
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
