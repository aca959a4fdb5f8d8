// dss_wake_cosim: dss_wake with one input and one output vector, for d_cosim
// d_cosim lists a vector's bits from the most significant down
`timescale 1ns/1ps

module dss_wake_cosim #(
    parameter int N_PU = 60
) (
    input  logic [4:0] in,
    output logic [6:0] out
);
    dss_wake #(.N_PU(N_PU)) u_wake (
        .clk   (in[4]),
        .rst_n (in[3]),
        .sleep (in[2]),
        .cen   (in[1]),
        .wen   (in[0]),
        .ready (out[6]),
        .cen_g (out[5]),
        .wr_d  (out[4]),
        .run   (out[3]),
        .frc   (out[2]),
        .rst_dn(out[1]),
        .pon   (out[0])
    );
endmodule
