// Test of the cal bench's offset search (benches/cal_wrap.sv) with the controller, against a
// behavioural comparator of known offset and trim step, in Icarus:
//   dcmp = 1 when inp - inn > vos + shift(trim, hs), inn = (vcode - 2048) x 25 uV, inp = 0,
//   shift = ((2 trim - 127) + (hs ? 0.5 : -0.5)) x step / 2   (raising trim: dcmp = 1 less likely)
// Expected final code of a phase: the largest code whose decision is 1 on the phase's grid,
//   full = ceil(2048 - (vos + shift) / 25 uV) - 1,
//   phase 0 (window 1920..2175, step 1): full, clipped to the window;
//   phase 1 (whole range, step 1): full;
//   phases 2 and 3 (whole range, step 8 = 2^(12 - NB_WIDE)): 8 x floor(full / 8).
// The behavioural comparator is clocked as clkgen clocks it: in cycle k only when cmp_en was
// high through cycle k-1; in a cycle not clocked its decision is unknown, so a read of a cycle
// that the bench or the controller did not enable fails the case.
// Each case checks all four phases and the trim code found; GARBLE drives dcmp unknown and
// the bench must then report a failure (no result may be read from an unknown decision).
`timescale 1ns/1ps
module cal_search_tb;
    parameter real VOS_MV  = 2.0;    // comparator offset
    parameter real STEP_MV = 0.3;    // trim step
    parameter int  GARBLE  = 0;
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
    // decision sampled by the controller at the rising edge: settle it mid-cycle, as the latch
    // regenerates while CLK is low
    always @(negedge clk) begin
        if (GARBLE || !clocked) dcmp = 1'bx;
        else dcmp = (0.0 - (real'(vcode) - 2048.0) * VSTEP_MV) > (VOS_MV + shift_mv(trim, hs));
    end

    function automatic int expect_code(input int t, input logic h, input int p);
        real x;
        int full;
        x = 2048.0 - (VOS_MV + shift_mv(t, h)) / VSTEP_MV;
        full = $rtoi($ceil(x)) - 1;
        if (p == 0) return (full < 1920) ? 1920 : (full > 2175) ? 2175 : full;
        if (p == 1) return full;
        return 8 * $rtoi($floor(real'(full) / 8.0));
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
            for (int p = 0; p < 4; p++) begin
                int t, e;
                t = (p == 0) ? dut.found : (p == 1) ? 63 : (p == 2) ? 0 : 127;
                e = expect_code(t, 1'b1, p);
                if ($isunknown(dut.res[p]) || dut.res[p] != e) begin
                    $display("FAIL: phase %0d trim %0d code %0d, expected %0d", p, t, dut.res[p], e);
                    fails++;
                end
            end
        end
        if (fails == 0) $display("PASS cal_search vos=%f step=%f", VOS_MV, STEP_MV);
        else $display("FAILED cal_search: %0d", fails);
        $finish;
    end
endmodule
