// trim_sar successive-approximation trim controller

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

    logic [4:0] trial;
    logic [4:0] probe;
    logic       clock_enable;

    // step one bit a cycle, MSB first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trial <= 5'd0;
            probe <= 5'd0;
            busy  <= 1'b0;
            done  <= 1'b0;
        end else if (!busy) begin
            if (start) begin
                trial <= 5'b10000;
                probe <= 5'b10000;
                busy  <= 1'b1;
                done  <= 1'b0;
            end
        end else begin
            // keep the bit under test while the comparator saw VOUT low
            if (!cmp_low)
                trial <= (trial & ~probe) | (probe >> 1);
            else
                trial <= trial | (probe >> 1);
            probe <= probe >> 1;
            if (probe[0]) begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end
    end

    // gate the inverted clock through a latch that is open while clk is high, so cmp_clk cannot glitch
    always_latch begin
        if (!rst_n)
            clock_enable = 1'b0;
        else if (clk)
            clock_enable = busy;
    end

    assign cmp_clk = clock_enable & ~clk;

    // hold the result while busy or done, otherwise pass the fuses through
    assign code = (busy || done) ? trial : fuse;

endmodule
