* dac_sw: three-way bottom-plate switch of one capacitor group, with its drivers (tulsar,
* IHP SG13G2). Hand-written.
*
*   dac_en = 0: bp -> bus through a TG (tracking, the bus leg)
*   dac_en = 1: bp -> vref (PMOS) if d = 1, bp -> vssa (NMOS) if d = 0
*
* Break-before-make is closed-loop: each switch may turn on only once the gate of every switch
* it must not overlap with has reached its off level (the gates themselves are sensed):
*   en_ok = dac_en AND leg NMOS gate low          (leg off before a driver turns on)
*   ref   = en_ok AND d AND ground gate low       (ground off before vref turns on)
*   gnd   = en_ok AND NOT d AND vref gate high    (vref off before ground turns on)
*   bus   = NOT dac_en AND vref off AND ground off (drivers off before the leg turns on)
* The leg's PMOS gate follows its NMOS gate by one inverter, so it is off about three gate
* delays before a driver can turn on. d may toggle while dac_en = 1 (successive approximation).
* Parameter k scales the switches and their last drivers with the plate they serve (the cdac
* gives 16 8 4 2 1 on the MSB array), so every plate tracks with about the same R x C and no
* small plate carries a switch sized for the MSB: the bus leg's NMOS gate tunnelling current
* (4.5 nA/um2 at ff_hot, 1.32 V, 85 C) flows out through the 1 kOhm source and offsets the
* sample, so NMOS gate area on the bus is kept to what flatness needs.
* Bodies: NMOS to vssa, PMOS to vdda.
.subckt dac_sw vdda vssa vref bus bp d dac_en dac_enb k=16

* ---- en_ok = NOR2(dac_enb, bn); en_okb = INV(en_ok) ---- (minimum logic, not speed-critical)
XMa1 en_ok dac_enb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMa2 en_ok bn vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMa3 na1 dac_enb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XMa4 en_ok bn na1 vdda sg13_lv_pmos w=2u l=0.13u ng=1
XMa5 en_okb en_ok vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMa6 en_okb en_ok vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* ---- vref path: a = NAND3(en_ok, d, gnb); ab = INV(a); rp = INV(ab) (vref PMOS gate) ----
XMb1 a en_ok nb1 vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMb2 nb1 d nb2 vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMb3 nb2 gnb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMb4 a en_ok vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XMb5 a d vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XMb6 a gnb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XMb7 ab a vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb8 ab a vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
* rp drives the vref PMOS gate (k x 2 um x 0.13 um, ~60 fF at k = 16)
XMb9 rp ab vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1
XMb10 rp ab vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2
* rpo = INV(rp): high while the vref switch's gate is not at its off level
XMb11 rpo rp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb12 rpo rp vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* ---- ground path: g0 = NOR3(en_okb, d, rpo); g0b = INV(g0); gn = INV(g0b); gnb = INV(gn) ----
XMc1 g0 en_okb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMc2 g0 d vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMc3 g0 rpo vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMc4 nc1 en_okb vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1
XMc5 nc2 d nc1 vdda sg13_lv_pmos w=3u l=0.13u ng=1
XMc6 g0 rpo nc2 vdda sg13_lv_pmos w=3u l=0.13u ng=1
XMc7 g0b g0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMc8 g0b g0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
* gn drives the ground NMOS gate (k x 0.5 um x 0.13 um, ~15 fF at k = 16)
XMc9 gn g0b vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMc10 gn g0b vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XMc11 gnb gn vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMc12 gnb gn vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* ---- bus leg: bo = NOR3(dac_en, rpo, gn); bob = INV(bo); bn = INV(bob); bpg = INV(bn) ----
XMd1 bo dac_en vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd2 bo rpo vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd3 bo gn vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd4 nd1 dac_en vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1
XMd5 nd2 rpo nd1 vdda sg13_lv_pmos w=3u l=0.13u ng=1
XMd6 bo gn nd2 vdda sg13_lv_pmos w=3u l=0.13u ng=1
XMd7 bob bo vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMd8 bob bo vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
* bn drives the leg NMOS gate (k x 2.5 um x 0.3 um, ~10 fF a unit of k) and the bpg inverter
XMd9 bn bob vssa vssa sg13_lv_nmos w={max(0.5u,0.25u*k)} l=0.13u ng=1
XMd10 bn bob vdda vdda sg13_lv_pmos w={max(1u,0.5u*k)} l=0.13u ng={max(1,floor(k/4))}
* bpg drives the leg PMOS gate (k x 25 um x 0.3 um, ~95 fF a unit of k: 1.5 pF at k = 16)
XMd11 bpg bn vssa vssa sg13_lv_nmos w={max(0.5u,1u*k)} l=0.13u ng={max(1,floor(k/2))}
XMd12 bpg bn vdda vdda sg13_lv_pmos w={max(1u,2u*k)} l=0.13u ng={max(1,floor(k/2))}

* ---- switches ----
* bus leg TG, L = 0.3 um (above minimum: lower halo Vth; at equal width L = 0.3 to 0.5 um gave
* the flattest Ron at ss_cold in a scratch sweep). NMOS k x 2.5 um, PMOS k x 25 um: the PMOS
* carries mid-scale (its gate leaks ~30x less than the NMOS's), the NMOS the low end. At
* k = 16 with the sampler's input TG: Ron max - min ~0.2 kOhm at ss_cold (scratch sweep).
XMln bus bn bp vssa sg13_lv_nmos w={2.5u*k} l=0.3u ng={max(1,floor(k/2))}
XMlp bus bpg bp vdda sg13_lv_pmos w={25u*k} l=0.3u ng={5*k}
* vref switch: PMOS, Vsg = vref = 1.0 V at every corner; k x 2 um (~0.15 kOhm at k = 16), the
* stronger of the two drivers so the plate at vref does not sag while the others fall
XMref vref rp bp vdda sg13_lv_pmos w={2u*k} l=0.13u ng={max(1,floor(k/2))}
* ground switch: NMOS, Vgs = vdda; k x 0.5 um (~0.25 kOhm at k = 16)
XMgnd bp gn vssa vssa sg13_lv_nmos w={max(0.5u,0.5u*k)} l=0.13u ng={max(1,floor(k/4))}
.ends dac_sw
