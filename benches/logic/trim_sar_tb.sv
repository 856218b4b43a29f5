// trim_sar self-checking bench

`timescale 1ns / 1ps

module trim_sar_tb;

    localparam real TARGET = 1.200;
    localparam real LSB = 0.007;
    localparam real HALF_PERIOD = 5000.0;
    localparam real DECISION_DELAY = 200.0;
    localparam int  MESSAGE_LIMIT = 40;
    localparam int  FRACTIONS = 5;

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       cmp_low;
    logic [4:0] fuse;
    wire  [4:0] code;
    wire        cmp_clk;
    wire        busy;
    wire        done;

    real        v16;
    int         failures;
    int         evaluations;
    logic       armed;
    logic       decision;
    logic [4:0] expected_trial;
    logic [4:0] expected_probe;
    realtime    last_rise;
    realtime    last_fall;
    realtime    last_reset;
    realtime    last_cmp_edge;

    // drive the inputs before the design starts
    initial begin
        clk = 1'b0;
        rst_n = 1'b0;
        start = 1'b0;
        cmp_low = 1'b0;
        fuse = 5'd16;
        armed = 1'b0;
        failures = 0;
        evaluations = 0;
        last_rise = -1.0;
        last_fall = -1.0;
        last_reset = 0.0;
        last_cmp_edge = -1.0;
        v16 = TARGET;
    end

    trim_sar dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .cmp_low (cmp_low),
        .fuse    (fuse),
        .code    (code),
        .cmp_clk (cmp_clk),
        .busy    (busy),
        .done    (done)
    );

    task automatic fail(input string what);
        failures++;
        if (failures <= MESSAGE_LIMIT)
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
        else if (failures == MESSAGE_LIMIT + 1)
            $display("FAIL: further failures are counted but not printed");
    endtask

    // target positions between two codes, in LSB
    function automatic real fraction(input int part);
        case (part)
            0: return 0.05;
            1: return 0.25;
            2: return 0.5;
            3: return 0.75;
            default: return 0.95;
        endcase
    endfunction

    // Compare bit by bit, because $isunknown in Icarus 13 reports some concatenations of nets as unknown.
    function automatic logic unknown(input logic [7:0] bits);
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (bits[bit_index] !== 1'b0 && bits[bit_index] !== 1'b1)
                return 1'b1;
        return 1'b0;
    endfunction

    // regulator at one code
    function automatic real vout_at(input int value);
        return v16 * (1.0 + LSB * (value - 16));
    endfunction

    // comparator evaluates on the rising cmp_clk and its SR latch holds the decision
    always @(posedge cmp_clk) begin
        if (evaluations == 0) begin
            expected_trial = 5'b10000;
            expected_probe = 5'b10000;
        end
        evaluations++;
        if (unknown({3'b000, code})) begin
            fail("code unknown at a comparator evaluation");
            decision = 1'bx;
        end else begin
            if (code !== expected_trial)
                fail($sformatf("comparator evaluated code %0d, the search expects %0d", code, expected_trial));
            decision = vout_at(code) * (1.0 - LSB / 2.0) < TARGET;
            if (decision)
                expected_trial = expected_trial | (expected_probe >> 1);
            else
                expected_trial = (expected_trial & ~expected_probe) | (expected_probe >> 1);
            expected_probe = expected_probe >> 1;
        end
        #(DECISION_DELAY) cmp_low = decision;
    end

    // check that cmp_clk moves only with the matching clock edge or a reset
    always @(cmp_clk) begin
        if (armed) begin
            if (unknown({7'd0, cmp_clk}))
                fail("cmp_clk unknown");
            else if ($realtime == last_cmp_edge)
                fail("cmp_clk glitched, two edges in one instant");
            else if (cmp_clk && $realtime != last_fall)
                fail("cmp_clk rose away from a falling clk edge");
            else if (!cmp_clk && $realtime != last_rise && $realtime != last_reset)
                fail("cmp_clk fell away from a rising clk edge or a reset");
        end
        last_cmp_edge = $realtime;
    end

    // check the settled outputs after every change
    always @(clk or rst_n or busy or done or cmp_clk or code or fuse) begin
        #1;
        if (armed) begin
            if (unknown({done, busy, cmp_clk, code}))
                fail($sformatf("outputs unknown: code %b cmp_clk %b busy %b done %b", code, cmp_clk, busy, done));
            else begin
                if (cmp_clk !== (busy & ~clk))
                    fail($sformatf("cmp_clk %b with clk %b and busy %b", cmp_clk, clk, busy));
                if (busy && done)
                    fail("busy and done high together");
                if (!busy && !done && code !== fuse)
                    fail($sformatf("idle code %0d differs from the fuses %0d", code, fuse));
            end
        end
    end

    // check that the code stands still while the comparator evaluates
    always @(code) begin
        if (armed && cmp_clk === 1'b1)
            fail("code moved while cmp_clk was high");
    end

    // clock edges, each time noted before the edge
    task automatic rise();
        last_rise = $realtime;
        clk = 1'b1;
    endtask

    task automatic fall();
        last_fall = $realtime;
        clk = 1'b0;
    endtask

    // one clock period that starts with the rising edge and ends just before the next
    task automatic cycle();
        rise();
        #(HALF_PERIOD);
        fall();
        #(HALF_PERIOD);
    endtask

    task automatic reset_pulse(input string label);
        last_reset = $realtime;
        rst_n = 1'b0;
        #1000;
        if (busy !== 1'b0 || done !== 1'b0 || cmp_clk !== 1'b0 || code !== fuse)
            fail($sformatf("reset %s left busy %b done %b cmp_clk %b code %b with fuses %b",
                           label, busy, done, cmp_clk, code, fuse));
        rst_n = 1'b1;
        #1000;
    endtask

    task automatic expect_state(input string when, input logic busy_expected, input logic done_expected);
        if (busy !== busy_expected || done !== done_expected)
            fail($sformatf("%s: busy %b done %b, expected busy %b done %b",
                           when, busy, done, busy_expected, done_expected));
    endtask

    // show several fuse patterns on code while idle
    task automatic check_fuses();
        for (int pattern = 0; pattern < 4; pattern++) begin
            fuse = 5'(pattern * 11 + 3);
            #100;
            if (code !== fuse)
                fail($sformatf("code %b after reset does not show the fuses %b", code, fuse));
        end
    endtask

    // one trim from start to done, then the hold of the result
    task automatic trim(input logic long_start, output logic [4:0] result);
        evaluations = 0;
        start = 1'b1;
        cycle();
        start = long_start;
        expect_state("after the start edge", 1'b1, 1'b0);
        if (code !== 5'd16)
            fail($sformatf("first trial code %0d, expected 16", code));
        for (int step = 1; step <= 5; step++) begin
            cycle();
            start = 1'b0;
            if (step < 5)
                expect_state($sformatf("after step %0d", step), 1'b1, 1'b0);
            else
                expect_state("after the last step", 1'b0, 1'b1);
        end
        if (evaluations != 5)
            fail($sformatf("%0d comparator evaluations, expected 5", evaluations));
        result = code;

        // hold the result while the comparator output and the fuses move
        for (int hold = 0; hold < 3; hold++) begin
            cmp_low = ~cmp_low;
            fuse = ~fuse;
            cycle();
            expect_state("while holding the result", 1'b0, 1'b1);
            if (code !== result)
                fail($sformatf("code moved from %0d to %0d after done", result, code));
        end
        if (evaluations != 5)
            fail("comparator clocked after done");
    endtask

    // the two codes whose VOUT straddles the target, or the end code outside the range
    task automatic straddle(output int below, output int above);
        below = -1;
        for (int value = 0; value < 32; value++)
            if (vout_at(value) <= TARGET)
                below = value;
        if (below < 0) begin
            below = 0;
            above = 0;
        end else if (below == 31) begin
            above = 31;
        end else begin
            above = below + 1;
        end
    endtask

    // reset during a trim with the clock stopped at either level
    task automatic reset_during_trim(input logic clock_high);
        evaluations = 0;
        v16 = TARGET;
        start = 1'b1;
        cycle();
        start = 1'b0;
        cycle();
        if (clock_high) begin
            rise();
            #1000;
        end
        expect_state("before the reset during a trim", 1'b1, 1'b0);
        reset_pulse(clock_high ? "during a trim, clk high" : "during a trim, clk low");
        if (clock_high) begin
            #(HALF_PERIOD - 2000.0);
            fall();
            #(HALF_PERIOD);
        end
        $display("reset during a trim with clk %0s stopped: busy %b done %b code %0d",
                 clock_high ? "high" : "low", busy, done, code);
    endtask

    int          total;
    int          index;
    int          below;
    int          above;
    real         position;
    logic [4:0]  result;

    initial begin
        #1000;
        last_reset = $realtime;
        rst_n = 1'b0;
        #1000;
        armed = 1'b1;
        rst_n = 1'b1;
        #1000;
        check_fuses();
        #(HALF_PERIOD);

        reset_during_trim(1'b0);
        reset_during_trim(1'b1);
        check_fuses();

        // target below code 0, across every code at fractions of an LSB, and above code 31
        total = 33 * FRACTIONS;
        index = 0;
        for (int lower = -1; lower <= 31; lower++) begin
            for (int part = 0; part < FRACTIONS; part++) begin
                index++;
                position = lower + fraction(part);
                v16 = TARGET / (1.0 + LSB * (position - 16.0));
                fuse = 5'(index * 7);
                straddle(below, above);
                trim(index % 4 == 0, result);
                if (result != below && result != above)
                    fail($sformatf("returned code %0d, straddling codes %0d and %0d", result, below, above));
                $display("case %0d of %0d: target at code %0.2f, start held %0d edges, returned %0d, straddling codes %0d and %0d, %0d failures so far",
                         index, total, position, index % 4 == 0 ? 2 : 1, result, below, above, failures);

                // alternate a reset with clk low, one with clk high, and a restart from done
                case (index % 3)
                    0: begin
                        reset_pulse("after done, clk low");
                        check_fuses();
                    end
                    1: begin
                        rise();
                        #1000;
                        reset_pulse("after done, clk high");
                        check_fuses();
                        fall();
                        #(HALF_PERIOD);
                    end
                    default: ;
                endcase
            end
        end

        armed = 1'b0;
        $display("failures = %0d", failures);
        $finish;
    end

    // stop a run that hangs
    initial begin
        #100_000_000;
        $display("error: the logic bench did not finish within 100 ms of simulated time");
        $fatal(1);
    end

endmodule
