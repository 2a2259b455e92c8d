* ==========================================================================================
* bias -- NMOS beta multiplier (K = 4) with an rppd resistor and a self-releasing start-up
*         (tulsar, IHP SG13G2, sg13_lv)
* Ports : vdda vssa vbn vbp
* Role  : the macro's bias lines: an sg13_lv_nmos w=1u l=2u with its gate at vbn sinks 1 uA,
*         an sg13_lv_pmos w=4u l=2u with its gate at vbp sources 1 uA (typical).
*         Hand-written.
* ==========================================================================================
* Loop: branch A = XM3 (PMOS mirror) -> XM1 (NMOS diode, vbn);
*       branch B = XM4 (PMOS diode, vbp) -> XM2 (K = 4 x XM1) -> XR1 -> vssa.
* One diode per branch, so the loop keeps headroom at 1.08 V and -40 C (Vgs_n + Vsd_p).
* Start-up: with vbn at vssa, XMPD is off and XMPU pulls ns high; XMS then draws current from
* vbp (turns the PMOS on) into vbn (turns the NMOS on). Once running, XMPD (gate at vbn)
* sinks more than XMPU can source, ns falls to vssa and XMS sits at Vgs = -V(vbn):
* fully off, so it adds no current to the loop after release.
* Design rationale: doc/design-notes.md, Block notes, bias.
.subckt bias vdda vssa vbn vbp
* branch A
XM3 vbn vbp vdda vdda sg13_lv_pmos w=8u l=2u ng=2   ; 2 x (4u/2u): mirrors XM4 1:1; long L for output resistance
XM1 vbn vbn vssa vssa sg13_lv_nmos w=2u l=2u ng=2   ; 2 fingers of the 1u/2u output unit: 1 uA a unit
* branch B
XM4 vbp vbp vdda vdda sg13_lv_pmos w=8u l=2u ng=2   ; diode, 2 fingers of the 4u/2u output unit: 1 uA a unit
XM2 vbp vbn ns2 vssa sg13_lv_nmos w=8u l=2u ng=8     ; K = 4: four times XM1, same finger width
XR1 ns2 vssa vssa rppd w=0.5u l=78u b=0             ; 156 squares, ~41 kOhm: sets Ib = 2 uA at tt (dVgs of K = 4 over R)
* start-up
XMPU ns vssa vdda vdda sg13_lv_pmos w=0.15u l=20u   ; weak pull-up, always on: ~0.3 uA at tt
XMPD ns vbn vssa vssa sg13_lv_nmos w=2u l=2u ng=2   ; sense: sinks up to ~2 uA once vbn is up, >> XMPU
XMS vbp ns vbn vssa sg13_lv_nmos w=1u l=0.5u        ; start-up injector vbp -> vbn; Vgs = -V(vbn) after release
* wire loads: vbn and vbp run across the macro
XCWN vbn vssa cparasitic c=20f                     ; estimated line across the macro
XCWP vbp vssa cparasitic c=20f                     ; estimated line across the macro
.ends bias
