// ============================================================================================
// ctrl_tb -- Icarus test of the controller rtl/tulsar_ctrl.sv against a comparator of known
//            offset; prints PASS or FAILED with each failed check
// Checks: the search's code and calibration length for the wait given (WAIT above 63 too);
//         cmp_en high through exactly the cycles before those whose decision is read; the
//         first conversion's MSB decision read SETTLE + 1 edges after the half step switches
//         on, as every trim bit's; a majority of three decided by two equal votes when the
//         third is unknown; a conversion of a known input.
// ============================================================================================
`timescale 1ns/1ps
module ctrl_tb;
    parameter int  WAIT   = 40;
    parameter real VOS_MV = 2.0;    // comparator offset
    parameter real STEP_MV = 0.3;   // trim step
    parameter int  XVOTE  = 0;      // 1: the third vote of each majority bit is unknown
    parameter int  CODE_IN = 345;   // the converted input, in LSB (+0.5 LSB)
    parameter int  GARBLE = 0;      // 1: every decision unknown (the test must then fail)

    logic clk = 0, rst_n = 0, dcmp = 0;
    logic trk, cmp_en, hs, drdy, cal_done;
    logic [9:0] d, dout;
    logic [6:0] trim;
    tulsar_ctrl #(.WAIT_CYCLES(WAIT)) dut (.clk, .rst_n, .dcmp, .trk, .cmp_en, .d, .trim, .hs,
                                           .dout, .drdy, .cal_done);
    always #31.25 clk = ~clk;

    int fails = 0;
    task automatic fail(input string s);
        fails++;
        $display("check failed: %s", s);
    endtask

    // the comparator: during calibration the inputs are shorted, dcmp = 1 when the offset
    // exceeds the trim's shift; in a conversion dcmp = 1 when the input is above the trial
    function automatic real shift_mv(input int t, input logic h);
        return ((2.0 * t - 127.0) + (h ? 0.5 : -0.5)) * STEP_MV / 2.0;
    endfunction

    int edge_n = 0;          // rising edges after reset release
    bit read_at[0:4095];     // edges whose decision the controller reads
    int n_reads = 0;
    int votes_seen = 0;
    logic prev_en = 0;
    bit en_at[0:4095];       // edges ending a cycle through which cmp_en was high
    int hs_on_edge = -1, cal_edge = -1, first_trk_fall = -1, drdy_edge = -1;
    logic prev_hs = 1, prev_trk = 1;

    // settle dcmp mid-cycle, as the latch does before the controller's edge
    always @(negedge clk) if (rst_n) begin
        if (!cal_done) begin
            dcmp = (VOS_MV > shift_mv(trim, hs));
            if (XVOTE && dut.reads(dut.t) && dut.is_majority(dut.t) && dut.t.taken == 2'd2)
                dcmp = 1'bx;
        end else begin
            dcmp = (real'(CODE_IN) + 0.5) >= real'(d);
        end
        if (GARBLE) dcmp = 1'bx;
    end

    always @(posedge clk) if (rst_n) begin
        edge_n++;
        if (dut.reads(dut.t)) begin read_at[edge_n] = 1; n_reads++; end
        if (cmp_en) en_at[edge_n] = 1;
        if (hs && !prev_hs) hs_on_edge = edge_n;
        if (cal_done && cal_edge < 0) cal_edge = edge_n;
        if (!trk && prev_trk && first_trk_fall < 0) first_trk_fall = edge_n;
        if (drdy && drdy_edge < 0) drdy_edge = edge_n;
        prev_hs = hs;
        prev_trk = trk;
    end

    // expected trim code: the largest t (hs off) whose shift stays below the offset, 0..127
    function automatic int expect_trim();
        for (int t = 127; t >= 0; t--) if (VOS_MV > shift_mv(t, 1'b0)) return t;
        return 0;
    endfunction

    initial begin
        #100 rst_n = 1;
        wait (drdy_edge > 0 || $time > 60000);
        #200;
        if (drdy_edge < 0) fail("no conversion result");
        // calibration: the code, and WAIT + 4 x 3 + 3 x 5 edges to CAL_DONE (cal_done is seen
        // one edge after the edge that raised it)
        if (trim !== 7'(expect_trim()))
            fail($sformatf("trim %0d, expected %0d", trim, expect_trim()));
        if (cal_edge != WAIT + 4 * 3 + 3 * 5 + 1)
            fail($sformatf("CAL_DONE seen at edge %0d, expected %0d", cal_edge, WAIT + 28));
        // the clock enable, one cycle ahead: cmp_en high through the cycle that ends at edge
        // r - 1 exactly when edge r reads a decision (the cycle between them is clocked)
        for (int e = 2; e <= edge_n && e < 4096; e++) begin
            if (read_at[e] && !en_at[e - 1])
                fail($sformatf("decision read at edge %0d without cmp_en the cycle before", e));
            if (en_at[e - 1] && !read_at[e])
                fail($sformatf("cmp_en before edge %0d, which reads nothing", e));
        end
        if (n_reads < 4 + 3 * 3 + 10)
            fail($sformatf("only %0d decisions read", n_reads));
        // the half step switches on at the last trim decision; the first MSB decision is read
        // SETTLE + 1 = 3 edges later, as each trim bit's after its trial
        if (first_trk_fall - hs_on_edge + 1 != 3)
            fail($sformatf("MSB read %0d edges after the half step, expected 3", first_trk_fall - hs_on_edge + 1));
        if (dout !== 10'(CODE_IN))
            fail($sformatf("dout %0d, expected %0d", dout, CODE_IN));
        if ($isunknown({trk, cmp_en, d, trim, hs, dout, drdy, cal_done}))
            fail("an output is unknown");
        if (fails == 0) $display("PASS");
        else $display("FAILED: %0d checks", fails);
        $finish;
    end
endmodule
