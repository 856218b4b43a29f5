// bench whose figure line holds no count

`timescale 1ns / 1ps

module logic_garbled_tb;

    initial begin
        $display("failures = several");
        $finish;
    end

endmodule
