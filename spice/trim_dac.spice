* trim_dac: 7-bit offset-binary current trim at the comparator's stage-1 load, plus a half step.
* Hand-written. Code k = t6..t0 steers k unit currents Iu into ldp and 127 - k into ldn, so the
* total (127 Iu) and the load's common mode stay fixed. A current into ldp pulls ldp down, as
* lowering inp does: raising the code makes dcmp = 1 less likely. hs steers a half unit into
* ldp (hs = 1) or ldn (hs = 0): hs = 1 shifts the offset by half a step in the direction of a
* higher code. One step (k -> k + 1) moves 2 Iu of differential current: 2 Iu / gm1 at the input.
*
* Units: sg13_lv_nmos fingers of 0.3u x 40u (12 um2), in strong inversion (gm/Id ~8, Vov ~0.25 V
* at tt) for current matching. Each binary group is ONE device of 2^i such fingers. Their
* gate vbt comes from a local diode of 24 unit fingers carrying 1 uA, so Iu = 42 nA (nominal):
* reach 2 x 63.5 Iu / gm1 of about 14 mV at ss_cold (limit 13.5; 26 fingers gave 13.1 to 13.3
* in the cal bench), step about 0.38 mV at ff_hot (plan: 0.4 at most).
* The 1 uA is copied from vbn (an sg13_lv_nmos 1u/2u sinks 1 uA) through a 1:1 PMOS mirror.
* Current from vdda: 127.5 Iu (5.3 uA) through the stage-1 load + 2 uA local bias = 7.3 uA (nominal).
.subckt trim_dac vdda vssa vbn vref ldp ldn t6 t5 t4 t3 t2 t1 t0 hs
* ---- local bias: vbn -> 1 uA -> PMOS mirror -> unit diode (vbt)
XB1 pb vbn vssa vssa sg13_lv_nmos w=1u l=2u               ; the vbn unit: 1 uA
XB2 pb pb vdda vdda sg13_lv_pmos w=4u l=2u                ; PMOS diode (the vbp unit size)
XB3 vbt pb vdda vdda sg13_lv_pmos w=4u l=2u               ; 1:1 copy into the unit diode
XB4 vbt vbt vssa vssa sg13_lv_nmos w=7.2u l=40u ng=24     ; 24 unit fingers: Iu = 1 uA / 24 = 42 nA (step 2 Iu/gm1)
* ---- binary unit groups, one device each (2^i fingers of 0.3u x 40u)
XU6 u6 vbt vssa vssa sg13_lv_nmos w=19.2u l=40u ng=64     ; 64 Iu
XU5 u5 vbt vssa vssa sg13_lv_nmos w=9.6u l=40u ng=32      ; 32 Iu
XU4 u4 vbt vssa vssa sg13_lv_nmos w=4.8u l=40u ng=16      ; 16 Iu
XU3 u3 vbt vssa vssa sg13_lv_nmos w=2.4u l=40u ng=8       ; 8 Iu
XU2 u2 vbt vssa vssa sg13_lv_nmos w=1.2u l=40u ng=4       ; 4 Iu
XU1 u1 vbt vssa vssa sg13_lv_nmos w=0.6u l=40u ng=2       ; 2 Iu
XU0 u0 vbt vssa vssa sg13_lv_nmos w=0.3u l=40u            ; 1 Iu
XUHA uh vbt uhm vssa sg13_lv_nmos w=0.3u l=40u           ; half unit: two unit fingers in series (a 2L device,
XUHB uhm vbt vssa vssa sg13_lv_nmos w=0.3u l=40u          ; but with the unit's own ends, so it halves closely)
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
