* ==========================================================================================
* dac_sw -- three-way bottom-plate switch of one capacitor group, with its drivers (tulsar,
*           IHP SG13G2, sg13_lv)
* Ports : vdda vssa vref bus bp d dac_en dac_enb; parameter k (switch scale)
* Role  : ties a group's bottom plate bp to the bus while tracking, and to vref or vssa by its
*         bit d during the conversion.
*         Hand-written.
* ==========================================================================================
*   dac_en = 0: bp -> bus through a TG (tracking, the bus leg)
*   dac_en = 1: bp -> vref (PMOS) if d = 1, bp -> vssa (NMOS) if d = 0
* dac_enb alone times the switch; dac_en is not used inside (kept so the port list matches
* clkgen's pair). At the sampling edge, one gate after another: ground driver on, leg NMOS off,
* leg PMOS off, vref driver on. k scales the switches and their gate drivers with the plate
* they serve (the values: cdac). Bodies: NMOS to vssa, PMOS to vdda.
* Design rationale: doc/design-notes.md, Block notes, dac_sw.
.subckt dac_sw vdda vssa vref bus bp d dac_en dac_enb k=16

* ---- en_ok = INV(dac_enb): drives the bn inverter
XMb1 en_ok dac_enb vssa vssa sg13_lv_nmos w={max(0.5u,0.125u*k)} l=0.13u ng=1
XMb2 en_ok dac_enb vdda vdda sg13_lv_pmos w={max(1u,0.25u*k)} l=0.13u ng=1
* ---- bn = INV(en_ok): leg NMOS gate (k x 2.5 um x 0.3 um) and the bpg inverter
XMa1 bn en_ok vssa vssa sg13_lv_nmos w={max(0.5u,0.25u*k)} l=0.13u ng=1
XMa2 bn en_ok vdda vdda sg13_lv_pmos w={max(1u,0.5u*k)} l=0.13u ng={max(1,floor(k/4))}
* ---- bpg = INV(bn): leg PMOS gate (k x 25 um x 0.3 um, ~95 fF a unit of k: 1.5 pF at k = 16)
XMa5 bpg bn vssa vssa sg13_lv_nmos w={max(0.5u,1u*k)} l=0.13u ng={max(1,floor(k/2))}
XMa6 bpg bn vdda vdda sg13_lv_pmos w={max(1u,2u*k)} l=0.13u ng={max(1,floor(k/2))}

* ---- rp = NAND2(bpg, d): vref PMOS gate (k x 2 um x 0.13 um, ~60 fF at k = 16)
XMc1 rp bpg nc1 vssa sg13_lv_nmos w={max(0.5u,0.25u*k)} l=0.13u ng=1     ; series pair: turns vref on
XMc2 nc1 d vssa vssa sg13_lv_nmos w={max(0.5u,0.25u*k)} l=0.13u ng=1
XMc3 rp bpg vdda vdda sg13_lv_pmos w={max(0.5u,0.25u*k)} l=0.13u ng=1    ; parallel: turns vref off
XMc4 rp d vdda vdda sg13_lv_pmos w={max(0.5u,0.25u*k)} l=0.13u ng=1

* ---- gn = NOR2(dac_enb, d): ground NMOS gate (k x 0.5 um x 0.13 um, ~15 fF at k = 16)
XMd1 gn dac_enb vssa vssa sg13_lv_nmos w={max(0.5u,0.125u*k)} l=0.13u ng=1 ; parallel: turns ground off
XMd2 gn d vssa vssa sg13_lv_nmos w={max(0.5u,0.125u*k)} l=0.13u ng=1
XMd3 nd1 dac_enb vdda vdda sg13_lv_pmos w={max(1u,0.25u*k)} l=0.13u ng=1  ; series pair: turns ground on
XMd4 gn d nd1 vdda sg13_lv_pmos w={max(1u,0.25u*k)} l=0.13u ng=1

* ---- switches ----
* all scaled by k, so every plate tracks with about the same R x C and no small plate carries
* a switch sized for the MSB (the bus leg's NMOS gate leaks into the bus: Block notes, dac_sw)
* bus leg TG, L = 0.3 um (above minimum: lower halo Vth; at equal width L = 0.3 to 0.5 um gave
* the flattest Ron at ss_cold in a scratch sweep). NMOS k x 2.5 um, PMOS k x 25 um: the PMOS
* carries mid-scale (its gate leaks ~30x less than the NMOS's), the NMOS the low end. At
* k = 16 with the sampler's input TG: Ron max - min ~0.2 kOhm at ss_cold (sampler bench).
XMln bus bn bp vssa sg13_lv_nmos w={2.5u*k} l=0.3u ng={max(1,floor(k/2))}
XMlp bus bpg bp vdda sg13_lv_pmos w={25u*k} l=0.3u ng={5*k}
* vref switch: PMOS, Vsg = vref = 1.0 V at every corner; k x 2 um (~0.15 kOhm at k = 16), the
* stronger of the two drivers so the plate at vref does not sag while the others fall
XMref vref rp bp vdda sg13_lv_pmos w={2u*k} l=0.13u ng={max(1,floor(k/2))}
* ground switch: NMOS, Vgs = vdda; k x 0.5 um (~0.25 kOhm at k = 16)
XMgnd bp gn vssa vssa sg13_lv_nmos w={max(0.5u,0.5u*k)} l=0.13u ng={max(1,floor(k/4))}
* ---- tracking-lag compensation: PMOS capacitors, gate on the bus, scaled by k with the leg ----
* The leg PMOS's channel turns on as the bus passes |Vtp| (0.4..0.6 V) and lengthens tau; each
* device below is inverted while the bus is below vref - |Vtp| and turns off as the bus rises,
* so its capacitance falls where the legs' rises. Every channel sits on vref, so no thin gate
* sees more than 1.0 V (gate tunnelling into the bus leaves through the source and sets the
* sampler's code offset); thin-oxide gate area 290 um2 over the 41 k (attempt 2: 307 um2).
* hv (thick oxide, no tunnelling), channel on vref, well on vdda: off over ~0.25..0.5 V, the
* step's lower half
XMchv0 vref bus vref vdda sg13_hv_pmos w={31.4u*k} l=0.45u ng={6*k}
* lv, channel on vref, L = 0.3 um (the leg PMOS's own): the main step against the legs'
XMclv1 vref bus vref vdda sg13_lv_pmos w={17.4u*k} l=0.3u ng={3*k}
* lv, channel on vref, L = 0.2 um: lower |Vtp|, carries the step's upper corner to ~0.65 V
XMclv2 vref bus vref vdda sg13_lv_pmos w={7.8u*k} l=0.2u ng={2*k}
* hv, channel on vref, L = 0.6 um: higher |Vtp|, fills the step's foot below 0.3 V
XMchv3 vref bus vref vdda sg13_hv_pmos w={5u*k} l=0.6u ng={1*k}
* lv, channel on vref, L = 0.25 um: between the two, smooths the 0.6 V knee
XMclv4 vref bus vref vdda sg13_lv_pmos w={1.2u*k} l=0.25u ng={1*k}
.ends dac_sw
