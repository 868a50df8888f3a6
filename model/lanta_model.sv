`timescale 1ps/1fs

// Delays from the parameter file may be zero, which Verilator must schedule as such.
/* verilator lint_off ZERODLY */

// PARAMS is untyped, because Icarus cannot pass a string-typed parameter on to an instance
module lanta_model #(
  parameter     PARAMS = "",
  parameter int SEED   = 1
) (
  input  logic        IN1,
  input  logic        IN2,
  input  logic        CLK_REF,
  input  logic        RST_N,
  input  logic [1:0]  GAIN_SEL,
  input  logic [3:0]  ADDR,
  input  logic [15:0] WDATA,
  input  logic        WE,
  output logic [15:0] RDATA,
  output logic [31:0] Q,
  output logic [5:0]  CODE,
  output logic        OVER,
  output logic        VALID,
  output logic        CAL_DONE,
  output logic        CAL_FAIL
);

  logic [4:0]  seta;
  logic [4:0]  setb;
  logic        sel_cal;
  logic        arm;
  logic        launch;
  logic        com;
  logic [10:0] cal_code;
  logic        ring8;
  logic        ring16;
  logic        ringp;
  logic        ringf;
  logic        done;
  logic        wina;
  logic        winb;
  logic        ring_div;
  logic        cal_div;

  lanta_ctrl ctrl (
    .CLK_REF  (CLK_REF),
    .RST_N    (RST_N),
    .GAIN_SEL (GAIN_SEL),
    .ADDR     (ADDR),
    .WDATA    (WDATA),
    .WE       (WE),
    .RDATA    (RDATA),
    .Q        (Q),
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
    .CODE     (CODE),
    .OVER     (OVER),
    .VALID    (VALID),
    .CAL_DONE (CAL_DONE),
    .CAL_FAIL (CAL_FAIL)
  );

  lanta_analog #(.PARAMS(PARAMS), .SEED(SEED)) analog (
    .IN1      (IN1),
    .IN2      (IN2),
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
    .Q        (Q),
    .DONE     (done),
    .WINA     (wina),
    .WINB     (winb),
    .RING_DIV (ring_div),
    .CAL_DIV  (cal_div)
  );

endmodule

module lanta_analog #(
  parameter     PARAMS = "",
  parameter int SEED   = 1
) (
  input  logic        IN1,
  input  logic        IN2,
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

  localparam int          SETTINGS = 63;
  localparam int          CAL_BITS = 11;
  localparam logic [10:0] MID_CODE = 11'h408;
  localparam real         PI       = 3.14159265358979323846;

  // parameter file entries
  string corner;
  real   law_gain [SETTINGS];
  real   law_offset [SETTINGS];
  real   law_toff [SETTINGS];
  real   tap_even_ps;
  real   tap_odd_ps;
  real   line_offset_ps;
  real   ring8_ps;
  real   ring16_ps;
  real   done_ps;
  real   chain_ps;
  real   jitter_ps;
  real   cal_f_ps;
  real   cal_p_ps;
  real   cal_bit_ps [CAL_BITS];
  real   cal_com_ps;
  real   calring_f_ps;
  real   calring_p_ps;

  // derived
  real   tap_threshold [32];
  real   line_span;
  bit    loaded = 1'b0;

  // observation points for testbenches
  real   input_skew;
  real   output_skew;
  int    launches = 0;

  // parameter file reader
  localparam int SCALARS = 14;
  localparam int WORDS   = 8;

  string file_name;
  int    line_number;
  string words [WORDS];
  int    word_count;
  int    law_seen [SETTINGS];
  int    cal_bit_seen [CAL_BITS];
  int    scalar_seen [SCALARS];
  real   scalar_value [SCALARS];
  string scalar_names [SCALARS];

  function automatic int scalar_index(input string key);
    for (int i = 0; i < SCALARS; i++)
      if (key == scalar_names[i]) return i;
    return -1;
  endfunction

  task automatic reject(input string message);
    if (line_number > 0)
      $fatal(1, "lanta_model: %s line %0d: %s", file_name, line_number, message);
    else
      $fatal(1, "lanta_model: %s: %s", file_name, message);
  endtask

  task automatic split_words(input string line);
    string word;
    word_count = 0;
    word = "";
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || line[i] == "#" || line[i] == " " || line[i] == 8'd9
          || line[i] == 8'd10 || line[i] == 8'd13) begin
        if (word.len() > 0) begin
          if (word_count < WORDS) words[word_count] = word;
          word_count++;
          word = "";
        end
        if (i < line.len() && line[i] == "#") break;
      end else begin
        word = {word, line.substr(i, i)};
      end
    end
  endtask

  // sign, digits with at most one point, and an optional exponent
  function automatic bit is_number(input string text);
    int  i;
    int  digits;
    int  exponent_digits;
    i = 0;
    digits = 0;
    exponent_digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
    end
    if (digits > 0 && i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 1'b0;
    end
    return digits > 0 && i == text.len();
  endfunction

  task automatic read_number(input string text, output real value);
    if (!is_number(text) || $sscanf(text, "%f", value) != 1 || value > 1.0e30 || value < -1.0e30)
      reject($sformatf("'%s' is not a number", text));
  endtask

  task automatic read_index(input string text, input int last, output int value);
    for (int i = 0; i < text.len(); i++)
      if (text[i] < "0" || text[i] > "9")
        reject($sformatf("'%s' is not an index", text));
    if (text.len() == 0 || text.len() > 4 || $sscanf(text, "%d", value) != 1 || value > last)
      reject($sformatf("index '%s' is out of 0 to %0d", text, last));
  endtask

  task automatic expect_words(input int count);
    if (word_count != count)
      reject($sformatf("%s takes %0d fields, found %0d", words[0], count - 1, word_count - 1));
  endtask

  task automatic read_params(input string name);
    int    file;
    string line;
    int    index;
    int    key;

    scalar_names = '{"corner", "tap_even_ps", "tap_odd_ps", "line_offset_ps", "ring8_ps",
                     "ring16_ps", "done_ps", "chain_ps", "jitter_ps", "cal_f_ps", "cal_p_ps",
                     "cal_com_ps", "calring_f_ps", "calring_p_ps"};
    file_name = name;
    line_number = 0;
    if (name == "")
      $fatal(1, "lanta_model: no parameter file, set PARAMS or +params=FILE");
    file = $fopen(name, "r");
    if (file == 0)
      $fatal(1, "lanta_model: cannot open parameter file %s", name);

    while ($fgets(line, file) != 0) begin
      line_number++;
      split_words(line);
      if (word_count == 0) continue;

      if (words[0] == "law") begin
        real gain, offset, toff;
        expect_words(5);
        read_index(words[1], SETTINGS - 1, index);
        read_number(words[2], gain);
        read_number(words[3], offset);
        read_number(words[4], toff);
        if (law_seen[index] != 0) reject($sformatf("law %0d is repeated", index));
        if (gain <= 0.0 || toff <= 0.0) reject("law needs A > 0 and TOFF > 0");
        law_seen[index]++;
        law_gain[index] = gain;
        law_offset[index] = offset;
        law_toff[index] = toff;
      end else if (words[0] == "cal_bit") begin
        real weight;
        expect_words(3);
        read_index(words[1], CAL_BITS - 1, index);
        read_number(words[2], weight);
        if (cal_bit_seen[index] != 0) reject($sformatf("cal_bit %0d is repeated", index));
        cal_bit_seen[index]++;
        cal_bit_ps[index] = weight;
      end else begin
        key = scalar_index(words[0]);
        if (key < 0) reject($sformatf("unknown entry '%s'", words[0]));
        expect_words(2);
        if (scalar_seen[key] != 0) reject($sformatf("%s is repeated", words[0]));
        scalar_seen[key]++;
        if (key == 0) begin
          corner = words[1];
        end else begin
          real value;
          read_number(words[1], value);
          scalar_value[key] = value;
        end
      end
    end
    $fclose(file);

    // completeness
    line_number = 0;
    for (int i = 0; i < SETTINGS; i++)
      if (law_seen[i] == 0) reject($sformatf("law %0d is missing", i));
    for (int i = 0; i < CAL_BITS; i++)
      if (cal_bit_seen[i] == 0) reject($sformatf("cal_bit %0d is missing", i));
    for (int i = 0; i < SCALARS; i++)
      if (scalar_seen[i] == 0) reject($sformatf("%s is missing", scalar_names[i]));

    tap_even_ps    = scalar_value[1];
    tap_odd_ps     = scalar_value[2];
    line_offset_ps = scalar_value[3];
    ring8_ps       = scalar_value[4];
    ring16_ps      = scalar_value[5];
    done_ps        = scalar_value[6];
    chain_ps       = scalar_value[7];
    jitter_ps      = scalar_value[8];
    cal_f_ps       = scalar_value[9];
    cal_p_ps       = scalar_value[10];
    cal_com_ps     = scalar_value[11];
    calring_f_ps   = scalar_value[12];
    calring_p_ps   = scalar_value[13];

    if (tap_even_ps <= 0.0 || tap_odd_ps <= 0.0 || ring8_ps <= 0.0 || ring16_ps <= 0.0
        || calring_f_ps <= 0.0 || calring_p_ps <= 0.0)
      reject("taps and ring periods must be positive");
    if (done_ps < 0.0 || chain_ps < 0.0 || jitter_ps < 0.0 || cal_f_ps < 0.0 || cal_p_ps < 0.0
        || cal_f_ps + cal_com_ps < 0.0)
      reject("delays and jitter must not be negative");

    // path P at its fastest code
    begin
      real fastest;
      fastest = cal_p_ps;
      for (int k = 0; k < CAL_BITS; k++)
        fastest += cal_bit_ps[k] < 0.0 ? (1.0 - real'(MID_CODE[k])) * cal_bit_ps[k]
                                       : -real'(MID_CODE[k]) * cal_bit_ps[k];
      if (fastest < 0.0 || calring_p_ps + 2.0 * (fastest - cal_p_ps) <= 0.0)
        reject("path P delay or ring period is not positive at every code");
    end
  endtask

  // seeded gaussian, the same sequence in every simulator
  longint unsigned random_state;

  function automatic real next_uniform();
    random_state = random_state * 64'd6364136223846793005 + 64'd1442695040888963407;
    return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real next_gaussian();
    real radius;
    real angle;
    radius = $sqrt(-2.0 * $ln(next_uniform()));
    angle  = 2.0 * PI * next_uniform();
    return radius * $cos(angle);
  endfunction

  // start-up
  initial begin
    string name;
    int    seed;

    name = PARAMS;
    seed = SEED;
    void'($value$plusargs("params=%s", name));
    void'($value$plusargs("seed=%d", seed));
    read_params(name);
    random_state = {32'h9e3779b9, 32'(seed)};
    void'(next_uniform());

    // flop thresholds in dTout about line_offset_ps, centred on the 16-ones interval
    begin
      real position;
      real middle;
      position = 0.0;
      for (int k = 0; k < 32; k++) begin
        position += (k % 2 == 0) ? tap_even_ps : tap_odd_ps;
        tap_threshold[k] = position;
      end
      middle = tap_threshold[16] - tap_even_ps / 2.0;
      for (int k = 0; k < 32; k++)
        tap_threshold[k] -= middle;
      line_span = 8.0 * (tap_even_ps + tap_odd_ps);
    end

    $display("lanta_model: corner %s from %s, seed %0d", corner, name, seed);
    loaded = 1'b1;
  end

  // amplifier law, dTout from dTin at setting s
  function automatic real chain_law(input int setting, input real skew);
    real gain;
    real offset;
    real toff;
    real magnitude;
    real sign;
    real swing;
    real result;
    gain      = law_gain[setting];
    offset    = law_offset[setting];
    toff      = law_toff[setting];
    magnitude = skew < 0.0 ? -skew : skew;
    sign      = skew < 0.0 ? -1.0 : 1.0;

    if (magnitude < toff)
      swing = (gain * toff / 2.0) * $ln((toff + skew) / (toff - skew));
    else if (magnitude == toff)
      swing = sign * 2.0 * line_span;
    else
      swing = sign * (gain * toff / 2.0) * $ln((magnitude + toff) / (magnitude - toff));

    // clipped to the line, whose word is full or empty beyond line_span
    result = offset + swing;
    if (result > line_offset_ps + line_span) return line_offset_ps + line_span;
    if (result < line_offset_ps - line_span) return line_offset_ps - line_span;
    return result;
  endfunction

  function automatic logic [31:0] thermometer(input real skew);
    logic [31:0] word;
    for (int k = 0; k < 32; k++)
      word[k] = skew - line_offset_ps > tap_threshold[k];
    return word;
  endfunction

  // input buffers with edge capture
  logic cal1 = 1'b0;
  logic cal2 = 1'b0;
  logic input_a;
  logic input_b;
  logic capture_open = 1'b0;
  logic held_a = 1'b0;
  logic held_b = 1'b0;
  logic pair_held = 1'b0;
  real  edge_a;
  real  edge_b;

  assign input_a = SEL_CAL ? cal1 : IN1;
  assign input_b = SEL_CAL ? cal2 : IN2;

  always @(ARM or input_a or input_b) begin
    if (ARM !== 1'b1) begin
      capture_open = 1'b0;
      held_a       = 1'b0;
      held_b       = 1'b0;
    end else if (!capture_open) begin
      capture_open = input_a === 1'b0 && input_b === 1'b0;
    end else begin
      if (input_a === 1'b1 && !held_a) begin
        held_a = 1'b1;
        edge_a = $realtime;
      end
      if (input_b === 1'b1 && !held_b) begin
        held_b = 1'b1;
        edge_b = $realtime;
      end
    end
    pair_held = held_a && held_b;
  end

  // amplifier chain and line
  logic        start = 1'b0;
  logic        stop = 1'b0;
  logic        decide_a;
  logic        decide_b;
  logic [31:0] line_word;
  real         start_at;
  real         stop_at;

  initial begin
    Q    = '0;
    DONE = 1'b0;
    WINA = 1'b0;
    WINB = 1'b0;
  end

  always begin
    int setting;

    wait (pair_held);
    setting = int'(SETA) + int'(SETB);
    if (SETB != SETA && SETB != SETA + 5'd1)
      $warning("lanta_model: SETA %0d and SETB %0d are not a floor and ceil pair", SETA, SETB);

    input_skew  = edge_b - edge_a + jitter_ps * next_gaussian();
    output_skew = chain_law(setting, input_skew);
    launches++;

    if (input_skew < law_toff[setting] && input_skew > -law_toff[setting]) begin
      decide_a = 1'b0;
      decide_b = 1'b1;
    end else begin
      decide_a = input_skew > 0.0;
      decide_b = input_skew > 0.0;
    end
    line_word = thermometer(output_skew);

    // the first latch output leaves chain_ps after the later input edge
    start_at = chain_ps + (output_skew < 0.0 ? -output_skew : 0.0);
    stop_at  = start_at + output_skew;

    fork
      #(chain_ps) begin
        WINA = decide_a;
        WINB = decide_b;
      end
      #(start_at) start = 1'b1;
      #(stop_at) begin
        stop = 1'b1;
        Q    = line_word;
      end
      #(stop_at + done_ps) DONE = 1'b1;
    join_none

    // ARM low resets the latches, the line and DONE, and cancels any pending event
    wait (!pair_held);
    disable fork;
    start = 1'b0;
    stop  = 1'b0;
    DONE  = 1'b0;
  end

  // line rings and prescaler
  real ring_period;

  initial RING_DIV = 1'b0;

  // The prescaler's state after the ring has stopped is not defined, so every enable
  // gives its first RING_DIV edge two ring periods later. The enables are constant while the
  // controller ties them low, which Verilator reports.
  /* verilator lint_off WAITCONST */
  always begin
    wait (loaded && (RING8 || RING16));
    ring_period = RING16 ? ring16_ps : ring8_ps;
    fork
      begin
        #(2.0 * ring_period);
        forever begin
          RING_DIV = !RING_DIV;
          #(16.0 * ring_period);
        end
      end
      @(RING8 or RING16);
    join_any
    disable fork;
  end

  // calibration delay
  function automatic real path_p_delay(input logic [10:0] code);
    real delay;
    delay = cal_p_ps;
    for (int k = 0; k < CAL_BITS; k++)
      delay += (real'(code[k]) - real'(MID_CODE[k])) * cal_bit_ps[k];
    return delay;
  endfunction

  // With COM high both outputs carry one common edge, timed by path F. The choice sits in
  // the delay of one assignment, because Verilator 5.046 gave both branches of an if the
  // intra-assignment delay of the first.
  always @(LAUNCH) begin
    cal2 <= #(cal_f_ps) LAUNCH;
    cal1 <= #(COM ? cal_f_ps + cal_com_ps : path_p_delay(CAL_CODE)) LAUNCH;
  end

  real calring_period;

  initial CAL_DIV = 1'b0;

  always begin
    wait (loaded && (RINGP || RINGF));
    if (RINGP)
      calring_period = calring_p_ps + 2.0 * (path_p_delay(CAL_CODE) - cal_p_ps);
    else
      calring_period = calring_f_ps;
    fork
      begin
        #(2.0 * calring_period);
        forever begin
          CAL_DIV = !CAL_DIV;
          #(16.0 * calring_period);
        end
      end
      @(RINGP or RINGF or CAL_CODE);
    join_any
    disable fork;
  end
  /* verilator lint_on WAITCONST */

endmodule
