// Bench sequencer of the cal bench (not part of the product): the controller tulsar_ctrl runs
// its start-up trim search on the comparator; then this sequencer measures the comparator's
// input offset four times by successive approximation of the bench's input code, which the
// bench turns into a voltage on the comparator's inn input:
//   phase 0: the trim code the controller found, with its half-step unit on (offset after trim)
//   phase 1: code 63 with the half-step unit on, the code nearest zero (offset before trim)
//   phase 2: code 0, phase 3: code 127 (the trim's reach at either end)
// Each phase lets stage 1 settle for SETTLE_CYCLES, then takes 12 trials of one cycle each: a
// trial bit is kept while dcmp = 1 (inp above inn plus the offset, so inn may rise further).
// A trial is set at a rising CLK edge and its decision is read at the next one.
// Results are printed by $display as "cal_result phase=P trim=T hs=H code=C".
`timescale 1ns/1ps
module tulsar_cal_bench #(
    parameter int SETTLE_CYCLES = 2,   // stage 1 settles in tens of ns after a trim change
    parameter int VBITS         = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             dcmp,
    output logic [6:0]       trim,
    output logic             hs,
    output logic [VBITS-1:0] vcode,      // bench input code; mid code = inputs equal
    output logic             cal_done,
    output logic             done        // all four measurements taken
);
    logic       trk;
    logic [9:0] d, dout;
    logic       drdy;
    logic [6:0] c_trim;
    logic       c_hs;

    tulsar_ctrl u_ctrl (.clk, .rst_n, .dcmp, .trk, .d, .trim(c_trim), .hs(c_hs), .dout, .drdy,
                        .cal_done);

    logic [1:0]       phase;
    logic [VBITS-1:0] sar, mask;
    logic [3:0]       cnt;
    logic             measuring;
    logic [6:0]       found;
    logic [VBITS-1:0] res [4];   // final code of each phase

    always_comb begin
        if (!measuring || phase == 2'd0) begin
            trim = c_trim;
            hs   = c_hs;
        end else begin
            trim = (phase == 2'd1) ? 7'd63 : (phase == 2'd2) ? 7'd0 : 7'd127;
            hs   = 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= 2'd0;
            sar       <= VBITS'(1) << (VBITS - 1);
            mask      <= '0;
            cnt       <= '0;
            measuring <= 1'b0;
            done      <= 1'b0;
            vcode     <= VBITS'(1) << (VBITS - 1);
            found     <= '0;
        end else if (cal_done && !done) begin
            if (!measuring) begin
                measuring <= 1'b1;
                found     <= c_trim;
                cnt       <= '0;
                mask      <= '0;
            end else if (mask == '0) begin
                // settling on the phase's trim code with the input at mid code
                if (cnt == 4'(SETTLE_CYCLES - 1)) begin
                    cnt   <= '0;
                    mask  <= VBITS'(1) << (VBITS - 1);
                    sar   <= VBITS'(1) << (VBITS - 1);
                    vcode <= VBITS'(1) << (VBITS - 1);
                end else begin
                    cnt <= cnt + 4'd1;
                end
            end else begin
                // decision on the trial set at the previous edge, read now (one cycle a bit,
                // as the controller's own search: the input settles while CLK is high)
                if (mask[0]) begin
                    $display("cal_result phase=%0d trim=%0d hs=%0d code=%0d", phase, trim, hs,
                             dcmp ? sar : (sar & ~mask));
                    res[phase] <= dcmp ? sar : (sar & ~mask);
                    mask  <= '0;
                    vcode <= VBITS'(1) << (VBITS - 1);
                    if (phase == 2'd3) done <= 1'b1;
                    phase <= phase + 2'd1;
                end else begin
                    sar   <= (dcmp ? sar : (sar & ~mask)) | (mask >> 1);
                    vcode <= (dcmp ? sar : (sar & ~mask)) | (mask >> 1);
                    mask  <= mask >> 1;
                end
            end
        end
    end
endmodule
