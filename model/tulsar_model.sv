// ============================================================================================
// tulsar_model -- the tulsar macro as a real-number model, with the macro's own pins
// Ports : VIN, VREF (real, V); CLK, RST_N in; DOUT[9:0], DRDY, CAL_DONE out
// Role  : drop-in for the macro in a chip's SystemVerilog simulation: the controller is the
//         very rtl/tulsar_ctrl.sv of the macro, the analog part model/tulsar_analog.sv, whose
//         numbers come from a parameter file written by the model bench (benches/model.py) at
//         one corner. Supplies are not modelled: the macro is taken as powered (VDDA 1.08 to
//         1.32 V).
// ============================================================================================
// Sources: rtl/tulsar_ctrl.sv model/tulsar_analog.sv model/tulsar_model.sv
// Run-time: +tulsar_params=FILE names the parameter file (default: the parameter PARAMS);
//           +tulsar_seed=N seeds the noise (default SEED).
`timescale 1ns/1ps
module tulsar_model #(
    parameter        PARAMS = "tulsar_params.txt",
    parameter int    SEED   = 1
) (
    input  real        VIN,       // analog input, 0 .. VREF
    input  real        VREF,      // reference, 1.0 V
    input  logic       CLK,       // 16 MHz, 16 cycles a conversion
    input  logic       RST_N,     // asynchronous, active low, no glitch filter
    output logic [9:0] DOUT,      // last conversion result
    output logic       DRDY,      // one CLK cycle high when DOUT is loaded
    output logic       CAL_DONE   // high from the end of the start-up trim search
);
    logic       trk, cmp_en, hs, dcmp;
    logic [9:0] d;
    logic [6:0] trim;

    tulsar_ctrl u_ctrl (
        .clk(CLK), .rst_n(RST_N), .dcmp(dcmp),
        .trk(trk), .cmp_en(cmp_en), .d(d), .trim(trim), .hs(hs),
        .dout(DOUT), .drdy(DRDY), .cal_done(CAL_DONE)
    );

    tulsar_analog #(.PARAMS(PARAMS), .SEED(SEED)) u_ana (
        .vin(VIN), .vref(VREF), .clk(CLK), .trk(trk), .cmp_en(cmp_en),
        .d(d), .trim(trim), .hs(hs), .dcmp(dcmp)
    );
endmodule
