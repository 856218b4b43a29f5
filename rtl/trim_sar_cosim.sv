// trim_sar wrapper for d_cosim

`timescale 1ns / 1ps

module trim_sar_cosim (
    input  wire [8:0] pins_in,
    output wire [7:0] pins_out
);

    // pins_in: fuse[4:0], cmp_low, start, rst_n, clk from MSB to LSB
    // pins_out: done, busy, cmp_clk, code[4:0] from MSB to LSB
    trim_sar sar (
        .clk     (pins_in[0]),
        .rst_n   (pins_in[1]),
        .start   (pins_in[2]),
        .cmp_low (pins_in[3]),
        .fuse    (pins_in[8:4]),
        .code    (pins_out[4:0]),
        .cmp_clk (pins_out[5]),
        .busy    (pins_out[6]),
        .done    (pins_out[7])
    );

endmodule
