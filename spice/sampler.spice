* ==========================================================================================
* sampler -- bottom-plate CMOS transmission-gate sampler of tulsar (IHP SG13G2, sg13_lv)
* Ports : vdda vssa vin bus vtop vdum vcm top_on top_onb in_on in_onb
* Role  : tracks vin onto the DAC's bottom-plate bus, and holds the top plates vtop and vdum
*         at vcm, joined by a short switch, until the sampling edge.
*         Hand-written.
* ==========================================================================================
* Input TG vin -> bus, on while in_on = 1. Top TGs vtop -> vcm and vdum -> vcm and the short
* TG vtop -> vdum, all three identical, on while top_on = 1. A cap_cmim bus capacitor (bottom
* plate on vssa) holds the bus while it floats at the sampling edge. Each control input goes
* through two inverters (polarity kept), so the block is a light load for clkgen.
* Bodies: NMOS to vssa, PMOS to vdda.
* Design rationale: doc/design-notes.md, Block notes, sampler.
.subckt sampler vdda vssa vin bus vtop vdum vcm top_on top_onb in_on in_onb

* ---- input TG buffers: in_on -> gin_n (NMOS gate), in_onb -> gin_p (PMOS gate) ----
* larger and slower than the top switches' buffers, which only widens the causal order
* (top TGs first, then the input TG)
* first stage small: a light load for clkgen
XMi1n in_onx in_on vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMi1p in_onx in_on vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
* second stage drives the NMOS gate, ~0.4 pF (100 um x 0.3 um at ~12.6 fF/um2)
XMi2n gin_n in_onx vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2
XMi2p gin_n in_onx vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4
XMj1n in_onbx in_onb vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1
XMj1p in_onbx in_onb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2
* drives the PMOS gate, ~0.7 pF (433 um x 0.13 um; sized for the earlier 1000 um x 0.3 um, ~3.8 pF)
XMj2n gin_p in_onbx vssa vssa sg13_lv_nmos w=24u l=0.13u ng=12
XMj2p gin_p in_onbx vdda vdda sg13_lv_pmos w=48u l=0.13u ng=24

* ---- input TG ----
* NMOS at L = 0.3 um, above minimum where the halo implant lowers Vth: the lowest Ron spread
* at ss_cold and the least gate (Block notes, sampler). The width goes mostly to the PMOS, whose
* gate tunnels ~30x less than the NMOS's into the 1 kOhm source.
* NMOS W = 100 um: carries the low end (~35 Ohm at VIN = 0, ss_cold) with 30 um2 of gate
XMinn vin gin_n bus vssa sg13_lv_nmos w=100u l=0.3u ng=10
* PMOS 433 um x 0.13 um: mid-scale and top. The W/L of 1000 / 0.3 (Ron flatness at ss_cold)
* with 5.3x less gate: its channel, switched in as the bus passes |Vtp|, was half the bus's
* capacitance step that made the tracking lag tau(v) vary by 6 ns (model bench; design notes,
* tracking lag). Ron spread with the MSB leg ~0.22 kOhm at ss_cold (scratch DC run; limit 0.23).
XMinp vin gin_p bus vdda sg13_lv_pmos w=433u l=0.13u ng=43

* ---- top switch buffers: top_on -> gt_n, top_onb -> gt_p ----
XMt1n top_onx top_on vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMt1p top_onx top_on vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
* drives three 8 um NMOS gates (~90 fF)
XMt2n gt_n top_onx vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2
XMt2p gt_n top_onx vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4
XMu1n top_onbx top_onb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMu1p top_onbx top_onb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
* drives three 16 um PMOS gates (~180 fF)
XMu2n gt_p top_onbx vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2
XMu2p gt_p top_onbx vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4

* ---- top TGs and short switch: W 8/16 um, L = 0.3 um ----
* Their released charge lands on vtop and vdum nearly, not exactly, alike (Block notes), so the
* smaller switch leaves the smaller offset: 8/16 um read a code offset 0.07 LSB smaller than
* 16/32 um at ff_hot with the comparator on vtop and vdum (sampler bench, scratch runs). vtop's
* return to a moving vcm is set mostly by the 1 kOhm source and input TG that the array's
* current also runs through (DR3 case: dvcm_err_mv 1.64 at 16/32 um and 1.79 at 8/16 um in the
* earlier bench at tt; 0.85 in this one, with the bus capacitor, at tt, its case at VIN = 1.0 V).
XMtan vtop gt_n vcm vssa sg13_lv_nmos w=8u l=0.3u ng=4
XMtap vtop gt_p vcm vdda sg13_lv_pmos w=16u l=0.3u ng=8
XMtbn vdum gt_n vcm vssa sg13_lv_nmos w=8u l=0.3u ng=4
XMtbp vdum gt_p vcm vdda sg13_lv_pmos w=16u l=0.3u ng=8
XMtsn vtop gt_n vdum vssa sg13_lv_nmos w=8u l=0.3u ng=4
XMtsp vtop gt_p vdum vdda sg13_lv_pmos w=16u l=0.3u ng=8

* ---- estimated wire loads ----
* bus: one run along the 11 bottom-plate switches, ~300 um of Metal2
XCwbus bus vssa cparasitic c=60f
* ---- bus capacitor: 9.6 pF, bottom plate on vssa ----
* holds the floating bus against the input PMOS's released channel charge, and the plates'
* node at the top switches' opening (Block notes, sampler)
XCbus bus vssa cap_cmim w=80u l=80u
* vtop, vdum: from the array edge to the switches and the comparator inputs, ~50 um each
XCwtop vtop vssa cparasitic c=10f
XCwdum vdum vssa cparasitic c=10f
.ends sampler
