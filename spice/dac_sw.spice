* ==========================================================================================
* dac_sw -- three-way bottom-plate switch of one capacitor group, with its drivers (tulsar,
*           IHP SG13G2, sg13_lv)
* Ports : vdda vssa vref bus bp d dac_en dac_enb; parameters k (driver scale), kl (leg scale)
* Role  : ties a group's bottom plate bp to the bus while tracking, and to vref or vssa by its
*         bit d during the conversion.
*         Hand-written.
* ==========================================================================================
*   dac_en = 0: bp -> bus through a TG (tracking, the bus leg)
*   dac_en = 1: bp -> vref (PMOS) if d = 1, bp -> vssa (NMOS) if d = 0
* dac_enb alone times the switch; dac_en is not used inside (kept so the port list matches
* clkgen's pair). Sampling edge, one gate after another: leg NMOS off, leg PMOS off, then the
* ground driver, then the vref driver: the leg breaks before either driver makes. Tracking
* edge: the ground driver off at once, the vref driver with the leg's NMOS.
* k scales the drivers with the plate they serve, kl the leg (the values: cdac). Bodies: NMOS
* to vssa; the leg PMOS's well on its plate, the drivers' PMOS to vdda.
* Design rationale: doc/design-notes.md, Block notes, dac_sw.
.subckt dac_sw vdda vssa vref bus bp d dac_en dac_enb k=16 kl=16

* ---- en_ok = INV(dac_enb): drives the bn inverter and the vref gate
XMb1 en_ok dac_enb vssa vssa sg13_lv_nmos w={max(0.5u,0.125u*k)} l=0.13u ng=1
XMb2 en_ok dac_enb vdda vdda sg13_lv_pmos w={max(1u,0.25u*k)} l=0.13u ng=1
* ---- bn = INV(en_ok): leg NMOS gate (kl x 2.5 um x 0.3 um) and the bpg inverter
XMa1 bn en_ok vssa vssa sg13_lv_nmos w={max(0.5u,0.25u*k)} l=0.13u ng=1
XMa2 bn en_ok vdda vdda sg13_lv_pmos w={max(1u,0.5u*k)} l=0.13u ng={max(1,floor(k/4))}
* ---- bpg = INV(bn): leg PMOS gate (kl x 6 um x 0.2 um, ~15 fF a unit of kl: 0.24 pF at 16)
XMa5 bpg bn vssa vssa sg13_lv_nmos w={max(0.5u,0.25u*k)} l=0.13u ng={max(1,floor(k/4))}
XMa6 bpg bn vdda vdda sg13_lv_pmos w={max(1u,0.5u*k)} l=0.13u ng={max(1,floor(k/4))}
* ---- x = INV(bpg), threshold set high (PMOS 8x the NMOS): x falls only once bpg is near
*      vdda, so the leg's PMOS (its well on the plate: |Vtp| without body effect) is off at
*      VIN = 1.0 V before either driver sees it; y = INV(x)
XMx1 x bpg vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMx2 x bpg vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2
XMy1 y x vssa vssa sg13_lv_nmos w={max(0.5u,0.125u*k)} l=0.13u ng=1
XMy2 y x vdda vdda sg13_lv_pmos w={max(1u,0.25u*k)} l=0.13u ng=1

* ---- rp = NAND3(en_ok, y, d): vref PMOS gate (k x 2 um x 0.13 um, ~60 fF at k = 16); on one
*      gate after the ground driver's gate, off with en_ok at the tracking edge
XMc1 rp en_ok nc1 vssa sg13_lv_nmos w={max(0.75u,0.375u*k)} l=0.13u ng=1   ; series: turns vref on
XMc2 nc1 y nc2 vssa sg13_lv_nmos w={max(0.75u,0.375u*k)} l=0.13u ng=1
XMc3 nc2 d vssa vssa sg13_lv_nmos w={max(0.75u,0.375u*k)} l=0.13u ng=1
XMc4 rp en_ok vdda vdda sg13_lv_pmos w={max(0.5u,0.25u*k)} l=0.13u ng=1    ; parallel: turns vref off
XMc5 rp y vdda vdda sg13_lv_pmos w={max(0.5u,0.25u*k)} l=0.13u ng=1
XMc6 rp d vdda vdda sg13_lv_pmos w={max(0.5u,0.25u*k)} l=0.13u ng=1

* ---- gn = NOR3(dac_enb, x, d): ground NMOS gate (k x 0.5 um x 0.13 um, ~15 fF at k = 16);
*      on once x has fallen, off with dac_enb at the tracking edge
XMd1 gn dac_enb vssa vssa sg13_lv_nmos w={max(0.5u,0.125u*k)} l=0.13u ng=1 ; parallel: turns ground off
XMd2 gn x vssa vssa sg13_lv_nmos w={max(0.5u,0.125u*k)} l=0.13u ng=1
XMd3 gn d vssa vssa sg13_lv_nmos w={max(0.5u,0.125u*k)} l=0.13u ng=1
XMd4 nd1 dac_enb vdda vdda sg13_lv_pmos w={max(1.5u,0.375u*k)} l=0.13u ng=1 ; series: turns ground on
XMd5 nd2 x nd1 vdda sg13_lv_pmos w={max(1.5u,0.375u*k)} l=0.13u ng=1
XMd6 gn d nd2 vdda sg13_lv_pmos w={max(1.5u,0.375u*k)} l=0.13u ng=1

* ---- switches ----
* bus leg TG, scaled by kl with its plate on the MSB array (every plate then tracks with about
* the same R x C); the LSB array's plates move with vlsb while tracking and carry little
* current, so their legs are a quarter unit (cdac). Its channel is part of the tracking lag at
* the plates: the NMOS's channel, which leaves as VIN rises, and the PMOS's, which arrives,
* are about equal (0.75 and 1.2 um2 a unit) and each far under the plate's own 74.6 fF a unit,
* and it releases at most ~10 fC a unit into its floating plate at the sampling edge (under
* 0.15 V on the plate before its driver makes; design notes, sampling network).
* NMOS kl x 2.5 um x 0.3 um: the low end; L above minimum (lower halo Vth); its gate tunnels
* into the bus at ff_hot (~4.5 nA/um2), so it carries no more than the low end needs
XMln bus bn bp vssa sg13_lv_nmos w={2.5u*kl} l=0.3u ng={max(1,floor(kl/2))}
* PMOS kl x 6 um x 0.2 um, well on the plate: mid-scale and top, no body effect while tracking
* (plate and bus are one level). In the conversion the bus floats and the plates are driven:
* the bus-side p+ is then reverse-biased to a plate at vref, and a plate below the bus by over a
* diode drop clamps the bus through it (charge from the isolated bus into that plate's driver).
* With the well on the bus instead, a plate at vref would forward-bias its p+ into the floating
* bus, and through the input TG's bus-side junction feed VIN's source during the conversion
XMlp bus bpg bp bp sg13_lv_pmos w={6u*kl} l=0.2u ng={max(1,floor(1.2*kl))}
* its well to the substrate: estimated, ~2 fF a unit of kl plus 1 fF of edge
XCwell bp vssa cparasitic c={2f*kl+1f}
* vref switch: PMOS, Vsg = vref = 1.0 V at every corner; k x 2 um (~0.15 kOhm at k = 16), the
* stronger of the two drivers so the plate at vref does not sag while the others fall
XMref vref rp bp vdda sg13_lv_pmos w={2u*k} l=0.13u ng={max(1,floor(k/2))}
* charge-cancelling dummies on the plate, half the leg's devices, each driven by the other
* device's gate (bn falls as the leg's NMOS turns off, bpg rises as its PMOS does): they turn
* on as the leg turns off and take back the channel charge the leg releases into its floating
* plate; off while tracking (no channel in the lag). Without them the MSB plate rose ~0.5 V
* above its tracked level at VIN = 1.0 V (1.48 V at tt) before its driver made
XMdp bp bn bp bp sg13_lv_pmos w={3u*kl} l=0.2u ng={max(1,floor(0.6*kl))}
XMdn bp bpg bp vssa sg13_lv_nmos w={1.25u*kl} l=0.3u ng={max(1,floor(kl/4))}
* ground switch: NMOS, Vgs = vdda; k x 0.5 um (~0.25 kOhm at k = 16)
XMgnd bp gn vssa vssa sg13_lv_nmos w={max(0.5u,0.5u*k)} l=0.13u ng={max(1,floor(k/4))}
.ends dac_sw
