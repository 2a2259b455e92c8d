* dac_sw: three-way bottom-plate switch of one capacitor group, with its drivers (tulsar,
* IHP SG13G2). Hand-written.
*
*   dac_en = 0: bp -> bus through a TG (tracking, the bus leg)
*   dac_en = 1: bp -> vref (PMOS) if d = 1, bp -> vssa (NMOS) if d = 0
*
* Leg against drivers, break-before-make by a cross-coupled NOR pair (the usual non-overlap
* generator): the leg's NMOS gate bn = NOR(dac_en, en_ok) and the drivers' enable
* en_ok = NOR(dac_enb, bn), so neither rises before the other has fallen. The leg's PMOS gate
* follows bn by one inverter, and each driver gate follows en_ok by one gate, so the gap is
* one NOR delay less one gate delay on each side.
* vref against ground while d toggles (successive approximation): rp = NAND(en_ok, d) drives
* the vref PMOS, gn = NOR(en_okb, d) the ground NMOS. Each switch turns off through the fast
* network of its gate (rp rises through parallel PMOS, gn falls through parallel NMOS) and on
* through the slow, series one, so the one turning off leads by the series-stack delay.
* Parameter k scales the switches and their gate drivers with the plate they serve (the cdac
* gives 16 8 4 2 1 on the MSB array), so every plate tracks with about the same R x C and no
* small plate carries a switch sized for the MSB: the bus leg's NMOS gate tunnelling current
* (4.5 nA/um2 at ff_hot, 1.32 V, 85 C) flows out through the 1 kOhm source and offsets the
* sample, so NMOS gate area on the bus is kept to what flatness needs.
* 24 devices (an earlier closed-loop version with 42 made the whole-macro transient too slow
* for CI; design notes). Bodies: NMOS to vssa, PMOS to vdda.
.subckt dac_sw vdda vssa vref bus bp d dac_en dac_enb k=16

* ---- bn = NOR2(dac_en, en_ok): leg NMOS gate (k x 2.5 um x 0.3 um, ~10 fF a unit of k) and
*      the bpg inverter; series PMOS twice the width of a plain inverter's
XMa1 bn dac_en vssa vssa sg13_lv_nmos w={max(0.5u,0.25u*k)} l=0.13u ng=1
XMa2 bn en_ok vssa vssa sg13_lv_nmos w={max(0.5u,0.25u*k)} l=0.13u ng=1
XMa3 na1 dac_en vdda vdda sg13_lv_pmos w={max(2u,1u*k)} l=0.13u ng={max(1,floor(k/4))}
XMa4 bn en_ok na1 vdda sg13_lv_pmos w={max(2u,1u*k)} l=0.13u ng={max(1,floor(k/4))}
* ---- bpg = INV(bn): leg PMOS gate (k x 25 um x 0.3 um, ~95 fF a unit of k: 1.5 pF at k = 16)
XMa5 bpg bn vssa vssa sg13_lv_nmos w={max(0.5u,1u*k)} l=0.13u ng={max(1,floor(k/2))}
XMa6 bpg bn vdda vdda sg13_lv_pmos w={max(1u,2u*k)} l=0.13u ng={max(1,floor(k/2))}

* ---- en_ok = NOR2(dac_enb, bn); en_okb = INV(en_ok): drives four gates, small and fixed
XMb1 en_ok dac_enb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb2 en_ok bn vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb3 nb1 dac_enb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XMb4 en_ok bn nb1 vdda sg13_lv_pmos w=2u l=0.13u ng=1
XMb5 en_okb en_ok vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb6 en_okb en_ok vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* ---- rp = NAND2(en_ok, d): vref PMOS gate (k x 2 um x 0.13 um, ~60 fF at k = 16)
XMc1 rp en_ok nc1 vssa sg13_lv_nmos w={max(0.5u,0.25u*k)} l=0.13u ng=1   ; series pair: turns vref on
XMc2 nc1 d vssa vssa sg13_lv_nmos w={max(0.5u,0.25u*k)} l=0.13u ng=1
XMc3 rp en_ok vdda vdda sg13_lv_pmos w={max(0.5u,0.25u*k)} l=0.13u ng=1  ; parallel: turns vref off
XMc4 rp d vdda vdda sg13_lv_pmos w={max(0.5u,0.25u*k)} l=0.13u ng=1

* ---- gn = NOR2(en_okb, d): ground NMOS gate (k x 0.5 um x 0.13 um, ~15 fF at k = 16)
XMd1 gn en_okb vssa vssa sg13_lv_nmos w={max(0.5u,0.125u*k)} l=0.13u ng=1 ; parallel: turns ground off
XMd2 gn d vssa vssa sg13_lv_nmos w={max(0.5u,0.125u*k)} l=0.13u ng=1
XMd3 nd1 en_okb vdda vdda sg13_lv_pmos w={max(1u,0.25u*k)} l=0.13u ng=1  ; series pair: turns ground on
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
