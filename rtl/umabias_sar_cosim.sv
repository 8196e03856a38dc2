// Vector ports for d_cosim, whose Verilator build reorders single-bit ports
module umabias_sar_cosim (
  input  logic [3:0]  digital_in,
  output logic [10:0] digital_out
);

  umabias_sar sar (
    .clk      (digital_in[0]),
    .rst_n    (digital_in[1]),
    .cmp_out  (digital_in[2]),
    .pd       (digital_in[3]),
    .trim     (digital_out[5:0]),
    .rep_en   (digital_out[6]),
    .cmp_clk  (digital_out[7]),
    .done     (digital_out[8]),
    .cal_fail (digital_out[9]),
    .hold     (digital_out[10])
  );

endmodule
