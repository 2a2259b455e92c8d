// Test of the cal bench's offset search (benches/cal_wrap.sv) with the controller, against a
// behavioural comparator of known offset and trim step, in Icarus:
//   dcmp = 1 when inp - inn > vos + shift(trim, hs), inn = (vcode - 2048) x 25 uV, inp = 0,
//   shift = ((2 trim - 127) + (hs ? 0.5 : -0.5)) x step / 2   (raising trim: dcmp = 1 less likely)
// Expected final code of a phase: the largest code whose decision is 1 on the phase's grid,
//   full = ceil(2048 - (vos + shift) / 25 uV) - 1, on the grid: phases 0 and 1 step 1, phases 2
//   and 3 step 8 (200 uV), 8 x floor(full / 8); clipped to the phase's window, whose base the
//   sequencer records (res_lo) and whose span is 2^NB0 (phase 0, about the mid code), 2^NB1
//   (phase 1) or 8 x 2^NBW (phases 2 and 3) codes. A case with IN_WINDOW = 1 also requires every
//   phase's answer to lie inside its window, off both ends (the predictions held); one with
//   IN_WINDOW = 0 (a trim step far from the nominal one) requires phase 2's answer on an end of
//   its window, which benches/cal.py refuses.
// The behavioural comparator is clocked as clkgen clocks it: in cycle k only when cmp_en was
// high through cycle k-1; in a cycle not clocked its decision is unknown, so a read of a cycle
// that the bench or the controller did not enable fails the case.
// Each case checks all four phases, the trim code found and that the cycles clocked after
// CAL_DONE are exactly the trials; GARBLE drives dcmp unknown and
// the bench must then report a failure (no result may be read from an unknown decision).
`timescale 1ns/1ps
module cal_search_tb;
    parameter real VOS_MV  = 2.0;    // comparator offset
    parameter real STEP_MV = 0.3;    // trim step
    parameter int  GARBLE  = 0;
    parameter int  IN_WINDOW = 1;
    localparam real VSTEP_MV = 0.025;

    logic clk = 0, rst_n = 0, dcmp;
    logic [6:0] trim; logic hs; logic [11:0] vcode; logic cal_done, cmp_en, done;
    logic clocked = 1'b0;    // this cycle is clocked: cmp_en was high through the one before
    tulsar_cal_bench dut (.clk, .rst_n, .dcmp, .trim, .hs, .vcode, .cal_done, .cmp_en, .done);
    always #31.25 clk = ~clk;

    function automatic real shift_mv(input int t, input logic h);
        return ((2.0 * t - 127.0) + (h ? 0.5 : -0.5)) * STEP_MV / 2.0;
    endfunction
    // the enable as it stood through the cycle that this edge ends (sampled before the
    // bench's and the controller's registers move)
    always @(posedge clk) clocked <= (cmp_en === 1'b1);
    // cycles clocked after CAL_DONE: one a trial, none in vain (a settling cycle clocked costs
    // a clocked cycle of CPU in the transistor bench)
    int n_clocked = 0;
    always @(posedge clk) if (dut.cal_done === 1'b1 && clocked) n_clocked++;
    // decision sampled by the controller at the rising edge: settle it mid-cycle, as the latch
    // regenerates while CLK is low
    always @(negedge clk) begin
        if (GARBLE || !clocked) dcmp = 1'bx;
        else dcmp = (0.0 - (real'(vcode) - 2048.0) * VSTEP_MV) > (VOS_MV + shift_mv(trim, hs));
    end

    function automatic int span(input int p);
        return (p == 0) ? (1 << dut.NB0) : (p == 1) ? (1 << dut.NB1) : (p == 2) ? (8 << dut.NBW2)
                                                                    : (8 << dut.NBW3);
    endfunction
    function automatic int grid(input int p);
        return (p >= 2) ? 8 : 1;
    endfunction
    function automatic int full_code(input int t, input logic h, input int p);
        real x;
        int full;
        x = 2048.0 - (VOS_MV + shift_mv(t, h)) / VSTEP_MV;
        full = $rtoi($ceil(x)) - 1;
        return grid(p) * $rtoi($floor(real'(full) / real'(grid(p))));
    endfunction
    function automatic int expect_code(input int t, input logic h, input int p, input int lo);
        int full, hi;
        full = full_code(t, h, p);
        hi = lo + span(p) - grid(p);
        return (full < lo) ? lo : (full > hi) ? hi : full;
    endfunction

    int fails = 0;
    initial begin
        dcmp = 0;
        #100 rst_n = 1;
        wait (done === 1'b1 || $time > 30000);
        #10;
        if (done !== 1'b1) begin
            $display("FAIL: the search did not finish"); fails++;
        end else begin
            // the trim found: its residual with hs = 1 lies within half a step of zero
            if ($isunknown(dut.found) ||
                (VOS_MV + shift_mv(dut.found, 1)) > STEP_MV / 2 + 1e-9 ||
                (VOS_MV + shift_mv(dut.found, 1)) < -STEP_MV / 2 - 1e-9) begin
                $display("FAIL: trim found %0d leaves %f mV", dut.found, VOS_MV + shift_mv(dut.found, 1));
                fails++;
            end
            if (n_clocked != dut.NB0 + dut.NB1 + dut.NBW2 + dut.NBW3) begin
                $display("FAIL: %0d cycles clocked after CAL_DONE, %0d trials", n_clocked,
                         dut.NB0 + dut.NB1 + dut.NBW2 + dut.NBW3);
                fails++;
            end
            for (int p = 0; p < 4; p++) begin
                int t, e, lo, hi, f;
                t = (p == 0) ? dut.found : (p == 1) ? 63 : (p == 2) ? 0 : 127;
                lo = (p == 0) ? 2048 - span(0) / 2 : int'(dut.res_lo[p]);
                hi = lo + span(p) - grid(p);
                e = expect_code(t, 1'b1, p, lo);
                f = full_code(t, 1'b1, p);
                if ($isunknown(dut.res[p]) || dut.res[p] != e) begin
                    $display("FAIL: phase %0d trim %0d code %0d, expected %0d", p, t, dut.res[p], e);
                    fails++;
                end
                if (IN_WINDOW && !(f > lo && f < hi)) begin
                    $display("FAIL: phase %0d answer %0d outside its window %0d..%0d", p, f, lo, hi);
                    fails++;
                end
                if (!IN_WINDOW && p == 2 && (f > lo && f < hi)) begin
                    $display("FAIL: phase 2 answer %0d inside its window %0d..%0d", f, lo, hi);
                    fails++;
                end
            end
        end
        if (fails == 0) $display("PASS cal_search vos=%f step=%f", VOS_MV, STEP_MV);
        else $display("FAILED cal_search: %0d", fails);
        $finish;
    end
endmodule
