module lanta_ctrl_cosim (
  input  logic [30:0] din_high,
  input  logic [30:0] din_low,
  output logic [26:0] dout_high,
  output logic [27:0] dout_low
);

  // the d_cosim shim of ngspice 45 builds its bit masks as (1 << n) on an int,
  // which corrupts bits 31 and up of a 64-bit port, so each vector is split into
  // halves of at most 32 bits. Verilator keeps ports of one width class in
  // declaration order, and the instance still lists din[61] first and din[0] last.
  logic [61:0] din;
  logic [54:0] dout;

  assign din                   = {din_high, din_low};
  assign {dout_high, dout_low} = dout;

  lanta_ctrl ctrl (
    .CLK_REF  (din[0]),
    .RST_N    (din[1]),
    .GAIN_SEL (din[3:2]),
    .ADDR     (din[7:4]),
    .WDATA    (din[23:8]),
    .WE       (din[24]),
    .Q        (din[56:25]),
    .DONE     (din[57]),
    .WINA     (din[58]),
    .WINB     (din[59]),
    .RING_DIV (din[60]),
    .CAL_DIV  (din[61]),
    .SETA     (dout[4:0]),
    .SETB     (dout[9:5]),
    .SEL_CAL  (dout[10]),
    .LAUNCH   (dout[11]),
    .COM      (dout[12]),
    .CAL_CODE (dout[23:13]),
    .RING8    (dout[24]),
    .RING16   (dout[25]),
    .RINGP    (dout[26]),
    .RINGF    (dout[27]),
    .CODE     (dout[33:28]),
    .OVER     (dout[34]),
    .VALID    (dout[35]),
    .CAL_DONE (dout[36]),
    .CAL_FAIL (dout[37]),
    .RDATA    (dout[53:38]),
    .ARM      (dout[54])
  );

endmodule
