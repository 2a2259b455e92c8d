// ==========================================================================================
// cal_wrap -- bench sequencer of the cal and temphold_clocked benches (not part of the product)
// Ports : clk, rst_n, dcmp in; trim[6:0], hs, vcode[11:0], cal_done, cmp_en, done out
// Role  : the controller tulsar_ctrl runs its start-up trim search on the comparator; then this
//         sequencer measures the comparator's input offset by successive approximation of the
//         bench's input code, which the bench turns into a voltage on the comparator's inn.
// ==========================================================================================
// Phases, in order:
//   phase 0: the trim code the controller found (or FORCE_TRIM), half-step unit on (offset after
//            trim): a window of 2^NB0 codes about the mid code, 25 uV a code
//   phase 1: code 63 with the half-step unit on, the code nearest zero (offset before trim): a
//            window of 2^NB1 codes (25 uV) about the code predicted from phase 0 and the
//            nominal trim step, STEP_X10 / 10 codes a trim code
//   phase 2: code 0, phase 3: code 127, half-step unit on (the trim's reach at either end):
//            windows of 2^NBW2 and 2^NBW3 trials of 8 codes (200 uV), about the codes predicted
//            from the earlier phases (phase 2: the step that phases 0 and 1 show, or the
//            nominal one when the code found is within 16 of 63; phase 3: the step that
//            phases 1 and 2 show)
// Each phase settles after its trim change (SETTLE_CYCLES, and SETTLE_WIDE for phases 2 and 3,
// whose trim changes are the largest: their last decisions come 11 cycles after the change, as
// with the whole-range search this sequencer had before).
// LAST_PHASE = 0 stops after phase 0 (the clocked temperature hold).
// Each phase then bisects the input code from its window's middle down to its own last bit, one trial a cycle: a trial bit is kept while
// dcmp = 1 (inp above inn plus the offset, so inn may rise further). A trial is set at a rising
// CLK edge and its decision is read at the next one. A window is clipped to the bench's codes
// 0..4095; a result on a window's first or last code means the offset lay outside it, and the
// bench (benches/cal.py) refuses it.
// The controller's code is printed at CAL_DONE as "cal_found trim=T hs=H"; results by $display as
//   "cal_result phase=P trim=T hs=H code=C lsb=L lo=A hi=B"
// C is the last code kept, L the code step of that phase's trials, A and B the window's first
// and last codes on that grid.
// Comparator clock enable (cmp_en, registered one cycle ahead as the controller's): the
// controller's own through its search, then the sequencer's: a cycle is clocked only when the
// sequencer reads its decision (not its settling cycles), and none once done.
`timescale 1ns/1ps
module tulsar_cal_bench #(
    parameter int SETTLE_CYCLES = 2,   // stage 1 settles in tens of ns after a trim change
    parameter int SETTLE_WIDE   = 4,   // phases 2 and 3 (the trim's ends): 4 and 5 cycles
    parameter int VBITS         = 12,
    parameter int NB0           = 8,   // phase 0: window of 2^NB0 codes (+/-3.2 mV)
    parameter int NB1           = 9,   // phase 1: window of 2^NB1 codes (+/-6.4 mV)
    parameter int NBW2          = 7,   // phase 2: 2^NBW2 trials of 8 codes (+/-12.8 mV)
    parameter int NBW3          = 6,   // phase 3: 2^NBW3 trials of 8 codes (+/-6.4 mV)
    parameter int WLSB_LOG      = 3,   // phases 2 and 3: trials 2^WLSB_LOG codes (200 uV) apart
    parameter int STEP_X10      = 124, // nominal trim step, in tenths of a bench code (0.31 mV)
    parameter int FORCE_TRIM    = -1,  // phase 0's code: -1 the controller's, else this one
    parameter int LAST_PHASE    = 3    // 0: stop after phase 0; 3: all four phases
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             dcmp,
    output logic [6:0]       trim,
    output logic             hs,
    output logic [VBITS-1:0] vcode,      // bench input code; mid code = inputs equal
    output logic             cal_done,
    output logic             cmp_en,     // clkgen's enable: clock the comparator next cycle
    output logic             done        // every measurement taken
);
    logic       trk;
    logic [9:0] d, dout;
    logic       drdy;
    logic [6:0] c_trim;
    logic       c_hs;
    logic       c_cmp_en;

    tulsar_ctrl u_ctrl (.clk, .rst_n, .dcmp, .trk, .cmp_en(c_cmp_en), .d, .trim(c_trim),
                        .hs(c_hs), .dout, .drdy, .cal_done);

    localparam int NCODE = 1 << VBITS;
    localparam logic [VBITS-1:0] MID = VBITS'(1) << (VBITS - 1);
    localparam int WLSB = 1 << WLSB_LOG;
    initial begin
        if (NB0 < 2 || NB0 >= VBITS || NB1 < 2 || NB1 >= VBITS || NBW2 < 2 || NBW2 + WLSB_LOG >= VBITS
            || NBW3 < 2 || NBW3 + WLSB_LOG >= VBITS)
            $fatal(1, "tulsar_cal_bench: windows must be narrower than the bench's code range");
        if (FORCE_TRIM < -1 || FORCE_TRIM > 127 || !(LAST_PHASE == 0 || LAST_PHASE == 3))
            $fatal(1, "tulsar_cal_bench: FORCE_TRIM -1..127, LAST_PHASE 0 or 3");
    end

    logic [1:0]       phase;
    logic [VBITS-1:0] sar, mask; // bisection above the window's base, one-hot trial bit
    logic [VBITS-1:0] wbase;     // the running phase's window base
    logic [3:0]       cnt;
    logic             measuring;
    logic [6:0]       found;     // phase 0's code
    logic [VBITS-1:0] res [4];   // final code of each phase
    logic [VBITS-1:0] res_lo [4];// its window's base

    // a phase's first trial bit (half its window) and its last (the code step of its trials)
    function automatic logic [VBITS-1:0] top_bit(input logic [1:0] p);
        case (p)
            2'd0: return VBITS'(1) << (NB0 - 1);
            2'd1: return VBITS'(1) << (NB1 - 1);
            2'd2: return VBITS'(1) << (NBW2 + WLSB_LOG - 1);
            default: return VBITS'(1) << (NBW3 + WLSB_LOG - 1);
        endcase
    endfunction
    function automatic logic [VBITS-1:0] last_bit(input logic [1:0] p);
        return (p == 2'd0 || p == 2'd1) ? VBITS'(1) : VBITS'(WLSB);
    endfunction
    function automatic int settle(input logic [1:0] p);
        return (p == 2'd2) ? SETTLE_WIDE : (p == 2'd3) ? SETTLE_WIDE + 1 : SETTLE_CYCLES;
    endfunction
    // the window's base for a predicted code: the window centred on it, on the phase's grid,
    // clipped to the bench's codes
    function automatic logic [VBITS-1:0] window(input logic [1:0] p, input int pred);
        int span, b;
        span = 2 * int'(top_bit(p));
        b = pred - span / 2;
        b = b - (b % int'(last_bit(p)) + int'(last_bit(p))) % int'(last_bit(p));
        if (b < 0) b = 0;
        if (b > NCODE - span) b = NCODE - span;
        return VBITS'(b);
    endfunction
    // predicted codes: the threshold code falls as the trim code rises, by the step (in bench
    // codes) a trim code
    function automatic int predict(input logic [1:0] p);
        int k0, k1, k2, c, sx10;
        k0 = int'(res[0]); k1 = int'(res[1]); k2 = int'(res[2]); c = int'(found);
        case (p)
            2'd0: return int'(MID);
            2'd1: return k0 + ((c - 63) * STEP_X10) / 10;
            2'd2: begin
                sx10 = (c - 63 >= 16 || 63 - c >= 16) ? ((k1 - k0) * 10) / (c - 63) : STEP_X10;
                return k1 + (63 * sx10) / 10;
            end
            default: return k1 - (64 * (k2 - k1)) / 63;
        endcase
    endfunction

    always_comb begin
        if (!measuring || phase == 2'd0) begin
            trim = (measuring && FORCE_TRIM >= 0) ? 7'(FORCE_TRIM) : c_trim;
            hs   = measuring ? 1'b1 : c_hs;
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
            wbase     <= '0;
            cnt       <= '0;
            measuring <= 1'b0;
            done      <= 1'b0;
            vcode     <= MID;
            found     <= '0;
            b_cmp_en  <= 1'b0;
        end else if (cal_done && !done) begin
            // clock the next cycle when the edge after next reads a decision: the last settling
            // cycle's successor (the first trial) and every trial's but the last's
            b_cmp_en <= measuring && (mask == '0 ? int'(cnt) >= settle(phase) - 2
                        : ((mask & last_bit(phase)) == '0 && ((mask >> 1) & last_bit(phase)) == '0));
            if (!measuring) begin
                $display("cal_found trim=%0d hs=%0d", c_trim, c_hs);
                measuring <= 1'b1;
                found     <= (FORCE_TRIM >= 0) ? 7'(FORCE_TRIM) : c_trim;
                cnt       <= '0;
                mask      <= '0;
            end else if (mask == '0) begin
                // settling on the phase's trim code with the input at its window's middle
                if (cnt == 4'(settle(phase) - 1)) begin
                    cnt   <= '0;
                    mask  <= top_bit(phase);
                    sar   <= top_bit(phase);
                    wbase <= window(phase, predict(phase));
                    vcode <= window(phase, predict(phase)) + top_bit(phase);
                end else begin
                    cnt <= cnt + 4'd1;
                end
            end else begin
                // decision on the trial set at the previous edge, read now (one cycle a bit,
                // as the controller's own search: the input settles while CLK is high)
                if ((mask & last_bit(phase)) != '0) begin
                    if ($isunknown(dcmp)) $display("cal_error phase=%0d: decision unknown", phase);
                    $display("cal_result phase=%0d trim=%0d hs=%0d code=%0d lsb=%0d lo=%0d hi=%0d",
                             phase, trim, hs, wbase + kept, last_bit(phase), wbase,
                             wbase + 2 * top_bit(phase) - last_bit(phase));
                    res[phase] <= wbase + kept;
                    res_lo[phase] <= wbase;
                    mask  <= '0;
                    if (phase == 2'(LAST_PHASE)) done <= 1'b1;
                    phase <= phase + 2'd1;
                end else begin
                    sar   <= kept | (mask >> 1);
                    vcode <= wbase + (kept | (mask >> 1));
                    mask  <= mask >> 1;
                end
            end
        end
    end
endmodule
