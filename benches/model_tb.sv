// ============================================================================================
// model_tb -- the real-number model's test bench: model bench (Verilator), staircase (Icarus)
// Ports : none (top); drives tulsar_model's VIN, VREF, CLK, RST_N and reads DOUT, DRDY
// Role  : runs the model as the macro runs: reset, the start-up trim search, then conversions
//         back to back, and writes what it converted to the file +out=FILE:
//   +mode=dnl    every code transition k = 1..1023, by bisection of VIN (run with
//                +tulsar_noiseless): "trans k VIN" lines
//   +mode=sine   a sine of +cycles=M cycles in +n=N conversions, amplitude +amp=A (share of
//                half the reference) about VREF / 2: "code c" lines, one a conversion
//   +mode=levels the levels (V) read from +levels=FILE, one a conversion: "code c" lines
// ============================================================================================
// Timing: CLK 16 MHz, first rising edge at 20 ns; RST_N released at 50 ns. VIN is set right
// after a DRDY (tracking starts there) and so is sampled by the next conversion. The sine is
// written on a 6.25 ns grid locked to CLK (10 points a cycle), while the model tracks, so that
// every sampling edge falls on a point; the model takes VIN as linear between points (at
// 497.8 kHz and 0.49 V the chord departs from the sine by 23 uV at most, alike at every
// sample: a fixed droop of the tracked signal, not a distortion).
`timescale 1ns/1ps
module model_tb;
    localparam real TCLK  = 62.5;
    localparam real VREF0 = 1.0;

    real        vin, vref;
    logic       clk, rst_n;
    logic [9:0] dout;
    logic       drdy, cal_done;
    int         fo;
    string      mode, outf;

    tulsar_model dut (.VIN(vin), .VREF(vref), .CLK(clk), .RST_N(rst_n),
                      .DOUT(dout), .DRDY(drdy), .CAL_DONE(cal_done));

    initial begin
        clk = 1'b0;
        #20 clk = 1'b1;
        forever #(TCLK / 2.0) clk = ~clk;
    end

    // one conversion of v: set after a DRDY, read at the next
    task automatic convert(input real v, output int code);
        @(posedge drdy);
        vin = v;
        @(posedge drdy);
        #1;
        if ($isunknown(dout)) $fatal(1, "model_tb: DOUT unknown");
        code = int'(dout);
    endtask

    // the transition to code k: the least VIN that converts to k or above. lo comes in as a
    // VIN known to convert below k - 1 (the last transition's lower end), so it is below k too
    task automatic transition(input int k, input real lsb, inout real lo, output real vt);
        real hi, mid;
        int c, i;
        hi = lo + 2.5 * lsb;
        convert(hi, c);
        while (c < k) begin hi += 2.0 * lsb; convert(hi, c); end
        for (i = 0; i < 11; i++) begin          // 2.5 LSB / 2^11: 0.0012 LSB
            mid = 0.5 * (lo + hi);
            convert(mid, c);
            if (c >= k) hi = mid; else lo = mid;
        end
        vt = 0.5 * (lo + hi);
    endtask

    initial begin
        int   k, n, m, c, fl, r;
        real  amp, lsb, vt, w, v, t0, lo;
        string lf;
        vref = VREF0;
        vin = 0.5 * VREF0;
        rst_n = 1'b0;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: +mode= missing");
        if (!$value$plusargs("out=%s", outf)) $fatal(1, "model_tb: +out= missing");
        fo = $fopen(outf, "w");
        if (fo == 0) $fatal(1, "model_tb: cannot write %s", outf);
        #50 rst_n = 1'b1;
        @(posedge cal_done);
        $fdisplay(fo, "# trim %0d", dut.u_ctrl.trim);
        lsb = vref / 1024.0;
        if (mode == "dnl") begin
            lo = -2.0 * lsb;
            convert(lo, c);
            if (c != 0) $fatal(1, "model_tb: VIN = -2 LSB converts to %0d", c);
            for (k = 1; k <= 1023; k++) begin
                transition(k, lsb, lo, vt);
                $fdisplay(fo, "trans %0d %.9e", k, vt);
            end
        end else if (mode == "sine") begin
            if (!$value$plusargs("n=%d", n)) $fatal(1, "model_tb: +n= missing");
            if (!$value$plusargs("cycles=%d", m)) $fatal(1, "model_tb: +cycles= missing");
            if (!$value$plusargs("amp=%g", amp)) $fatal(1, "model_tb: +amp= missing");
            // start on the grid: a DRDY edge is a CLK edge
            for (k = 0; k < 4; k++) @(posedge drdy);
            t0 = $realtime;
            w = 6.283185307179586 * m / (n * 16.0 * TCLK);     // rad/ns
            fork
                // written only while the model tracks (its controller's trk, read here by
                // name): the model needs vin then and at the sampling edge, which is a point
                forever begin
                    @(posedge dut.u_ctrl.trk);
                    while (dut.u_ctrl.trk === 1'b1) begin
                        vin = 0.5 * vref + amp * 0.5 * vref * $sin(w * ($realtime - t0));
                        #6.25;
                    end
                end
                begin
                    for (k = 0; k < n + 1; k++) begin
                        @(posedge drdy);
                        #1;
                        if ($isunknown(dout)) $fatal(1, "model_tb: DOUT unknown");
                        // the first DRDY ends the conversion sampled before the sine began
                        if (k > 0) $fdisplay(fo, "code %0d", dout);
                    end
                end
            join_any
            disable fork;
        end else if (mode == "levels") begin
            if (!$value$plusargs("levels=%s", lf)) $fatal(1, "model_tb: +levels= missing");
            fl = $fopen(lf, "r");
            if (fl == 0) $fatal(1, "model_tb: cannot read %s", lf);
            while (!$feof(fl)) begin
                r = $fscanf(fl, "%g\n", v);
                if (r != 1) break;
                convert(v, c);
                $fdisplay(fo, "code %0d", c);
            end
            $fclose(fl);
        end else begin
            $fatal(1, "model_tb: unknown mode %s", mode);
        end
        $fdisplay(fo, "# end");
        $fclose(fo);
        $finish;
    end
endmodule
