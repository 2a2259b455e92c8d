* ==========================================================================================
* comparator_core -- switched-opamp comparator of tulsar: two-stage preamplifier, dynamic latch,
*                    SR latch (IHP SG13G2, sg13_lv)
* Ports : vdda vssa vss2 inp inn vbn vbp phi_amp phi_ampb phi_lat phi_latb phi_eq phi_eqb ldp ldn
*         dcmp dcmpb
* Role  : one decision a clocked cycle for the successive approximation: dcmp = 1 when inp > inn.
*         Hand-written.
* ==========================================================================================
* After the switched-opamp comparator of Vega de la Cruz, "A Switched Opamp Comparator to
* Improve the Conversion Rate of Low-Power Low-Voltage Successive Approximation ADCs", chapter
* 5.3: the preamplifier's output stage is on only while the latch is in reset, and drives the
* latch directly. ldp/ldn are stage 1's load nodes, where the trim DAC sinks its currents
* (ldp rises with inp - inn; current into ldp lowers it, like lowering inp). Stage 2 returns
* through pin vss2. phi_latb is not used inside. Drawn in layout/comparator_core.tcl: its
* benches simulate the extracted core, so this schematic carries no estimated wire loads.
* Design rationale: doc/design-notes.md, Block notes, comparator_core.
.subckt comparator_core vdda vssa vss2 inp inn vbn vbp phi_amp phi_ampb phi_lat phi_latb phi_eq phi_eqb
+ ldp ldn dcmp dcmpb
* ---- stage 1 (static): NMOS pair in weak inversion on a tail from vbn; PMOS diode load with a
*      cross-coupled pair beside it, whose finger ratio sets the positive-loop gain
XM1 ldn inp tail vssa sg13_lv_nmos w=64u l=1u ng=16    ; 16 x 4u fingers, W/L = 64: weak inversion at every corner, so gm1 ~ Id/(n kT/q) and the trim step tracks kT/q
XM2 ldp inn tail vssa sg13_lv_nmos w=64u l=1u ng=16    ; twin of XM1
XMT tail vbn vssa vssa sg13_lv_nmos w=24u l=2u ng=24   ; 24 x the 1u/2u vbn unit (same 1u finger, so it tracks the trim unit current): 24 uA nominal
XM3 ldp ldp vdda vdda sg13_lv_pmos w=5u l=0.5u ng=10   ; diode load, 10 x 0.5u fingers; L = 0.5u keeps the gate load on ldp small (speed)
XM4 ldn ldn vdda vdda sg13_lv_pmos w=5u l=0.5u ng=10   ; twin of XM3
XM5 ldp ldn vdda vdda sg13_lv_pmos w=2.5u l=0.5u ng=5  ; cross-coupled, 5 x 0.5u fingers: loop gain 0.5 (limit 0.8)
XM6 ldn ldp vdda vdda sg13_lv_pmos w=2.5u l=0.5u ng=5  ; twin of XM5
* ---- stage 2 (class A, switched by phi_amp/phi_ampb): PMOS drivers into NMOS diode loads;
*      a sink beside each diode takes part of the driver current, so the diode's gm is lower
*      and the stage gains more. Off, the stage draws nothing and its outputs hold the
*      amplified difference for the latch
XSP s2t phi_ampb vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4  ; PMOS rail switch: ~10 mV drop at 20 uA
XM7 s2p ldn s2t vdda sg13_lv_pmos w=3u l=0.5u ng=6     ; driver, 6 fingers of the stage-1 diode's finger: 0.6 x the diode current
XM8 s2n ldp s2t vdda sg13_lv_pmos w=3u l=0.5u ng=6     ; twin of XM7
XM9 s2p s2p s2s vssa sg13_lv_nmos w=0.5u l=2u          ; diode: sets the output common mode; narrow for a low gm (gain) and a Vgs of ~0.5 V (latch input)
XM10 s2n s2n s2s vssa sg13_lv_nmos w=0.5u l=2u         ; twin of XM9
XM11 s2p nb2 s2s vssa sg13_lv_nmos w=2u l=2u ng=2      ; sink: 2 x the XM13 finger = 2 uA, about a quarter of the driver current at tt
XM12 s2n nb2 s2s vssa sg13_lv_nmos w=2u l=2u ng=2      ; twin of XM11
XM13 nb2 nb2 s2s vssa sg13_lv_nmos w=3u l=2u ng=3      ; sink bias diode, 3 fingers at 1 uA each
XM14 nb2 vbp vdda vdda sg13_lv_pmos w=12u l=2u ng=3    ; 3 x the 4u/2u vbp unit: 3 uA into XM13 while stage 2 is on
XSN s2s phi_amp vss2 vssa sg13_lv_nmos w=4u l=0.13u ng=2   ; NMOS rail switch: returns all of stage 2 through vss2
* ---- dynamic latch (StrongARM): regenerates while phi_lat is high (CLK low), all four
*      internal nodes reset to vdda while it is low; input pair L = 0.5 um for a lower Vth at
*      ss, -40 C
XL1 lt phi_lat vssa vssa sg13_lv_nmos w=2u l=0.13u ng=2    ; tail, on while CLK is low
XL2 xp s2p lt vssa sg13_lv_nmos w=2u l=0.5u ng=2          ; input, gate at stage 2's output; small gate load on s2p
XL3 xn s2n lt vssa sg13_lv_nmos w=2u l=0.5u ng=2          ; twin of XL2
XL4 lp ln xp vssa sg13_lv_nmos w=1u l=0.13u               ; cross-coupled NMOS
XL5 ln lp xn vssa sg13_lv_nmos w=1u l=0.13u
XL6 lp ln vdda vdda sg13_lv_pmos w=1u l=0.13u             ; cross-coupled PMOS
XL7 ln lp vdda vdda sg13_lv_pmos w=1u l=0.13u
XL8 lp phi_lat vdda vdda sg13_lv_pmos w=0.5u l=0.13u      ; reset to vdda while phi_lat is low
XL9 ln phi_lat vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XL10 xp phi_lat vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XL11 xn phi_lat vdda vdda sg13_lv_pmos w=0.5u l=0.13u
* ---- latch output inverters: equal, state-independent loads on lp/ln (an SR gate straight on
*      lp/ln loads them by an amount that depends on the SR's state: a memory of the last decision)
XI1 lpb lp vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XI2 lpb lp vssa vssa sg13_lv_nmos w=0.3u l=0.13u
XI3 lnb ln vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XI4 lnb ln vssa vssa sg13_lv_nmos w=0.3u l=0.13u
* ---- SR latch (NOR; lpb/lnb are low in reset, so it holds): lpb rises when inp > inn -> q = 1
XS1 sr1 lnb vdda vdda sg13_lv_pmos w=1.2u l=0.13u         ; q = NOR(lnb, qb)
XS2 q qb sr1 vdda sg13_lv_pmos w=1.2u l=0.13u
XS3 q lnb vssa vssa sg13_lv_nmos w=0.3u l=0.13u
XS4 q qb vssa vssa sg13_lv_nmos w=0.3u l=0.13u
XS5 sr2 lpb vdda vdda sg13_lv_pmos w=1.2u l=0.13u         ; qb = NOR(lpb, q)
XS6 qb q sr2 vdda sg13_lv_pmos w=1.2u l=0.13u
XS7 qb lpb vssa vssa sg13_lv_nmos w=0.3u l=0.13u
XS8 qb q vssa vssa sg13_lv_nmos w=0.3u l=0.13u
* ---- output buffers: dcmp = NOT qb = q
XB1 dcmp qb vdda vdda sg13_lv_pmos w=1u l=0.13u
XB2 dcmp qb vssa vssa sg13_lv_nmos w=0.5u l=0.13u
XB3 dcmpb q vdda vdda sg13_lv_pmos w=1u l=0.13u
XB4 dcmpb q vssa vssa sg13_lv_nmos w=0.5u l=0.13u
* ---- equalisation while the DAC settles (phi_eq high, phi_eqb low: the first ~13 ns of each
*      amplify phase, from clkgen): both stages forget the previous trial instead of
*      recovering from it; released, they amplify only the new, settled input
XEQ1 ldp phi_eqb ldn vdda sg13_lv_pmos w=8u l=0.13u ng=4 ; stage 1: PMOS; wide, as its Vsg (the load's ~0.55 V) is near threshold at ss_cold
XEQ2N s2p phi_eq s2n vssa sg13_lv_nmos w=2u l=0.13u     ; stage 2: TG at its ~0.5 V common mode
XEQ2P s2p phi_eqb s2n vdda sg13_lv_pmos w=4u l=0.13u
* ---- noise-limiting capacitors on stage 2's outputs: their kT/C over the preamplifier's gain
*      dominates the input-referred noise (.noise estimate: ~240 uV rms with none, ~150 uV with
*      40 fF); more slows stage 2's recovery where the equalisation ends
XCN1 s2p vssa cap_cmim w=5.1u l=5.1u                   ; ~40 fF
XCN2 s2n vssa cap_cmim w=5.1u l=5.1u                   ; ~40 fF
.ends comparator_core
