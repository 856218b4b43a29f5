// bench that finishes without its figure line

`timescale 1ns / 1ps

module logic_silent_tb;

    initial begin
        $display("case 1 of 1: no figure follows");
        $finish;
    end

endmodule
