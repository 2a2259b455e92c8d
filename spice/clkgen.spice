* clkgen: comparator phases and the sampling-edge sequence, from sg13_lv gates.
* Hand-written. Inputs clk (16 MHz, 50%), trk (from the controller: high while tracking) and
* cmp_en (from the controller: clock the comparator in the next cycle), all at vdda levels.
* All gates are static CMOS built below from sg13_lv devices.
*
* Phases: phi_amp high while clk is high (comparator stage 2 on), phi_lat high while clk is
* low (latch regenerates), in the cycles that the controller reads only. Each phase is gated
* by the other pair being fully off (true output low AND complement high, sensed on the
* output nets), so neither pair of one phase moves towards "on" before both nets of the
* other phase are off: non-overlap by construction, its width being the gate delays.
*
* Comparator clock enable: cmp_en comes from the controller's register one cycle ahead (high
* through cycle k-1 when cycle k is read) and changes just after rising clk edges. A latch
* transparent while clk is low (en_a) takes it in the low half before cycle k and holds it
* through cycle k's high half, where it gates phi_amp; a second latch, transparent while clk
* is high (en_l), takes en_a through cycle k's high half and holds it through the low half,
* where it gates phi_lat. Each phase so sees an enable that cannot move while the phase can
* be on: no runt pulse, whatever the controller's clock-to-output delay. The delay cells on
* cmp_en and between the latches give each latch a hold margin of a delay cell (~0.3 ns at
* ff_hot) over its closing edge. With cmp_en low, stage 2 stays off and the latch stays in
* reset (dcmp holds), so cycles that nothing reads cost no decision and no current.
*
* Equalisation: phi_eq is high for the first 12 to 24 ns of each amplify phase (the DAC's
* settling time; eq_ns 16.5 / 23.6 / 12.3 at tt / ss_cold / ff_hot, clkgen bench, schematic),
* while the comparator shorts its stage-1 and stage-2 outputs.
*
* Sampling edge (trk falls); each step starts only when the previous pair has FULLY
* switched (true output low AND complement high, sensed on the output nets):
*   top_on falls, top_onb rises (top TGs and short switch open)  <- trk
*   in_on falls, in_onb rises (input TG opens)    <- top pair open, through a delay cell
*   dac_en rises, dac_enb falls (drivers released) <- input pair open, through a delay cell
* Tracking edge (trk rises): dac_en falls first (<- trk), then top_on rises once the dac pair
* has fully switched back, and in_on follows the top pair.
* The delay cells set each step's margin (>= 0.3 ns at ff_hot); the order itself comes from
* the gates, not from the sizing.
* Run (clkgen bench, schematic, loads as capacitors): step margins 0.69 / 0.52 / 1.05 ns and
* phase non-overlap 0.33 / 0.22 / 0.56 ns at tt / ff_hot / ss_cold; 4.7 uA average at tt,
* 16 MHz, one sampling edge a microsecond. Pair skew (true to complement) under 30 ps at tt.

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
*      is high (en_l)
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

* ---- sampling sequence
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
