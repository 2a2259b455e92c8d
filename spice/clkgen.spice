* ==========================================================================================
* clkgen -- comparator phases and the sampling-edge sequence of tulsar (IHP SG13G2, sg13_lv)
* Ports : vdda vssa clk trk cmp_en phi_amp phi_ampb phi_lat phi_latb phi_eq phi_eqb top_on
*         top_onb in_on in_onb dac_en dac_enb
* Role  : the comparator's clock phases from clk, gated by cmp_en, and the switches' sampling
*         and tracking edges from trk, in causal order.
*         Hand-written.
* ==========================================================================================
* Inputs from the controller, at vdda levels: clk (16 MHz, 50%), trk (high while tracking) and
* cmp_en (clock the comparator in the next cycle). Static CMOS gates of sg13_lv devices, below.
* phi_amp high while clk is high (stage 2 on), phi_lat while clk is low (latch regenerates), in
* the cycles that the controller reads only; each phase is gated by the other pair being fully
* off, so non-overlap holds by construction. phi_eq: high from the start of each amplify phase
* through the DAC's settling, while the comparator shorts its stages' outputs.
* Sampling edge (trk falls): top pair, input pair, dac pair, each once the previous pair has
* fully switched; tracking edge: dac pair, top pair, input pair. The order comes from the
* gates; the delay cells set the margins.
* Design rationale: doc/design-notes.md, Block notes, clkgen.

* ---- gates (local to this block)
* inverter; default is the small internal size (PMOS 2x for equal edges)
.subckt clkgen_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u
XMP y a vdd vdd sg13_lv_pmos w={wp} l={l}
XMN y a vss vss sg13_lv_nmos w={wn} l={l}
.ends clkgen_inv

.subckt clkgen_nor2 a b y vdd vss
XMPA m a vdd vdd sg13_lv_pmos w=1.2u l=0.13u       ; series pair: twice the inverter PMOS
XMPB y b m vdd sg13_lv_pmos w=1.2u l=0.13u         ; b is the later input (next to y)
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u       ; parallel: inverter NMOS
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends clkgen_nor2

.subckt clkgen_nand2 a b y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u       ; parallel: inverter PMOS
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNA y a m vss sg13_lv_nmos w=0.6u l=0.13u         ; series pair: twice the inverter NMOS
XMNB m b vss vss sg13_lv_nmos w=0.6u l=0.13u       ; b is the later input (next to y)
.ends clkgen_nand2

.subckt clkgen_nand3 a b c y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u       ; parallel: inverter PMOS
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMPC y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNA y a m1 vss sg13_lv_nmos w=0.9u l=0.13u        ; series triple: three times the inverter NMOS
XMNB m1 b m2 vss sg13_lv_nmos w=0.9u l=0.13u
XMNC m2 c vss vss sg13_lv_nmos w=0.9u l=0.13u      ; c is the earliest input (next to vss)
.ends clkgen_nand3

* static latch, transparent while g = 1 (gb = 0): input TG, two inverters, and a clocked
* inverter that closes the loop while g = 0
.subckt clkgen_lat d g gb q vdd vss
XTN d g m vss sg13_lv_nmos w=0.3u l=0.13u          ; input TG, minimum size
XTP d gb m vdd sg13_lv_pmos w=0.6u l=0.13u
Xi1 m qb vdd vss clkgen_inv
Xi2 qb q vdd vss clkgen_inv
XFP1 f1 qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u     ; feedback clocked inverter qb -> m, weak
XFP2 m g f1 vdd sg13_lv_pmos w=0.3u l=0.13u        ; (on while g = 0): holds m, yields to the TG
XFN2 m gb f2 vss sg13_lv_nmos w=0.3u l=0.13u
XFN1 f2 qb vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends clkgen_lat

* delay cell, non-inverting: two long-channel inverters (L = 0.5 um, ~4x slower than a
* minimum one); sets the ordering margin, not the order
.subckt clkgen_dly a y vdd vss
Xi1 a m vdd vss clkgen_inv wn=0.3u wp=0.6u l=0.5u
Xi2 m y vdd vss clkgen_inv wn=0.3u wp=0.6u l=0.5u
.ends clkgen_dly

* output pair for a TG: y = NOT ab (one large inverter), yb = ab through a small and a large
* inverter; yb trails y by one small stage (~40 ps at tt) on both edges.
.subckt clkgen_drv ab y yb vdd vss wn=1u wp=2u
Xo ab y vdd vss clkgen_inv wn={wn} wp={wp}
Xs ab m vdd vss clkgen_inv wn=0.5u wp=1u           ; drives only the large inverter below
Xob m yb vdd vss clkgen_inv wn={wn} wp={wp}
.ends clkgen_drv

* "pair fully open": y = NOT x AND xb (true output low and complement high)
.subckt clkgen_open x xb y vdd vss
Xi xb xbn vdd vss clkgen_inv
Xn x xbn y vdd vss clkgen_nor2
.ends clkgen_open

.subckt clkgen vdda vssa clk trk cmp_en phi_amp phi_ampb phi_lat phi_latb phi_eq phi_eqb top_on top_onb in_on in_onb dac_en dac_enb
* ---- input buffers (one small gate of load on each input; cmp_en's is its delay cell)
Xbc1 clk clkb_i vdda vssa clkgen_inv
Xbc2 clkb_i clk_i vdda vssa clkgen_inv
Xbt1 trk trkb_i vdda vssa clkgen_inv
Xbt2 trkb_i trk_i vdda vssa clkgen_inv

* ---- comparator clock enable: delay, latch while clk is low (en_a), delay, latch while clk
*      is high (en_l); each delay cell gives the latch after it a hold margin of one delay cell
*      over its closing edge, whatever the controller's clock-to-output delay
Xye cmp_en en_d vdda vssa clkgen_dly
Xla en_d clkb_i clk_i en_a vdda vssa clkgen_lat
Xya en_a en_ad vdda vssa clkgen_dly
Xll en_ad clk_i clkb_i en_l vdda vssa clkgen_lat

* ---- phases
* phi_amp = clk AND en_a AND (lat pair off); phi_lat = NOT clk AND en_l AND (amp pair off)
Xoa phi_amp phi_ampb amp_off vdda vssa clkgen_open
Xol phi_lat phi_latb lat_off vdda vssa clkgen_open
Xna clk_i lat_off en_a amp_ab vdda vssa clkgen_nand3
Xnl clkb_i amp_off en_l lat_ab vdda vssa clkgen_nand3
Xda amp_ab phi_amp phi_ampb vdda vssa clkgen_drv wn=0.5u wp=1u ; 20 fF + 10 fF wire: ~0.25 ns edges
Xdl lat_ab phi_lat phi_latb vdda vssa clkgen_drv wn=0.5u wp=1u

* ---- equalisation pulse phi_eq (phi_eqb its complement): from the start of each amplify phase
*      through the DAC's settling, so the comparator's stages forget the previous trial (at
*      least the DAC's 12 ns at ff_hot; bench figure eq_ns). An RC delay on phi_amp: eq_rc
*      charges at once through XEP while phi_amp is low and discharges through the rppd
*      resistor while it is high;
*      phi_eq = phi_amp AND NOT (eq_rc below the inverter's threshold)
XEP eq_rc phi_amp vdda vdda sg13_lv_pmos w=1u l=0.13u    ; recharge: well within the 31 ns low phase
XEN eq_rc phi_amp eq_r vssa sg13_lv_nmos w=1u l=0.13u    ; discharge switch, a few kOhm beside R
XER eq_r vssa vssa rppd w=0.5u l=125u b=0                 ; ~66 kOhm (rppd; its sheet follows the corner)
XEC eq_rc vssa cap_cmim w=11.5u l=11.5u                   ; ~200 fF; with R: past the bench's 12 ns trial at ff_hot
Xe1 eq_rc eq_sl vdda vssa clkgen_inv wn=0.3u wp=0.6u l=0.5u ; long L: less crowbar on the slow ramp
Xe2 eq_sl eq_slb vdda vssa clkgen_inv
Xen phi_amp eq_slb eq_ab vdda vssa clkgen_nand2
Xde eq_ab phi_eq phi_eqb vdda vssa clkgen_drv wn=0.5u wp=1u

* ---- sampling sequence (each step waits for the previous pair to have fully switched; the
*      delay cells set the steps' margins, not their order)
* top_on = trk AND (dac pair released)
Xod dac_en dac_enb dac_off vdda vssa clkgen_open
Xnt trk_i dac_off top_ab vdda vssa clkgen_nand2
Xdt top_ab top_on top_onb vdda vssa clkgen_drv wn=1u wp=2u     ; 3 TG gates (~60 fF) + 20 fF wire
* in_on = NOT (top pair open), delayed
Xot top_on top_onb top_open vdda vssa clkgen_open
Xyi top_open in_ab vdda vssa clkgen_dly
Xdi in_ab in_on in_onb vdda vssa clkgen_drv wn=1.5u wp=3u      ; input TG gate (~100 fF) + 20 fF wire
* dac_en = NOT trk AND (input pair open), delayed
Xoi in_on in_onb in_open vdda vssa clkgen_open
Xyd in_open in_open_d vdda vssa clkgen_dly
Xnd trkb_i in_open_d dac_ab vdda vssa clkgen_nand2
Xdd dac_ab dac_en dac_enb vdda vssa clkgen_drv wn=1.5u wp=3u   ; 11 driver gates (~100 fF) + 30 fF wire

* ---- estimated wire loads on the outputs
XCW1 phi_amp vssa cparasitic c=10f      ; phases: short run to the comparator
XCW2 phi_ampb vssa cparasitic c=10f
XCW3 phi_lat vssa cparasitic c=10f
XCW4 phi_latb vssa cparasitic c=10f
XCW11 phi_eq vssa cparasitic c=10f
XCW12 phi_eqb vssa cparasitic c=10f
XCW5 top_on vssa cparasitic c=20f       ; to the three top TGs and the short switch
XCW6 top_onb vssa cparasitic c=20f
XCW7 in_on vssa cparasitic c=20f        ; to the input TG
XCW8 in_onb vssa cparasitic c=20f
XCW9 dac_en vssa cparasitic c=30f       ; along the 11 bottom-plate drivers
XCW10 dac_enb vssa cparasitic c=30f
.ends clkgen
