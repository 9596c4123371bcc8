// d_cosim binds bit vectors msb first, so the instance lists {cmp, rst_n, clk}
// and {valid, done, cal, trim[5:0]} in that order. Verilator's vlnggen
// reorders separate ports, which is why there are only two.
module anstel_cal_cosim (
  input  logic [2:0] in,
  output logic [8:0] out
);

  anstel_cal calibration (
    .clk   (in[0]),
    .rst_n (in[1]),
    .cmp   (in[2]),
    .trim  (out[5:0]),
    .cal   (out[6]),
    .done  (out[7]),
    .valid (out[8])
  );

endmodule
