* ==========================================================================================
* sampler -- bottom-plate CMOS transmission-gate sampler of tulsar (IHP SG13G2, sg13_lv)
* Ports : vdda vssa vin bus vtop vdum vcm top_on top_onb in_on in_onb
* Role  : tracks vin onto the DAC's bottom-plate bus, and holds the top plates vtop and vdum
*         at vcm, joined by a short switch, until the sampling edge.
*         Hand-written.
* ==========================================================================================
* Input TG vin -> bus, on while in_on = 1. Top TGs vtop -> vcm and vdum -> vcm and the short
* TG vtop -> vdum, all three identical, on while top_on = 1. No bus capacitor: the bus carries
* the array (2.4 pF) and the switches' channels alone, so the tracking lag at the plates is
* about 4 ns and varies by about 0.5 ns over VIN (design notes, sampling network). Each control
* input goes through two inverters (polarity kept), so the block is a light load for clkgen.
* Bodies: NMOS to vssa; the input TG's PMOS well on vin (no body effect: it turns on at a lower
* |Vtp|, which closes the mid-scale gap at ss_cold); the top switches' PMOS to vdda.
* Design rationale: doc/design-notes.md, Block notes, sampler.
.subckt sampler vdda vssa vin bus vtop vdum vcm top_on top_onb in_on in_onb

* ---- input TG buffers: in_on -> gin_n (NMOS gate), in_onb -> gin_p (PMOS gate) ----
* larger and slower than the top switches' buffers, which only widens the causal order
* (top TGs first, then the input TG)
* first stage small: a light load for clkgen
XMi1n in_onx in_on vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMi1p in_onx in_on vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
* second stage drives the NMOS gate and the bus dummy PMOS's, ~0.65 pF (100 x 0.3 and 100 x 0.2 um
* at ~12.6 fF/um2)
XMi2n gin_n in_onx vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2
XMi2p gin_n in_onx vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4
XMj1n in_onbx in_onb vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1
XMj1p in_onbx in_onb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2
* drives the PMOS gate and the bus dummy NMOS's, ~0.7 pF (200 x 0.2 and 50 x 0.3 um; sized for an
* earlier 1000 um x 0.3 um, ~3.8 pF)
XMj2n gin_p in_onbx vssa vssa sg13_lv_nmos w=24u l=0.13u ng=12
XMj2p gin_p in_onbx vdda vdda sg13_lv_pmos w=48u l=0.13u ng=24

* ---- input TG ----
* Sized with the bus legs in dac_sw as one network (design notes, sampling network): its NMOS
* and PMOS channel areas about equal (30 and 40 um2), at lengths where kn is near kp, so the
* channel the NMOS loses as VIN rises the PMOS gains, and no bus capacitor or compensator is
* needed. Ron max - min of this TG plus the MSB leg ~0.20 kOhm at ss_cold (limit 0.23).
* NMOS 100 um x 0.3 um: the low end (Vgs = vdda); L above minimum, where the halo implant
* lowers Vth; its gate tunnels into the bus at ff_hot, so its area stays at 30 um2
XMinn vin gin_n bus vssa sg13_lv_nmos w=100u l=0.3u ng=10
* PMOS 200 um x 0.2 um, well on vin: mid-scale and top; 40 um2 of gate (433 x 0.13 um, 56 um2,
* with a bus capacitor and compensators before)
XMinp vin gin_p bus vin sg13_lv_pmos w=200u l=0.2u ng=20
* its n-well (about 15 x 15 um) to the substrate, now on vin: estimated, ~50 fF
XCwell vin vssa cparasitic c=50f
* charge-cancelling dummies on the bus, half the TG's devices, each driven by the other device's
* gate so it turns on as the TG turns off and takes back the channel charge that the TG
* releases into the floating bus and plates (off while tracking: no channel in the lag). Without
* them the bus rose ~0.2 V at VIN = 1.0 V when the TG opened (sampler bench's first edge, tt)
XMdtn bus gin_p bus vssa sg13_lv_nmos w=50u l=0.3u ng=5
XMdtp bus gin_n bus bus sg13_lv_pmos w=100u l=0.2u ng=10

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
* Their released charge lands on vtop and vdum nearly, not exactly, alike (Block notes): vdum's
* dummy goes straight to vssa, while vtop's array reaches the plates, which without a bus
* capacitor are held only through the legs, the input TG and the 1 kOhm source. Smaller
* switches read a smaller code offset in the sampler bench (at VIN = 1.0 V, tt: -0.38 / -0.21 /
* -0.14 LSB at 8/16, 4/8 and 2/4 um), but with 2/4 um the staircase at ff_hot read level
* 31.70 LSB as code 32 in three runs, and with 8/16 um it read every level exactly (scratch runs;
* design notes, the sampling network), so they stay at 8/16 um. vtop's return to a moving vcm
* is set mostly by the 1 kOhm source and input TG that the array's current also runs through.
XMtan vtop gt_n vcm vssa sg13_lv_nmos w=8u l=0.3u ng=4
XMtap vtop gt_p vcm vdda sg13_lv_pmos w=16u l=0.3u ng=8
XMtbn vdum gt_n vcm vssa sg13_lv_nmos w=8u l=0.3u ng=4
XMtbp vdum gt_p vcm vdda sg13_lv_pmos w=16u l=0.3u ng=8
XMtsn vtop gt_n vdum vssa sg13_lv_nmos w=8u l=0.3u ng=4
XMtsp vtop gt_p vdum vdda sg13_lv_pmos w=16u l=0.3u ng=8

* ---- estimated wire loads ----
* bus: one run along the 11 bottom-plate switches, ~300 um of Metal2
XCwbus bus vssa cparasitic c=60f
* vtop, vdum: from the array edge to the switches and the comparator inputs, ~50 um each
XCwtop vtop vssa cparasitic c=10f
XCwdum vdum vssa cparasitic c=10f
.ends sampler
