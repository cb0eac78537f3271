// Scalar-port wrapper of hr_counter for ngspice's d_cosim with Icarus.
`timescale 1ps / 1ps
module hr_counter_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic meas,
    input  logic out,
    output logic count0,
    output logic count1,
    output logic count2,
    output logic count3,
    output logic count4,
    output logic count5,
    output logic count6,
    output logic count7,
    output logic count8,
    output logic count9,
    output logic count10,
    output logic count11,
    output logic ovf,
    output logic done
);

    // d_cosim gives vector ports all-zero outputs here, so every bit gets its own port.
    hr_counter counter (
        .clk(clk),
        .rst_n(rst_n),
        .meas(meas),
        .out(out),
        .count({count11, count10, count9, count8, count7, count6,
                count5, count4, count3, count2, count1, count0}),
        .ovf(ovf),
        .done(done)
    );

endmodule
