// trim_sar reset test

`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam int COUNT = 16;

    logic [COUNT-1:0] clk;
    logic [COUNT-1:0] rst_n;
    logic [COUNT-1:0] start;
    logic [COUNT-1:0] cmp_low;
    logic [4:0]       fuse [COUNT];
    wire  [7:0]       outputs [COUNT];

    int x_outputs;

    // clock level, comparator, start and reset edge from the index bits
    function automatic logic [4:0] fuse_pattern(input int index);
        case (index % 4)
            0: return 5'b00000;
            1: return 5'b11111;
            2: return 5'b10101;
            default: return 5'b01010;
        endcase
    endfunction

    function automatic logic reset_at_zero(input int index);
        return index < COUNT / 2;
    endfunction

    // drive every input, with rst_n low from time 0 or falling at 10 ns, and no clock
    initial begin
        for (int index = 0; index < COUNT; index++) begin
            clk[index] = index[0];
            cmp_low[index] = index[1];
            start[index] = index[2];
            fuse[index] = fuse_pattern(index);
            rst_n[index] = reset_at_zero(index) ? 1'b0 : 1'b1;
        end
        #10;
        for (int index = 0; index < COUNT; index++)
            rst_n[index] = 1'b0;
    end

    for (genvar index = 0; index < COUNT; index++) begin : unit
        trim_sar dut (
            .clk     (clk[index]),
            .rst_n   (rst_n[index]),
            .start   (start[index]),
            .cmp_low (cmp_low[index]),
            .fuse    (fuse[index]),
            .code    (outputs[index][4:0]),
            .cmp_clk (outputs[index][5]),
            .busy    (outputs[index][6]),
            .done    (outputs[index][7])
        );
    end

    // count unknown output bits of every instance
    // Compare bit by bit, because $isunknown in Icarus 13 reports some selects of nets as unknown.
    task automatic count(input string when);
        int         unknown;
        logic [7:0] value;
        for (int index = 0; index < COUNT; index++) begin
            unknown = 0;
            value = outputs[index];
            for (int bit_index = 0; bit_index < 8; bit_index++)
                if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                    unknown++;
            x_outputs += unknown;
            $display("%0s, instance %0d: clk %b, start %b, cmp_low %b, fuse %b, reset %0s: done %b busy %b cmp_clk %b code %b, %0d unknown",
                     when, index, clk[index], start[index], cmp_low[index], fuse[index],
                     reset_at_zero(index) ? "from time 0" : "at 10 ns",
                     value[7], value[6], value[5], value[4:0], unknown);
        end
    endtask

    // check while reset is held and after its release, the clock still stopped
    initial begin
        x_outputs = 0;
        #100;
        count("reset held");
        for (int index = 0; index < COUNT; index++)
            rst_n[index] = 1'b1;
        #100;
        count("reset released");
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

endmodule
