// d_cosim hands its inputs over msb first, so the instance lists them as
// [data rst_n clk]. Single vectors are used because vlnggen reorders ports.
module correlator_cosim (
  input  logic [2:0] din,   // {data, rst_n, clk}
  output logic [0:0] dout   // {wake}
);

  correlator core (
    .clk   (din[0]),
    .rst_n (din[1]),
    .data  (din[2]),
    .wake  (dout[0])
  );

endmodule
