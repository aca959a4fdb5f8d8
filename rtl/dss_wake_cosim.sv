// dss_wake_cosim: dss_wake with one input vector and one output vector, the top of the Icarus
// model that ngspice's d_cosim runs (macro/dss_wake.sp). Not synthesised.
// d_cosim lists a vector's bits from the most significant down:
//   in  [4:0] = {clk, rst_n, sleep, cen, wen}
//   out [5:0] = {ready, cen_g, wr_d, run, frc, rst_dn}
`timescale 1ns/1ps

module dss_wake_cosim (
    input  logic [4:0] in,
    output logic [5:0] out
);
    dss_wake u_wake (
        .clk   (in[4]),
        .rst_n (in[3]),
        .sleep (in[2]),
        .cen   (in[1]),
        .wen   (in[0]),
        .ready (out[5]),
        .cen_g (out[4]),
        .wr_d  (out[3]),
        .run   (out[2]),
        .frc   (out[1]),
        .rst_dn(out[0])
    );
endmodule
