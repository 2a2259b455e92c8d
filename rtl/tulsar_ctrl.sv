// tulsar controller: sequencer and the one successive-approximation register that serves both
// the conversions and the start-up trim search of the comparator offset.
//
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
// for the last three bits; then the half-step unit is switched on and CAL_DONE rises.
// Trim sense: raising the code makes dcmp = 1 less likely with the inputs shorted, so a trial bit
// is kept while dcmp is still 1.
`timescale 1ns/1ps
module tulsar_ctrl #(
    parameter int WAIT_CYCLES   = 40,  // bias settling after reset: its row allows 2 us (32 cycles)
    parameter int SETTLE_CYCLES = 2    // stage-1 settling after a trim step, before a decision
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dcmp,       // comparator: 1 when vdum > vtop (input above the trial level)
    output logic       trk,        // 1: tracking or calibrating (top switches and short closed)
    output logic [9:0] d,          // DAC bits under trial, MSB first
    output logic [6:0] trim,       // comparator trim code (offset binary)
    output logic       hs,         // half-step unit of the trim
    output logic [9:0] dout,       // last conversion result
    output logic       drdy,       // one-cycle strobe when dout is loaded
    output logic       cal_done    // trim search finished
);
    typedef enum logic [1:0] {S_WAIT, S_CAL, S_CONV} state_t;
    state_t      state;
    logic [9:0]  sar;       // the one successive-approximation register (trim: its low 7 bits)
    logic [9:0]  mask;      // one-hot: the bit under trial
    logic [6:0]  trim_q;    // trim code: nearest zero until the search ends, then the result
    logic [5:0]  wait_cnt;  // bias wait and trim settling counter
    logic [1:0]  votes;     // decisions of 1 counted for a majority
    logic [1:0]  taken;     // decisions taken on the current trim bit
    logic [3:0]  cyc;       // conversion cycle 0..15

    // The last three trim bits take a majority of three decisions.
    wire       majority_bit = (state == S_CAL) && (mask[2:0] != 3'b000);
    wire [1:0] need         = majority_bit ? 2'd3 : 2'd1;
    wire       keep         = majority_bit ? ((votes + {1'b0, dcmp}) >= 2'd2) : dcmp;
    // One step of the search: keep or clear the bit under trial, try the next one.
    wire [9:0] sar_next     = (keep ? sar : (sar & ~mask)) | (mask >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= S_WAIT;
            sar      <= 10'd0;
            mask     <= 10'd0;
            trim_q   <= 7'd63;            // offset-binary code nearest zero (with hs = 1)
            wait_cnt <= 6'd0;
            votes    <= 2'd0;
            taken    <= 2'd0;
            cyc      <= 4'd0;
            trk      <= 1'b1;
            hs       <= 1'b1;
            dout     <= 10'd0;
            drdy     <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            drdy <= 1'b0;
            case (state)
                S_WAIT: begin
                    if (wait_cnt == 6'(WAIT_CYCLES - 1)) begin
                        state    <= S_CAL;
                        sar      <= 10'b00_0100_0000; // trim MSB under trial
                        mask     <= 10'b00_0100_0000;
                        trim_q   <= 7'b100_0000;
                        hs       <= 1'b0;             // the search runs without the half step
                        wait_cnt <= 6'd0;
                    end else begin
                        wait_cnt <= wait_cnt + 6'd1;
                    end
                end
                S_CAL: begin
                    if (wait_cnt != 6'(SETTLE_CYCLES)) begin
                        wait_cnt <= wait_cnt + 6'd1;   // stage 1 settles on the new code
                    end else if (taken + 2'd1 != need) begin
                        taken <= taken + 2'd1;         // more decisions to come on this bit
                        votes <= votes + {1'b0, dcmp};
                    end else begin
                        wait_cnt <= 6'd0;
                        votes    <= 2'd0;
                        taken    <= 2'd0;
                        if (mask[0]) begin
                            trim_q   <= keep ? sar[6:0] : (sar[6:0] & ~mask[6:0]);
                            sar      <= 10'd0;
                            mask     <= 10'd0;
                            hs       <= 1'b1;          // centre the residual: +half a step
                            cal_done <= 1'b1;
                            state    <= S_CONV;
                            cyc      <= 4'd15;         // next edge starts a conversion
                        end else begin
                            sar    <= sar_next;
                            trim_q <= sar_next[6:0];
                            mask   <= mask >> 1;
                        end
                    end
                end
                S_CONV: begin
                    cyc <= cyc + 4'd1;                 // wraps 15 -> 0
                    if (cyc == 4'd15) begin
                        trk  <= 1'b0;                  // sampling instant, MSB trial
                        sar  <= 10'b10_0000_0000;
                        mask <= 10'b10_0000_0000;
                    end else if (cyc <= 4'd9) begin
                        if (mask[0]) begin             // b0 read: result out, track again
                            dout <= keep ? sar : (sar & ~mask);
                            drdy <= 1'b1;
                            trk  <= 1'b1;
                            sar  <= 10'd0;
                            mask <= 10'd0;
                        end else begin
                            sar  <= sar_next;
                            mask <= mask >> 1;
                        end
                    end
                end
                default: state <= S_WAIT;
            endcase
        end
    end

    // During the search the DAC bits rest at zero (the bottom plates sit on the bus anyway).
    assign d    = (state == S_CONV) ? sar : 10'd0;
    assign trim = trim_q;
endmodule
