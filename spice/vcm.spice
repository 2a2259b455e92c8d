* ==========================================================================================
* vcm -- comparator common-mode / top-plate reference of tulsar, 0.58 x vref (IHP SG13G2,
*        rppd and cap_cmim)
* Ports : vref vssa vcm
* Role  : the level at which the sampler's top switches hold vtop and vdum (the comparator's
*         inputs) while tracking.
*         Hand-written.
* ==========================================================================================
* rppd divider of 19 equal units, 8 from vref to vcm and 11 from vcm to vssa: vcm = 11/19 vref.
* Equal units in series keep the ratio to unit matching; the sheet resistance and its corner
* spread cancel in the ratio. Decoupled on cap_cmim, top plate on vcm.
* Design rationale: doc/design-notes.md, Block notes, vcm.
.subckt vcm vref vssa vcm
* ---- upper leg: 8 units vref -> vcm ----
* each unit w = 1 um, l = 20 um (~5.3 kOhm): ~10 uA from vref at typical, under the budget at the
* low-resistance corner
XRu1 vref nu1 vssa rppd w=1u l=20u
XRu2 nu1 nu2 vssa rppd w=1u l=20u
XRu3 nu2 nu3 vssa rppd w=1u l=20u
XRu4 nu3 nu4 vssa rppd w=1u l=20u
XRu5 nu4 nu5 vssa rppd w=1u l=20u
XRu6 nu5 nu6 vssa rppd w=1u l=20u
XRu7 nu6 nu7 vssa rppd w=1u l=20u
XRu8 nu7 vcm vssa rppd w=1u l=20u
* ---- lower leg: 11 units vcm -> vssa ----
XRd1 vcm nd1 vssa rppd w=1u l=20u
XRd2 nd1 nd2 vssa rppd w=1u l=20u
XRd3 nd2 nd3 vssa rppd w=1u l=20u
XRd4 nd3 nd4 vssa rppd w=1u l=20u
XRd5 nd4 nd5 vssa rppd w=1u l=20u
XRd6 nd5 nd6 vssa rppd w=1u l=20u
XRd7 nd6 nd7 vssa rppd w=1u l=20u
XRd8 nd7 nd8 vssa rppd w=1u l=20u
XRd9 nd8 nd9 vssa rppd w=1u l=20u
XRd10 nd9 nd10 vssa rppd w=1u l=20u
XRd11 nd10 vssa vssa rppd w=1u l=20u
* ---- decoupling, top plate on vcm ----
* 8 x 60 x 60 um (~43 pF): keeps vcm's slope small at the sampling edge (Block notes, vcm)
XCd1 vcm vssa cap_cmim w=60u l=60u
XCd2 vcm vssa cap_cmim w=60u l=60u
XCd3 vcm vssa cap_cmim w=60u l=60u
XCd4 vcm vssa cap_cmim w=60u l=60u
XCd5 vcm vssa cap_cmim w=60u l=60u
XCd6 vcm vssa cap_cmim w=60u l=60u
XCd7 vcm vssa cap_cmim w=60u l=60u
XCd8 vcm vssa cap_cmim w=60u l=60u
.ends vcm
