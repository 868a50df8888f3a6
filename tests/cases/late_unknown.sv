// Deliberate test bug: a stand-in controller whose output is reset but, once RST_N is released,
// loads a register that has no reset, so only the checks after release can see it.
module lanta_ctrl (
  input  logic       CLK_REF,
  input  logic       RST_N,
  input  logic       WE,
  output logic [1:0] CODE,
  output logic       VALID
);

  logic [1:0] held;

  always_ff @(posedge CLK_REF)
    if (WE) held <= 2'd1;

  always_ff @(posedge CLK_REF or negedge RST_N)
    if (!RST_N) CODE <= 2'd0;
    else        CODE <= held;

  assign VALID = 1'b0;

endmodule
