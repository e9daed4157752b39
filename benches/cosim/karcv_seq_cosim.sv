// karcv_seq with one input and one output vector, for ngspice's d_cosim.
// d_cosim maps the first node of its list to the top bit.
`timescale 1ns/1ps

module karcv_seq_cosim (
    input  logic [2:0] din,
    output logic [3:0] dout
);

    karcv_seq seq (
        .clk      (din[2]),
        .rst_n    (din[1]),
        .range_lo (din[0]),
        .amp_rst  (dout[3]),
        .blank    (dout[2]),
        .range_q  (dout[1]),
        .valid    (dout[0])
    );

endmodule
