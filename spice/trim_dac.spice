* ==========================================================================================
* trim_dac -- 7-bit offset-binary current trim at the comparator's stage-1 load, plus a half
*             step (tulsar, IHP SG13G2, sg13_lv)
* Ports : vdda vssa vbn vref ldp ldn t6 t5 t4 t3 t2 t1 t0 hs
* Role  : cancels the comparator's offset: raising the code makes dcmp = 1 less likely.
*         Hand-written.
* ==========================================================================================
* Code k = t6..t0 steers k unit currents Iu into ldp and 127 - k into ldn, so the total (127 Iu)
* and the load's common mode stay fixed. A current into ldp pulls ldp down, as lowering inp
* does. hs steers a half unit into ldp (hs = 1) or ldn (hs = 0): hs = 1 shifts the offset by half
* a step in the direction of a higher code. One step (k -> k + 1) moves 2 Iu of differential
* current: 2 Iu / gm1 at the input. Iu comes from a replica of stage 1's input pair driven by a
* fixed fraction of VREF (below), so the step is a fixed fraction of VREF.
* Design rationale: doc/design-notes.md, Block notes, trim_dac.
.subckt trim_dac vdda vssa vbn vref ldp ldn t6 t5 t4 t3 t2 t1 t0 hs
* ---- unit current from a replica of stage 1's input pair, driven by a fixed fraction of VREF
* Why: stage 1's pair runs in weak inversion on the beta multiplier's current, which rises with
* temperature about as n kT/q does, so gm1 = Id/(n kT/q) stays nearly flat (309 to 321 uS from
* -40 to 85 C at tt), while a unit current copied from vbn rises with Id. The replica's
* differential current is gm1 times a fixed voltage, whatever the pair's inversion level.
* Divider: 50 R_u of rppd from vref (1 MOhm, 1 uA) in three pieces of one width: gn at 28/50
* VREF = 0.56 V, gp at 30/50 = 0.60 V (dV = VREF/25 = 40 mV about 0.58 VREF, the comparator's
* vcm). Only the ratio counts; the three share sheet and temperature coefficient.
XRDB vssa gn vssa rppd w=0.5u l=1064u b=0               ; 28 R_u (R_u = 0.5u x 38u, ~20 kOhm)
XRDM gn gp vssa rppd w=0.5u l=76u b=0                    ; 2 R_u: the replica's gate step, VREF/25
XRDT gp vref vssa rppd w=0.5u l=760u b=0                 ; 20 R_u
* Replica: a quarter of the pair (4 of its 16 fingers a side) on a quarter of its tail (6 of the
* 24 vbn fingers), so it runs at the pair's current density: gm_r = gm1/4 at every corner. Its
* drain currents differ by dI = gm_r dV f, f = tanh(x)/x the large-signal factor (x = dV/(2 n
* kT/q) in weak inversion; f ~0.93 at tt). Both drains sit on PMOS diodes, as the pair's on its load.
* dV = 40 mV rather than 20: the replica's own offset (about 1 mV) then moves dI half as much
* (operating points, 16 draws: Iu/gm1 sigma 7.6 % at tt with 20 mV and L = 2u mirrors; 4.2 % at
* ss_cold as drawn here).
XRA ra gp rt vssa sg13_lv_nmos w=16u l=1u ng=4          ; 4 x the pair's 4u/1u finger
XRB rb gn rt vssa sg13_lv_nmos w=16u l=1u ng=4          ; twin of XRA
XRT rt vbn vssa vssa sg13_lv_nmos w=6u l=2u ng=6        ; 6 x the 1u/2u vbn unit: a quarter of stage 1's tail
XRPA ra ra vdda vdda sg13_lv_pmos w=16u l=4u ng=4        ; diode, I_a (~4 uA at tt); L = 4u for matching (l=8u left XRA
XRPB rb rb vdda vdda sg13_lv_pmos w=16u l=4u ng=4        ; twin, I_b (~2 uA)        with 0.1 V of Vds at ss, 85 C)
* Half copies: I_a/2 into vbt, I_b/2 taken out of it through an NMOS mirror; the unit diode gets
* (I_a - I_b)/2. Both copies' drains sit near 0.3 V, so their Vds errors cancel in the difference.
XRCA vbt ra vdda vdda sg13_lv_pmos w=8u l=4u ng=2       ; 2 of XRPA's 4 fingers: I_a/2
XRCB nb rb vdda vdda sg13_lv_pmos w=8u l=4u ng=2        ; 2 of XRPB's 4 fingers: I_b/2
XRNB nb nb vssa vssa sg13_lv_nmos w=4u l=4u ng=2        ; NMOS diode for I_b/2; long and wide for a low Vgs
XRNM vbt nb vssa vssa sg13_lv_nmos w=4u l=4u ng=2       ; twin: sinks I_b/2 from vbt (Vds = vbt ~0.3 V, saturated)
* Unit diode: 30 unit fingers carry dI/2, so Iu = dI/60 and the step
* 2 Iu/gm1 = 2 (gm1/4) dV f / (60 gm1) = dV f/120 = VREF f/3000, about 0.31 mV at tt.
* Settling: vbt's load is 160 unit fingers (~4.2 pF) on the diode's gm (gm/Id ~14 at ~1.5 uA);
* at power-up XRNM has no current until nb rises, and I_a/2 charges vbt. On a 2 us supply ramp
* (ss_cold, operating from 0 V) the unit current is 0.0003 % from its final value 2.6 us after
* VDDA crosses 1.08 V, where the search takes its first decision (with 0.3u x 40u units on a
* 24-finger diode at 1 uA it stood 46 % below).
XB4 vbt vbt vssa vssa sg13_lv_nmos w=9u l=14u ng=30      ; 30 unit fingers
* ---- binary unit groups, one device each (2^i fingers of 0.3u x 14u: 4.2 um2 a finger, at least
*      the plan's 4 um2, in moderate inversion)
XU6 u6 vbt vssa vssa sg13_lv_nmos w=19.2u l=14u ng=64     ; 64 Iu
XU5 u5 vbt vssa vssa sg13_lv_nmos w=9.6u l=14u ng=32      ; 32 Iu
XU4 u4 vbt vssa vssa sg13_lv_nmos w=4.8u l=14u ng=16      ; 16 Iu
XU3 u3 vbt vssa vssa sg13_lv_nmos w=2.4u l=14u ng=8       ; 8 Iu
XU2 u2 vbt vssa vssa sg13_lv_nmos w=1.2u l=14u ng=4       ; 4 Iu
XU1 u1 vbt vssa vssa sg13_lv_nmos w=0.6u l=14u ng=2       ; 2 Iu
XU0 u0 vbt vssa vssa sg13_lv_nmos w=0.3u l=14u            ; 1 Iu
XUHA uh vbt uhm vssa sg13_lv_nmos w=0.3u l=14u           ; half unit: two unit fingers in series (a 2L device,
XUHB uhm vbt vssa vssa sg13_lv_nmos w=0.3u l=14u          ; but with the unit's own ends, so it halves closely)
* ---- steering switches: t = 1 -> ldp, t = 0 -> ldn; 2^i fingers of 0.3u each, scaled with their
*      group so that every switch drops the same few mV and the units see equal Vds
XA6 ldp t6 u6 vssa sg13_lv_nmos w=19.2u l=0.13u ng=64
XN6 ldn t6b u6 vssa sg13_lv_nmos w=19.2u l=0.13u ng=64
XA5 ldp t5 u5 vssa sg13_lv_nmos w=9.6u l=0.13u ng=32
XN5 ldn t5b u5 vssa sg13_lv_nmos w=9.6u l=0.13u ng=32
XA4 ldp t4 u4 vssa sg13_lv_nmos w=4.8u l=0.13u ng=16
XN4 ldn t4b u4 vssa sg13_lv_nmos w=4.8u l=0.13u ng=16
XA3 ldp t3 u3 vssa sg13_lv_nmos w=2.4u l=0.13u ng=8
XN3 ldn t3b u3 vssa sg13_lv_nmos w=2.4u l=0.13u ng=8
XA2 ldp t2 u2 vssa sg13_lv_nmos w=1.2u l=0.13u ng=4
XN2 ldn t2b u2 vssa sg13_lv_nmos w=1.2u l=0.13u ng=4
XA1 ldp t1 u1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=2
XN1 ldn t1b u1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=2
XA0 ldp t0 u0 vssa sg13_lv_nmos w=0.3u l=0.13u
XN0 ldn t0b u0 vssa sg13_lv_nmos w=0.3u l=0.13u
XAH ldp hs uh vssa sg13_lv_nmos w=0.3u l=0.13u
XNH ldn hsb uh vssa sg13_lv_nmos w=0.3u l=0.13u
* ---- inverters for the complementary switch gates (minimum size)
XI6P t6b t6 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XI6N t6b t6 vssa vssa sg13_lv_nmos w=0.3u l=0.13u
XI5P t5b t5 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XI5N t5b t5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u
XI4P t4b t4 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XI4N t4b t4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u
XI3P t3b t3 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XI3N t3b t3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u
XI2P t2b t2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XI2N t2b t2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u
XI1P t1b t1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XI1N t1b t1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u
XI0P t0b t0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XI0N t0b t0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u
XIHP hsb hs vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XIHN hsb hs vssa vssa sg13_lv_nmos w=0.3u l=0.13u
.ends trim_dac
