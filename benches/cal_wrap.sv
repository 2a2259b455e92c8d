// Bench sequencer of the cal bench (not part of the product): the controller tulsar_ctrl runs
// its start-up trim search on the comparator; then this sequencer measures the comparator's
// input offset four times by successive approximation of the bench's input code, which the
// bench turns into a voltage on the comparator's inn input:
//   phase 0: the trim code the controller found, with its half-step unit on (offset after trim)
//   phase 1: code 63 with the half-step unit on, the code nearest zero (offset before trim)
//   phase 2: code 0, phase 3: code 127 (the trim's reach at either end)
// Each phase lets stage 1 settle for SETTLE_CYCLES, then bisects the input code from the mid
// code (2048) down to its own last bit, one trial a cycle: a trial bit is kept while dcmp = 1
// (inp above inn plus the offset, so inn may rise further). A trial is set at a rising CLK edge
// and its decision is read at the next one. Phase 0 searches a window of +/-2^(NB0-1) codes
// about the mid code to the bench's full resolution (its offset is a fraction of a millivolt);
// phase 1 the whole code range to NB1 bits, phases 2 and 3 to NB_WIDE bits (their offsets
// span tens of mV, and the reach is judged against 13.5 mV).
// Results are printed by $display as "cal_result phase=P trim=T hs=H code=C lsb=L": C is the
// last code kept, L the code step of that phase's last bit.
// Comparator clock enable (cmp_en, registered one cycle ahead as the controller's): the
// controller's own through its search, then the sequencer's: a cycle is clocked only when the
// sequencer reads its decision (not its settling cycles), and none once done.
`timescale 1ns/1ps
module tulsar_cal_bench #(
    parameter int SETTLE_CYCLES = 2,   // stage 1 settles in tens of ns after a trim change
    parameter int VBITS         = 12,
    parameter int NB0           = 8,   // phase 0: bits below and including the window's top
    parameter int NB1           = 12,  // phase 1: bits from the MSB
    parameter int NB_WIDE       = 9    // phases 2 and 3: bits from the MSB
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             dcmp,
    output logic [6:0]       trim,
    output logic             hs,
    output logic [VBITS-1:0] vcode,      // bench input code; mid code = inputs equal
    output logic             cal_done,
    output logic             cmp_en,     // clkgen's enable: clock the comparator next cycle
    output logic             done        // all four measurements taken
);
    logic       trk;
    logic [9:0] d, dout;
    logic       drdy;
    logic [6:0] c_trim;
    logic       c_hs;
    logic       c_cmp_en;

    tulsar_ctrl u_ctrl (.clk, .rst_n, .dcmp, .trk, .cmp_en(c_cmp_en), .d, .trim(c_trim),
                        .hs(c_hs), .dout, .drdy, .cal_done);

    localparam logic [VBITS-1:0] MID = VBITS'(1) << (VBITS - 1);

    logic [1:0]       phase;
    logic [VBITS-1:0] sar, mask; // bisection of the code above the phase's base, one-hot trial bit
    logic [3:0]       cnt;
    logic             measuring;
    logic [6:0]       found;
    logic [VBITS-1:0] res [4];   // final code of each phase

    // A phase's window: vcode = base + sar; its first trial bit (top) and its last (lsb).
    // Phase 0: base MID - 2^(NB0-1), bits NB0-1 .. 0; phase 1: base 0, bits VBITS-1 ..
    // VBITS-NB1; phases 2 and 3: base 0, bits VBITS-1 .. VBITS-NB_WIDE. The first trial of every
    // phase is the mid code.
    function automatic logic [VBITS-1:0] top_bit(input logic [1:0] p);
        return (p == 2'd0) ? (VBITS'(1) << (NB0 - 1)) : MID;
    endfunction
    function automatic logic [VBITS-1:0] last_bit(input logic [1:0] p);
        return (p == 2'd0) ? VBITS'(1) : (p == 2'd1) ? (VBITS'(1) << (VBITS - NB1))
                                                     : (VBITS'(1) << (VBITS - NB_WIDE));
    endfunction
    function automatic logic [VBITS-1:0] base(input logic [1:0] p);
        return (p == 2'd0) ? (MID - top_bit(2'd0)) : '0;
    endfunction
    initial begin
        if (NB0 < 2 || NB0 >= VBITS || NB1 < 2 || NB1 > VBITS || NB_WIDE < 2 || NB_WIDE > VBITS)
            $fatal(1, "tulsar_cal_bench: 2 <= NB0 < VBITS, 2 <= NB1, NB_WIDE <= VBITS required");
    end

    always_comb begin
        if (!measuring || phase == 2'd0) begin
            trim = c_trim;
            hs   = c_hs;
        end else begin
            trim = (phase == 2'd1) ? 7'd63 : (phase == 2'd2) ? 7'd0 : 7'd127;
            hs   = 1'b1;
        end
    end

    // clkgen's enable, registered one cycle ahead as the controller's: the controller's own until
    // CAL_DONE, then the sequencer's, high exactly through the cycle before each cycle whose
    // decision the sequencer reads (its settling cycles are not clocked), low once done
    logic b_cmp_en;
    assign cmp_en = cal_done ? (b_cmp_en & ~done) : c_cmp_en;

    // the code kept after the decision on the trial bit mask
    wire [VBITS-1:0] kept = dcmp ? sar : (sar & ~mask);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= 2'd0;
            sar       <= '0;
            mask      <= '0;
            cnt       <= '0;
            measuring <= 1'b0;
            done      <= 1'b0;
            vcode     <= MID;
            found     <= '0;
            b_cmp_en  <= 1'b0;
        end else if (cal_done && !done) begin
            // clock the next cycle when the edge after next reads a decision (settling cycles
            // beyond two would be clocked too)
            b_cmp_en <= measuring && (mask == '0 ||
                        ((mask & last_bit(phase)) == '0 && ((mask >> 1) & last_bit(phase)) == '0));
            if (!measuring) begin
                measuring <= 1'b1;
                found     <= c_trim;
                cnt       <= '0;
                mask      <= '0;
            end else if (mask == '0) begin
                // settling on the phase's trim code with the input at mid code
                if (cnt == 4'(SETTLE_CYCLES - 1)) begin
                    cnt   <= '0;
                    mask  <= top_bit(phase);
                    sar   <= top_bit(phase);
                    vcode <= base(phase) + top_bit(phase);   // = MID in every phase
                end else begin
                    cnt <= cnt + 4'd1;
                end
            end else begin
                // decision on the trial set at the previous edge, read now (one cycle a bit,
                // as the controller's own search: the input settles while CLK is high)
                if ((mask & last_bit(phase)) != '0) begin
                    if ($isunknown(dcmp)) $display("cal_error phase=%0d: decision unknown", phase);
                    $display("cal_result phase=%0d trim=%0d hs=%0d code=%0d lsb=%0d", phase, trim,
                             hs, base(phase) + kept, last_bit(phase));
                    res[phase] <= base(phase) + kept;
                    mask  <= '0;
                    vcode <= MID;
                    if (phase == 2'd3) done <= 1'b1;
                    phase <= phase + 2'd1;
                end else begin
                    sar   <= kept | (mask >> 1);
                    vcode <= base(phase) + (kept | (mask >> 1));
                    mask  <= mask >> 1;
                end
            end
        end
    end
endmodule
