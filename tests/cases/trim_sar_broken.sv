// trim_sar with a missing semicolon

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp_low,
    input  logic [4:0] fuse,
    output logic [4:0] code,
    output logic       cmp_clk,
    output logic       busy,
    output logic       done
);
    assign code = fuse
endmodule
