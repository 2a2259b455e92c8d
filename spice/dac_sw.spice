* dac_sw: three-way bottom-plate switch of one capacitor group, with its drivers (tulsar,
* IHP SG13G2). Hand-written.
*
*   dac_en = 0: bp -> bus through a TG (tracking, the bus leg)
*   dac_en = 1: bp -> vref (PMOS) if d = 1, bp -> vssa (NMOS) if d = 0
*
* Sampling edge (dac_enb falls), in this order, each step one gate after the last:
*   1. ground driver on (d = 0): gn = NOR(dac_enb, d), straight from the input;
*   2. leg NMOS off: bn = INV(en_ok), en_ok = INV(dac_enb);
*   3. leg PMOS off: bpg = INV(bn);
*   4. vref driver on (d = 1): rp = NAND(bpg, d), so it waits for the leg's PMOS gate itself.
* A grounded plate is held by its driver when its leg's wide PMOS turns off and dumps its
* channel charge; a vref plate's leg is off before vref reaches it, so vref never drives the
* bus (which would lift the grounded plates through their legs). With the earlier cross-coupled
* NOR pair (leg off, then both drivers), every plate floated for a gate delay and the legs'
* charge lifted them to 1.5 V, vtop to 1.39 V at ff_hot (sampler bench); with both drivers on
* before the leg, vref lifted the bus and vtop reached 1.12 V at ss_cold. Tracking edge
* (dac_enb rises): ground off first, then the leg closes (NMOS, then PMOS), and vref releases
* one gate after the leg's PMOS is on (the top plate is still open then, so the short-lived path
* from vref to the bus moves no sampled charge).
* While d toggles (successive approximation): rp = NAND(bpg, d) = NOT d drives the vref PMOS,
* gn = NOR(dac_enb, d) = NOT d the ground NMOS. Each switch turns off through the fast
* network of its gate (rp rises through parallel PMOS, gn falls through parallel NMOS) and on
* through the slow, series one, so the one turning off leads by the series-stack delay.
* dac_en is not used inside (kept so the port list matches clkgen's pair); dac_enb alone
* times the switch.
* Parameter k scales the switches and their gate drivers with the plate they serve (the cdac
* gives 16 8 4 2 1 on the MSB array), so every plate tracks with about the same R x C and no
* small plate carries a switch sized for the MSB: the bus leg's NMOS gate tunnelling current
* (4.5 nA/um2 at ff_hot, 1.32 V, 85 C) flows out through the 1 kOhm source and offsets the
* sample, so NMOS gate area on the bus is kept to what flatness needs.
* 18 devices (an earlier closed-loop version with 42 made the whole-macro transient too slow
* for CI; design notes). Bodies: NMOS to vssa, PMOS to vdda.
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
.ends dac_sw
