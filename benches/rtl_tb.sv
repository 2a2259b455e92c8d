// ============================================================================================
// rtl_tb -- self-checking bench of the controller around the real-number model (Icarus -g2012)
// Ports : none (top); drives tulsar_model's VIN, VREF, CLK, RST_N and reads DOUT, DRDY,
//         CAL_DONE, and by name the controller's outputs to the analog part
// Role  : runs the commands of the case file +cases=FILE (benches/rtl.py writes it) on the
//         model run with +tulsar_noiseless, and checks the controller rtl/tulsar_ctrl.sv:
//   conv   : DOUT of an input at mid-code, (k + 0.5) VREF / 1024, is k; DOUT of any other input
//            is the model's ideal code (its DAC weights and comparator equation, no noise, at
//            the trim found), so the residual offset of a trim out of reach is accounted for
//   trim   : after CAL_DONE the trim code is argmin over k = 0..127 of |x(k, hs = 1)|,
//            x = off + step (k - 63.5 + 0.25), and hs = 1; both held through the conversions;
//            also with one of the three decisions of each majority bit inverted
//   timing : CAL_DONE rises WAIT + 4 (SETTLE + 1) + 3 (SETTLE + 3) edges after RST_N's release
//            (the controller's parameters, read from the instance), no more than 128; trk high
//            through the calibration; the first DRDY SETTLE + 10 edges after CAL_DONE, then one
//            every 16 edges, high for one cycle, trk low from the tenth edge before it; DOUT
//            changes only at an edge that raises DRDY
//   reset  : while RST_N is low (just after its fall, at every CLK edge, just before its rise)
//            DOUT = 0, DRDY = 0, CAL_DONE = 0; each pulse lands in the phase its case names
//   unknown: X or Z on DOUT, DRDY, CAL_DONE, trk, cmp_en, d, trim, hs (32 bits), sampled from
//            1 ns after RST_N falls at time 0 (before any CLK edge): 1 ns after each CLK edge,
//            and just after each fall and rise of RST_N; a bit unknown once counts once
// Prints one "FAIL kind: what" line a failed check, one "UNKNOWN" line an unknown bit, and the
// summary lines "RTL ..." that benches/rtl.py reads. A check that cannot be evaluated (an edge
// that never comes, a case at a tie) fails; every wait is bounded by a count of CLK edges.
// ============================================================================================
// Case file, one command a line ('#' lines are comments):
//   start OFF STEP      RST_N low 15 ns after a CLK edge for 125 ns (across two edges), the
//                       model's comparator offset and trim step (V) written while it is low,
//                       then released; the first start uses the reset held from time 0
//   pulse ANCHOR E OFS WIDTH PHASE OFF STEP
//                       RST_N low OFS ns after the E-th edge after ANCHOR (release: RST_N's
//                       last release; drdy: the next DRDY) for WIDTH ns, with a new offset and
//                       step; PHASE is what the outputs show just before it: cal (CAL_DONE = 0),
//                       conv (CAL_DONE = 1, trk = 0) or track (CAL_DONE = 1, trk = 1)
//   cal                 waits for CAL_DONE (at most CAL_TIMEOUT edges) and checks it
//   calflip P2 P1 P0    the same, with decision P (0..2; -1: none) of majority bit 2, 1, 0
//                       inverted at the controller's input: the majority must outvote it
//   mid K               converts (K + 0.5) LSB and expects K
//   vin V               converts V (volts) and expects the model's ideal code
// Conversions run back to back: VIN is set 1 ns after a DRDY (tracking starts there) and read at
// the next; a start, pulse or the end first reads the conversion still pending.
`timescale 1ns/1ps
module rtl_tb;
    localparam real TCLK        = 62.5;   // 16 MHz
    localparam real T_EDGE0     = 20.0;   // first rising CLK edge
    localparam real VREF0       = 1.0;
    localparam int  CAL_TIMEOUT = 256;    // edges allowed for CAL_DONE after a release
    localparam int  DRDY_WAIT   = 40;     // edges allowed for the next DRDY
    localparam real TIE         = 0.02;   // least gap (in trim steps) between the two best codes

    localparam int K_CONV = 0, K_TRIM = 1, K_TIME = 2, K_RESET = 3, NK = 4;
    string kname [0:NK-1] = '{"conv", "trim", "timing", "reset"};

    real        vin, vref;
    logic       clk, rst_n;
    logic [9:0] dout;
    logic       drdy, cal_done;

    tulsar_model dut (.VIN(vin), .VREF(vref), .CLK(clk), .RST_N(rst_n),
                      .DOUT(dout), .DRDY(drdy), .CAL_DONE(cal_done));

    initial begin
        clk = 1'b0;
        #(T_EDGE0) clk = 1'b1;
        forever #(TCLK / 2.0) clk = ~clk;
    end

    // ---- counts ----
    int n_chk [0:NK-1];
    int n_fail[0:NK-1];

    function void check(input int kind, input bit ok, input string what);
        n_chk[kind]++;
        if (!ok) begin
            n_fail[kind]++;
            $display("FAIL %s: %s (t = %.3f ns)", kname[kind], what, $realtime);
        end
    endfunction

    // ---- the controller's timing, from its parameters ----
    int n_wait, n_settle, n_cal, n_first_drdy;

    // ---- unknown outputs: the union of X/Z bits over every sample ----
    logic [31:0] xmask;
    int          n_xs;
    function void xsample();
        logic [31:0] v;
        v = {dout, drdy, cal_done, dut.trk, dut.cmp_en, dut.d, dut.trim, dut.hs};
        for (int i = 0; i < 32; i++)
            if ((v[i] !== 1'b0) && (v[i] !== 1'b1) && !xmask[i]) begin
                xmask[i] = 1'b1;
                $display("UNKNOWN %s at %.3f ns", xname(i), $realtime);
            end
        n_xs++;
    endfunction

    function string xname(input int i);
        if (i >= 22) return $sformatf("DOUT[%0d]", i - 22);
        if (i == 21) return "DRDY";
        if (i == 20) return "CAL_DONE";
        if (i == 19) return "trk";
        if (i == 18) return "cmp_en";
        if (i >= 8)  return $sformatf("d[%0d]", i - 8);
        if (i >= 1)  return $sformatf("trim[%0d]", i - 1);
        return "hs";
    endfunction

    // ---- monitors, sampled 1 ns after each rising CLK edge ----
    int       ncyc;            // rising edges since RST_N's last release
    realtime  t_edge;          // time of the last rising edge
    bit       seen_drdy;       // a DRDY since the release
    int       last_drdy;       // its edge
    int       trk_fall;        // edge of trk's last fall (-1: none since the release)
    bit       width_due;       // DRDY rose at the last sample: it must be low at this one
    bit       dout_bad;        // DOUT changed without DRDY since the last DRDY
    string    dout_bad_at;
    bit       trk_cal_bad;     // trk fell before CAL_DONE
    int       trim_cal;        // trim code found by the last calibration (-1: none)
    logic     prev_drdy, prev_trk;
    logic [9:0] prev_dout;

    function void check_reset_outputs(input string when);
        check(K_RESET, dout === 10'd0 && drdy === 1'b0 && cal_done === 1'b0,
              $sformatf("%s: DOUT %b DRDY %b CAL_DONE %b, expected 0 0 0", when, dout, drdy, cal_done));
    endfunction

    function void monitors_restart();
        seen_drdy = 0; last_drdy = 0; trk_fall = -1; width_due = 0; dout_bad = 0;
        trk_cal_bad = 0; prev_drdy = drdy; prev_trk = dut.trk; prev_dout = dout;
    endfunction

    // pending findings between two DRDYs, when a reset or the end comes first
    function void monitors_close(input string why);
        if (dout_bad) check(K_TIME, 1'b0, $sformatf("DOUT changed without DRDY %s (before %s)", dout_bad_at, why));
        dout_bad = 0;
    endfunction

    always @(dout)
        if (rst_n === 1'b1 && $realtime != t_edge && !dout_bad) begin
            dout_bad = 1;
            dout_bad_at = $sformatf("at %.3f ns, between CLK edges", $realtime);
        end

    always @(posedge clk) begin
        t_edge = $realtime;
        if (rst_n === 1'b1) ncyc++;
        #1;
        xsample();
        if (rst_n === 1'b0) check_reset_outputs("at a CLK edge with RST_N low");
        else if (rst_n === 1'b1) monitor();
    end

    always @(negedge clk) begin
        #1 xsample();
    end

    function void monitor();
        int expect_at;
        if (drdy === 1'b1 && prev_drdy !== 1'b1) begin
            expect_at = seen_drdy ? last_drdy + 16 : n_first_drdy;
            check(K_TIME, cal_done === 1'b1 && ncyc == expect_at,
                  $sformatf("DRDY rose at edge %0d after the release (CAL_DONE %b), expected edge %0d",
                            ncyc, cal_done, expect_at));
            check(K_TIME, prev_trk === 1'b0 && dut.trk === 1'b1 && trk_fall == ncyc - 10,
                  $sformatf("trk fell at edge %0d, expected %0d, and rises with DRDY (trk %b before, %b now)",
                            trk_fall, ncyc - 10, prev_trk, dut.trk));
            check(K_TIME, !dout_bad, $sformatf("DOUT changed without DRDY %s", dout_bad_at));
            check(K_TRIM, trim_cal >= 0 && dut.trim === 7'(trim_cal) && dut.hs === 1'b1 && cal_done === 1'b1,
                  $sformatf("during the conversions trim %0d hs %b CAL_DONE %b, expected trim %0d hs 1 CAL_DONE 1",
                            dut.trim, dut.hs, cal_done, trim_cal));
            seen_drdy = 1;
            last_drdy = ncyc;
            dout_bad  = 0;
            width_due = 1;
        end else begin
            if (width_due) check(K_TIME, drdy === 1'b0, "DRDY high for more than one CLK cycle");
            width_due = 0;
            if (dout !== prev_dout && !dout_bad) begin
                dout_bad = 1;
                dout_bad_at = $sformatf("at edge %0d, %0d -> %0d", ncyc, prev_dout, dout);
            end
        end
        if (prev_trk === 1'b1 && dut.trk === 1'b0) trk_fall = ncyc;
        if (dut.trk !== 1'b1 && cal_done !== 1'b1) trk_cal_bad = 1;
        prev_drdy = drdy;
        prev_trk  = dut.trk;
        prev_dout = dout;
    endfunction

    // ---- the comparator offset and trim step written into the model ----
    real cur_off, cur_step;
    task automatic set_offset(input real o, input real s);
        cur_off = o;
        cur_step = s;
        dut.u_ana.off  = o;
        dut.u_ana.step = s;
    endtask

    // ---- reset pulses ----
    // RST_N low at te + ofs for width ns (te: a rising edge; the pulse must start after the
    // samplers' 1 ns and end between edges or across them as the case asks)
    task automatic reset_pulse(input realtime te, input real ofs, input real width,
                               input real o, input real s);
        real dl;
        dl = (width < 2.0) ? width / 4.0 : 1.0;
        monitors_close("a reset");
        #(te + ofs - $realtime);
        rst_n = 1'b0;
        set_offset(o, s);
        #(dl);
        xsample();
        check_reset_outputs("just after RST_N fell");
        #(width - 2.0 * dl);
        check_reset_outputs("just before RST_N rose");
        #(dl);
        rst_n = 1'b1;
        ncyc = 0;
        monitors_restart();
        #(dl);
        xsample();
    endtask

    bit first_start = 1;
    task automatic do_start(input real o, input real s);
        flush();
        if (first_start) begin
            // RST_N has been low since time 0: release it 15 ns after the second edge
            first_start = 0;
            set_offset(o, s);
            #(T_EDGE0 + TCLK + 15.0 - 1.0 - $realtime);
            check_reset_outputs("just before RST_N rose");
            #1 rst_n = 1'b1;
            ncyc = 0;
            monitors_restart();
            #1 xsample();
        end else begin
            @(posedge clk);
            reset_pulse($realtime, 15.0, 2.0 * TCLK, o, s);
        end
    endtask

    task automatic do_pulse(input string anchor, input int e, input real ofs, input real width,
                            input string phase, input real o, input real s);
        bit ok, in_phase;
        flush();
        ok = 1;
        if (anchor == "release") begin
            if (ncyc >= e) begin
                check(K_RESET, 1'b0, $sformatf("pulse at edge %0d after the release: already at edge %0d", e, ncyc));
                ok = 0;
            end
            while (ncyc < e) begin @(posedge clk); #1; end
        end else if (anchor == "drdy") begin
            next_drdy(ok);
            if (!ok) check(K_RESET, 1'b0, "pulse after a DRDY: no DRDY came");
            repeat (e) begin @(posedge clk); #1; end
        end else begin
            $fatal(1, "rtl_tb: pulse anchor %s is neither release nor drdy", anchor);
        end
        if (t_edge + ofs - 0.01 <= $realtime) begin @(posedge clk); #1; end   // an unreachable case
        #(t_edge + ofs - 0.01 - $realtime);
        if (phase == "cal")        in_phase = (cal_done === 1'b0);
        else if (phase == "conv")  in_phase = (cal_done === 1'b1 && dut.trk === 1'b0);
        else if (phase == "track") in_phase = (cal_done === 1'b1 && dut.trk === 1'b1);
        else $fatal(1, "rtl_tb: pulse phase %s is not cal, conv or track", phase);
        if (ok) check(K_RESET, in_phase, $sformatf("pulse %s %0d: outputs CAL_DONE %b trk %b, not in phase %s",
                                                  anchor, e, cal_done, dut.trk, phase));
        reset_pulse(t_edge, ofs, width, o, s);
    endtask

    // ---- calibration ----
    // the brute-force search: the code of least |x(k, hs = 1)|, and the gap to the next best
    task automatic brute(input real o, input real s, output int kb, output real gap);
        real best, second, v;
        best = 1.0e9; second = 1.0e9; kb = -1;
        for (int k = 0; k <= 127; k++) begin
            v = o + s * (k - 63.5 + 0.25);
            if (v < 0.0) v = -v;
            if (v < best) begin second = best; best = v; kb = k; end
            else if (v < second) second = v;
        end
        gap = (second - best) / s;
    endtask

    // one decision of each majority bit flipped at the controller's input: the read edges of
    // majority bit j (2, 1, 0; m = 2 - j) are WAIT + 4 (SETTLE + 1) + m (SETTLE + 3) + SETTLE
    // + 1 + p, p = 0..2; the decision read at an edge is latched at the fall of CLK before it
    task automatic flip_decisions(input int p2, input int p1, input int p0);
        int  p, e;
        logic v;
        for (int m = 0; m < 3; m++) begin
            p = (m == 0) ? p2 : (m == 1) ? p1 : p0;
            if (p < 0) continue;
            e = n_wait + 4 * (n_settle + 1) + m * (n_settle + 3) + n_settle + 1 + p;
            while (ncyc < e - 1 && rst_n === 1'b1) begin @(posedge clk); #1; end
            @(negedge clk);
            #1;
            v = dut.u_ana.dcmp;
            if (v === 1'b1) force dut.u_ctrl.dcmp = 1'b0;
            else            force dut.u_ctrl.dcmp = 1'b1;
            @(posedge clk);
            #1;
            check(K_TRIM, ncyc == e && dut.u_ctrl.dcmp === ~v,
                  $sformatf("decision %0d of trim bit %0d: controller's dcmp %b at edge %0d, forced to %b at edge %0d",
                            p, 2 - m, dut.u_ctrl.dcmp, ncyc, ~v, e));
            release dut.u_ctrl.dcmp;
            #1;
            check(K_TRIM, dut.u_ctrl.dcmp === v,
                  $sformatf("decision %0d of trim bit %0d: dcmp %b after the release of the force, expected %b",
                            p, 2 - m, dut.u_ctrl.dcmp, v));
        end
    endtask

    task automatic do_cal();
        bit   ok;
        int   want;
        real  gap;
        ok = 0;
        for (int i = 0; i < CAL_TIMEOUT; i++) begin
            @(posedge clk);
            #1;
            if (cal_done === 1'b1) begin ok = 1; break; end
        end
        if (!ok) check(K_TIME, 1'b0, $sformatf("CAL_DONE did not rise within %0d edges of the release", CAL_TIMEOUT));
        else     check(K_TIME, ncyc == n_cal, $sformatf("CAL_DONE rose %0d edges after the release, expected %0d", ncyc, n_cal));
        check(K_TIME, !trk_cal_bad, "trk fell during the calibration");
        brute(cur_off, cur_step, want, gap);
        if (gap < TIE)
            check(K_TRIM, 1'b0, $sformatf("offset %.4f mV step %.4f mV: two codes within %.3f steps, the case cannot be judged",
                                          cur_off * 1e3, cur_step * 1e3, gap));
        else
            check(K_TRIM, ok && dut.trim === 7'(want),
                  $sformatf("offset %.4f mV step %.4f mV: trim %0d, brute-force search %0d",
                            cur_off * 1e3, cur_step * 1e3, dut.trim, want));
        check(K_TRIM, ok && dut.hs === 1'b1, $sformatf("hs %b after the calibration, expected 1", dut.hs));
        trim_cal = (ok && !$isunknown(dut.trim)) ? int'(dut.trim) : -1;
    endtask

    // ---- conversions ----
    bit    pend;
    int    pend_want;
    string pend_what;

    task automatic next_drdy(output bit ok);
        ok = 0;
        for (int i = 0; i < DRDY_WAIT; i++) begin
            @(posedge clk);
            #1;
            if (drdy === 1'b1) begin ok = 1; break; end
        end
    endtask

    // the model's ideal code of v: its DAC weights g (read from the instance) and the equations
    // of its header, dvtop = sum_k d_k g_k VREF - g_sum v and dcmp = (0 - 0 - dvtop - x) > 0
    // without noise, in the order in which the model computes them, at the present trim
    function automatic int ideal_code(input real v);
        logic [9:0] c, tr;
        real x, sd, vd;
        c = 10'd0;
        x = cur_off + cur_step * ($itor(dut.trim) - 63.5 + (dut.hs ? 0.25 : -0.25));
        for (int b = 9; b >= 0; b--) begin
            tr = c | (10'd1 << b);
            sd = 0.0;
            for (int k = 0; k < 10; k++) if (tr[k]) sd += dut.u_ana.g[k];
            vd = 0.0 - 0.0 - (sd * vref - dut.u_ana.g_sum * v);
            if ((vd - x + 0.0) > 0.0) c = tr;
        end
        return int'(c);
    endfunction

    // read the pending conversion at this DRDY (ok: a DRDY came)
    function void read_pending(input bit ok);
        if (!pend) return;
        if (ok) check(K_CONV, dout === 10'(pend_want),
                      $sformatf("%s: DOUT %0d, expected %0d", pend_what, dout, pend_want));
        else    check(K_CONV, 1'b0, $sformatf("%s: no DRDY within %0d edges", pend_what, DRDY_WAIT));
        pend = 0;
    endfunction

    task automatic convert(input real v, input int want, input string what);
        bit ok;
        next_drdy(ok);
        read_pending(ok);
        if (!ok) begin
            check(K_CONV, 1'b0, $sformatf("%s: no DRDY within %0d edges to start it", what, DRDY_WAIT));
            return;
        end
        vin = v;
        pend = 1;
        pend_want = want;
        pend_what = what;
    endtask

    task automatic flush();
        bit ok;
        if (pend) begin
            next_drdy(ok);
            read_pending(ok);
        end
    endtask

    // ---- the case file ----
    initial begin
        string fname, cmd, anchor, phase, line;
        int    fd, r, k, e, n_cmd, f2, f1, f0;
        real   a, b, ofs, width;
        for (int i = 0; i < NK; i++) begin n_chk[i] = 0; n_fail[i] = 0; end
        xmask = '0; n_xs = 0; ncyc = 0; t_edge = 0; trim_cal = -1; pend = 0; n_cmd = 0;
        vref = VREF0;
        vin  = 0.5 * VREF0;
        // RST_N low from time 0, before any CLK edge; #0 lets every process reach its event
        // control first, so the controller's reset block sees RST_N fall from X
        #0 rst_n = 1'b0;
        monitors_restart();
        n_wait   = dut.u_ctrl.WAIT_CYCLES;
        n_settle = dut.u_ctrl.SETTLE_CYCLES;
        // 4 trim bits with one decision, 3 with a majority of three, each after SETTLE edges
        n_cal        = n_wait + 4 * (n_settle + 1) + 3 * (n_settle + 3);
        n_first_drdy = n_cal + n_settle + 10;
        #1 xsample();
        check_reset_outputs("1 ns after RST_N fell at time 0");
        check(K_TIME, n_cal <= 128, $sformatf("calibration takes %0d edges, more than 128", n_cal));
        if (!$value$plusargs("cases=%s", fname)) $fatal(1, "rtl_tb: +cases= missing");
        fd = $fopen(fname, "r");
        if (fd == 0) $fatal(1, "rtl_tb: cannot read %s", fname);
        #2;   // after the model has read its parameter file
        while (1) begin
            r = $fscanf(fd, "%s", cmd);
            if (r != 1) break;
            if (cmd == "#") begin
                r = $fgets(line, fd);
                continue;
            end
            n_cmd++;
            if (cmd == "start") begin
                if ($fscanf(fd, "%g %g", a, b) != 2) $fatal(1, "rtl_tb: bad start line");
                do_start(a, b);
            end else if (cmd == "pulse") begin
                if ($fscanf(fd, "%s %d %g %g %s %g %g", anchor, e, ofs, width, phase, a, b) != 7)
                    $fatal(1, "rtl_tb: bad pulse line");
                // both of its edges 3 ns or more away from a CLK edge (and the samplers' 1 ns)
                if (ofs < 3.0 || ofs > TCLK - 3.0 || width <= 0.0
                    || (ofs + width) - TCLK * $floor((ofs + width) / TCLK) < 3.0
                    || (ofs + width) - TCLK * $floor((ofs + width) / TCLK) > TCLK - 3.0)
                    $fatal(1, "rtl_tb: pulse %s %0d: RST_N would change within 3 ns of a CLK edge", anchor, e);
                do_pulse(anchor, e, ofs, width, phase, a, b);
            end else if (cmd == "cal") begin
                flush();
                do_cal();
            end else if (cmd == "calflip") begin
                if ($fscanf(fd, "%d %d %d", f2, f1, f0) != 3 || f2 > 2 || f1 > 2 || f0 > 2)
                    $fatal(1, "rtl_tb: bad calflip line");
                flush();
                fork
                    flip_decisions(f2, f1, f0);
                    do_cal();
                join
            end else if (cmd == "mid") begin
                if ($fscanf(fd, "%d", k) != 1 || k < 0 || k > 1023) $fatal(1, "rtl_tb: bad mid line");
                convert((k + 0.5) * vref / 1024.0, k, $sformatf("mid-code %0d", k));
            end else if (cmd == "vin") begin
                if ($fscanf(fd, "%g", a) != 1) $fatal(1, "rtl_tb: bad vin line");
                convert(a, ideal_code(a), $sformatf("VIN %.6f V (trim %0d)", a, dut.trim));
            end else begin
                $fatal(1, "rtl_tb: unknown command %s", cmd);
            end
        end
        $fclose(fd);
        flush();
        monitors_close("the end");
        $display("RTL cases %0d", n_cmd);
        for (int i = 0; i < NK; i++)
            $display("RTL kind %s checks %0d failures %0d", kname[i], n_chk[i], n_fail[i]);
        $display("RTL unknown bits %0d of 32 samples %0d", $countones(xmask), n_xs);
        $display("RTL checks %0d failures %0d unknown %0d", n_chk[0] + n_chk[1] + n_chk[2] + n_chk[3],
                 n_fail[0] + n_fail[1] + n_fail[2] + n_fail[3], $countones(xmask));
        $finish;
    end
endmodule
