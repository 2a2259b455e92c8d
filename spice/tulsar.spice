* ==========================================================================================
* tulsar -- 10-bit 1 MS/s SAR ADC macro, analog part (IHP SG13G2)
* Ports : vdda vssa vref vin clk trk cmp_en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 t6 t5 t4 t3 t2 t1 t0
*         hs dcmp
* Role  : the converter's analog blocks, wired as in the macro. Parent: .included by the
*         benches, never listed as a cell.
*         Hand-written.
* ==========================================================================================
* The controller rtl/tulsar_ctrl.sv drives trk, d9..d0, t6..t0 and hs, and reads dcmp; in the
* benches it runs in ngspice through d_cosim.
* Pins: vdda vssa (analog 1.2 V), vref (bench reference 1.0 V), vin (0..1 V, driven through the
* bench's 1 kOhm), clk (16 MHz), and the controller's lines at VDDA levels.
.subckt tulsar vdda vssa vref vin clk trk cmp_en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ t6 t5 t4 t3 t2 t1 t0 hs dcmp
* Bias: beta multiplier with start-up; vbn and vbp feed the comparator's mirrors.
xbias vdda vssa vbn vbp bias
* Clock generator: comparator phases from clk; the sampling edge from trk in causal order
* (top switches and short open, then the input switch, then the bottom-plate drivers).
xclk vdda vssa clk trk cmp_en phi_amp phi_ampb phi_lat phi_latb phi_eq phi_eqb top_on top_onb
+ in_on in_onb
+ dac_en dac_enb clkgen
* vcm: rppd divider of vref to 0.58 vref, decoupled on MIM.
xvcm vref vssa vcm vcm
* Sampler: input TG vin -> bus; top TGs vtop, vdum -> vcm; short switch vtop -> vdum.
xsmp vdda vssa vin bus vtop vdum vcm top_on top_onb in_on in_onb sampler
* Split cap_cmim DAC with its three-way bottom-plate switches.
xdac vdda vssa vref bus vtop vdum d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dac_en dac_enb cdac
* Comparator: inp = vdum (held at vcm), inn = vtop; dcmp = 1 when vdum > vtop, i.e. the input
* is above the trial level. Stage 2's NMOS rail return (vss2) is tied to vssa in the macro.
xcmp vdda vssa vssa vref vdum vtop vbn vbp phi_amp phi_ampb phi_lat phi_latb phi_eq phi_eqb
+ t6 t5 t4 t3 t2 t1 t0 hs dcmp dcmpb comparator
* dcmpb drives nothing outside the comparator; an estimated wire load on it keeps it loaded
* like dcmp's line to the controller's input (kit wire-load capacitor).
xcw dcmpb vssa cparasitic c=5f
.ends tulsar
