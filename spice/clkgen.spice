* clkgen: comparator phases and the sampling-edge sequence, from sg13_lv gates.
* Hand-written. Inputs clk (16 MHz, 50%) and trk (from the controller: high while tracking),
* both at vdda levels. All gates are static CMOS built below from sg13_lv devices.
*
* Phases: phi_amp high while clk is high (comparator stage 2 on), phi_lat high while clk is
* low (latch regenerates). Each phase is gated by the other pair being fully off (true
* output low AND complement high, sensed on the output nets), so neither pair of one phase
* moves towards "on" before both nets of the other phase are off: non-overlap by
* construction, its width being the gate delays.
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

.subckt clkgen vdda vssa clk trk cmp_en phi_amp phi_ampb phi_lat phi_latb top_on top_onb in_on in_onb dac_en dac_enb
* ---- input buffers (one small gate of load on each input)
Xbc1 clk clkb_i vdda vssa clkgen_inv
Xbc2 clkb_i clk_i vdda vssa clkgen_inv
Xbt1 trk trkb_i vdda vssa clkgen_inv
Xbt2 trkb_i trk_i vdda vssa clkgen_inv

* ---- phases
* phi_amp = clk AND (lat pair off); phi_lat = NOT clk AND (amp pair off)
Xoa phi_amp phi_ampb amp_off vdda vssa clkgen_open
Xol phi_lat phi_latb lat_off vdda vssa clkgen_open
Xna clk_i lat_off amp_ab vdda vssa clkgen_nand2
Xnl clkb_i amp_off lat_ab vdda vssa clkgen_nand2
Xda amp_ab phi_amp phi_ampb vdda vssa clkgen_drv wn=0.5u wp=1u ; 20 fF + 10 fF wire: ~0.25 ns edges
Xdl lat_ab phi_lat phi_latb vdda vssa clkgen_drv wn=0.5u wp=1u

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
XCW5 top_on vssa cparasitic c=20f       ; to the three top TGs and the short switch
XCW6 top_onb vssa cparasitic c=20f
XCW7 in_on vssa cparasitic c=20f        ; to the input TG
XCW8 in_onb vssa cparasitic c=20f
XCW9 dac_en vssa cparasitic c=30f       ; along the 11 bottom-plate drivers
XCW10 dac_enb vssa cparasitic c=30f
.ends clkgen
