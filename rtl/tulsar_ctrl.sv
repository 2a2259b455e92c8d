// ============================================================================================
// tulsar_ctrl -- controller of the tulsar SAR ADC macro (synthesisable SystemVerilog)
// Ports : clk, rst_n, dcmp in; trk, cmp_en, d[9:0], trim[6:0], hs, dout[9:0], drdy, cal_done out
// Role  : sequencer and the one successive-approximation register that serves both the
//         conversions and the start-up trim search of the comparator offset.
// ============================================================================================
// Timing (one CLK cycle = 62.5 ns at 16 MHz; 16 cycles a conversion):
//   cycle 0 edge : trk falls (sampling instant; clkgen opens the top switches, then the input
//                  switch, then releases the bottom plates), MSB trial set on d.
//   cycle 1..10  : at each rising edge the comparator's decision on the bit under trial is read
//                  (dcmp = 1: the input is above the trial level, keep the bit), the next trial set.
//   cycle 10 edge: b0 read, DOUT loaded, DRDY high for one cycle, trk rises (tracking, 6 cycles).
// Calibration after RST_N rises: trk held high (top switches and the short switch closed, the
// comparator's inputs shorted at vcm); WAIT_CYCLES for the bias to settle; then a 7-bit
// successive approximation of the trim code, MSB first, with the half-step unit off; each bit
// waits SETTLE_CYCLES for stage 1 to settle, then takes one decision, or the majority of three
// for the last three bits; then the half-step unit is switched on, CAL_DONE rises, and the
// first conversion samples SETTLE_CYCLES edges later, so that the half step has settled as
// long before the first decision as any trim bit before its own.
// Trim sense: raising the code makes dcmp = 1 less likely with the inputs shorted, so a trial bit
// is kept while dcmp is still 1.
// Comparator clock enable: the comparator is clocked (stage 2 amplifies while CLK is high, the
// latch regenerates while CLK is low) only in the cycles whose decision is read at the edge
// that ends them. cmp_en is registered one cycle ahead: it is high through cycle k - 1 when
// cycle k is to be clocked, so that clkgen latches it while CLK is low and gates both phases
// of cycle k without a race against this register's own edge.
`timescale 1ns/1ps
module tulsar_ctrl #(
    parameter int WAIT_CYCLES   = 40,  // bias settling after reset: its row allows 2 us (32 cycles)
    parameter int SETTLE_CYCLES = 2    // stage-1 settling after a trim step, before a decision
) (
    input  logic       clk,
    input  logic       rst_n,      // asynchronous, active low; no glitch filter
    input  logic       dcmp,       // comparator: 1 when vdum > vtop (input above the trial level)
    output logic       trk,        // 1: tracking or calibrating (top switches and short closed)
    output logic       cmp_en,     // 1: the next cycle's decision is read (clock the comparator)
    output logic [9:0] d,          // DAC bits under trial, MSB first
    output logic [6:0] trim,       // comparator trim code (offset binary)
    output logic       hs,         // half-step unit of the trim
    output logic [9:0] dout,       // last conversion result
    output logic       drdy,       // one-cycle strobe when dout is loaded
    output logic       cal_done    // trim search finished
);
    // The counter is sized from the parameters, so no value is cut.
    localparam int CNT_MAX = (WAIT_CYCLES > SETTLE_CYCLES) ? WAIT_CYCLES : SETTLE_CYCLES;
    localparam int CW      = $clog2(CNT_MAX + 1);
    initial begin
        if (WAIT_CYCLES < 1 || SETTLE_CYCLES < 1 || SETTLE_CYCLES > 13)
            $fatal(1, "tulsar_ctrl: WAIT_CYCLES >= 1 and 1 <= SETTLE_CYCLES <= 13 required");
    end

    typedef enum logic [1:0] {S_WAIT, S_CAL, S_CONV} state_t;
    // Timing state: everything that decides when a decision is read (none of it depends on dcmp)
    typedef struct packed {
        state_t          state;
        logic [CW-1:0]   cnt;      // bias wait and trim settling counter
        logic [1:0]      taken;    // decisions taken on the current trim bit
        logic [3:0]      cyc;      // conversion cycle 0..15
        logic [9:0]      mask;     // one-hot: the bit under trial
    } tim_t;

    tim_t        t, t_n;
    logic [9:0]  sar;       // the one successive-approximation register (trim: its low 7 bits)
    logic [6:0]  trim_q;    // trim code: nearest zero until the search ends, then the result
    logic        v1, v2;    // first two decisions on a majority bit

    // The last three trim bits take a majority of three decisions.
    function automatic logic is_majority(tim_t x);
        return (x.state == S_CAL) && (x.mask[2:0] != 3'b000);
    endfunction

    // Does the edge that ends the cycle in state x read a decision?
    function automatic logic reads(tim_t x);
        case (x.state)
            S_CAL:   return x.cnt == CW'(SETTLE_CYCLES);
            S_CONV:  return (x.cyc <= 4'd9) && (x.mask != 10'd0);
            default: return 1'b0;
        endcase
    endfunction

    // The timing state after one edge.
    function automatic tim_t step(tim_t x);
        tim_t y = x;
        case (x.state)
            S_WAIT:
                if (x.cnt == CW'(WAIT_CYCLES - 1)) begin
                    y.state = S_CAL;
                    y.cnt   = '0;
                    y.mask  = 10'b00_0100_0000;     // trim MSB under trial
                end else begin
                    y.cnt = x.cnt + 1'b1;
                end
            S_CAL:
                if (x.cnt != CW'(SETTLE_CYCLES)) begin
                    y.cnt = x.cnt + 1'b1;           // stage 1 settles on the new code
                end else if (x.taken + 2'd1 != (is_majority(x) ? 2'd3 : 2'd1)) begin
                    y.taken = x.taken + 2'd1;       // more decisions to come on this bit
                end else begin
                    y.cnt   = '0;
                    y.taken = 2'd0;
                    if (x.mask[0]) begin
                        y.state = S_CONV;
                        y.mask  = 10'd0;
                        // the first sampling edge comes SETTLE_CYCLES edges later, so its
                        // MSB decision is read SETTLE_CYCLES + 1 edges after the half step
                        // switched on, as every trim bit's decision after its trial
                        y.cyc   = 4'(16 - SETTLE_CYCLES);
                    end else begin
                        y.mask = x.mask >> 1;
                    end
                end
            S_CONV: begin
                y.cyc = x.cyc + 4'd1;               // wraps 15 -> 0
                if (x.cyc == 4'd15)          y.mask = 10'b10_0000_0000;
                else if (x.cyc <= 4'd9)      y.mask = x.mask >> 1;   // b0 read: mask -> 0
            end
            default: y.state = S_WAIT;
        endcase
        return y;
    endfunction

    assign t_n = step(t);

    // Decision of the bit under trial: plain, or the majority v1 v2 | v1 d | v2 d of three.
    wire keep     = is_majority(t) ? ((v1 & v2) | (v1 & dcmp) | (v2 & dcmp)) : dcmp;
    wire [9:0] kept     = keep ? sar : (sar & ~t.mask);
    wire [9:0] sar_next = kept | (t.mask >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t.state  <= S_WAIT;
            t.cnt    <= '0;
            t.taken  <= 2'd0;
            t.cyc    <= 4'd0;
            t.mask   <= 10'd0;
            sar      <= 10'd0;
            trim_q   <= 7'd63;            // offset-binary code nearest zero (with hs = 1)
            v1       <= 1'b0;
            v2       <= 1'b0;
            trk      <= 1'b1;
            cmp_en   <= 1'b0;
            hs       <= 1'b1;
            dout     <= 10'd0;
            drdy     <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            t      <= t_n;
            cmp_en <= reads(step(t_n));   // the cycle after the next one is clocked
            drdy   <= 1'b0;
            case (t.state)
                S_WAIT:
                    if (t_n.state == S_CAL) begin
                        sar    <= 10'b00_0100_0000;
                        trim_q <= 7'b100_0000;
                        hs     <= 1'b0;             // the search runs without the half step
                    end
                S_CAL:
                    if (reads(t)) begin
                        if (t_n.taken != 2'd0) begin
                            if (t.taken == 2'd0) v1 <= dcmp;
                            else                 v2 <= dcmp;
                        end else if (t.mask[0]) begin
                            trim_q   <= kept[6:0];
                            sar      <= 10'd0;
                            hs       <= 1'b1;       // centre the residual: +half a step
                            cal_done <= 1'b1;
                        end else begin
                            sar    <= sar_next;
                            trim_q <= sar_next[6:0];
                        end
                    end
                S_CONV:
                    if (t.cyc == 4'd15) begin
                        trk <= 1'b0;                // sampling instant, MSB trial
                        sar <= 10'b10_0000_0000;
                    end else if (reads(t)) begin
                        if (t.mask[0]) begin        // b0 read: result out, track again
                            dout <= kept;
                            drdy <= 1'b1;
                            trk  <= 1'b1;
                            sar  <= 10'd0;
                        end else begin
                            sar <= sar_next;
                        end
                    end
                default: ;
            endcase
        end
    end

    // During the search the DAC bits rest at zero (the bottom plates sit on the bus anyway).
    assign d    = (t.state == S_CONV) ? sar : 10'd0;
    assign trim = trim_q;
endmodule
