startup: bias start-up on a 10 us supply ramp, against the same bias placed in its running state
* ==========================================================================================
* Bench : startup (bias, spice/bias.spice), hand-written deck
* DUT   : the bias block, with the loads below
* Drives: VDDA ramps 0 -> vdd in 10 us through 10 Ohm.
* Loads : one NMOS mirror (w=1u l=2u on vbn) and one PMOS mirror (w=4u l=2u on vbp), each into
*         500 kOhm (about half the supply across the mirror at 1 uA), and the gates that the
*         bias drives in the macro, with their channels on and drain and source at the rail
*         (gate capacitance at its largest):
*           vbn: comparator_core's stage-1 tail XMT (24 x 1u/2u) and trim_dac's replica
*                tail XRT (6 x 1u/2u)
*           vbp: comparator_core's stage-2 bias XM14 (3 x 4u/2u)
*         (the bias's own cells carry the lines' estimated wire loads).
* Prints: bias_error_pct (the larger error of the two mirror currents at tcross + 2 us against
*         their Iref, in %; 100 if either Iref is under 0.1 uA), startup_off_pct (the start-up
*         injector XMS's current at 40 us, in % of XM1's), i_bias_ua (NMOS mirror current at
*         tcross + 2 us), i_final_ua (the same at 40 us), i_ref_ua (Iref of the NMOS mirror)
* ==========================================================================================
* tcross = 10 us x 1.08 / vdd is computed from the PWL's top (its source node), not from a
* crossing of v(vdda), so it also holds at ss_cold where vdd = 1.08 V.
* Iref comes from a separate operating point of the same circuit at the full supply, with
* .nodeset placing the loop in its running state: a bias that never starts fails.

* ---------------------------------------------------------------- include and options
* models, options, .temp, .param vdd, and the leaf cells come from the sign-off
* ---------------------------------------------------------------- sources
Vsup vsup 0 dc {vdd} pwl(0 0 10u {vdd})
Rsup vsup vdda 10

* ---------------------------------------------------------------- device under test
Xbias vdda 0 vbn vbp bias
* output mirrors into their loads
XMLN dn vbn 0 0 sg13_lv_nmos w=1u l=2u
RLN vdda dn 500k
XMLP dp vbp vdda vdda sg13_lv_pmos w=4u l=2u
RLP dp 0 500k
* the macro's gates on vbn and vbp (comparator_core, trim_dac), same devices as there
XGMT 0 vbn 0 0 sg13_lv_nmos w=24u l=2u ng=24
XGRT 0 vbn 0 0 sg13_lv_nmos w=6u l=2u ng=6
XGM14 vdda vbp vdda vdda sg13_lv_pmos w=12u l=2u ng=3
.nodeset v(vbn)=0.35 v(vbp)=0.75

* ---------------------------------------------------------------- probes and control
.control
save v(vsup) v(vdda) v(dn) v(dp) v(vbn) v(vbp) @n.xbias.xms.nsg13_lv_nmos[ids] @n.xbias.xm1.nsg13_lv_nmos[ids] i(vsup)
* reference: running state at the full supply (DC value of Vsup), from the nodeset
op
let iref_n = (v(vdda) - v(dn)) / 500e3
let iref_p = v(dp) / 500e3
set irn = "$&iref_n"
set irp = "$&iref_p"
* start-up transient
tran 10n 40u
meas tran vtop find v(vsup) at=39.9u
let tcross = 10e-6 * 1.08 / vtop
let t2 = tcross + 2e-6
meas tran va2 find v(vdda) at=$&t2
meas tran vn2 find v(dn) at=$&t2
meas tran vp2 find v(dp) at=$&t2
meas tran va40 find v(vdda) at=40u
meas tran vn40 find v(dn) at=40u
meas tran vp40 find v(dp) at=40u
meas tran ims40 find @n.xbias.xms.nsg13_lv_nmos[ids] at=40u
meas tran im140 find @n.xbias.xm1.nsg13_lv_nmos[ids] at=40u
meas tran idd_avg avg i(vsup) from=30u to=40u
* the start-up curve for the datasheet (doc/plot_curves.py reads it from the run folder)
wrdata startup_wave.txt v(vsup) v(vdda) v(dn) v(dp)
let in2 = (va2 - vn2) / 500e3
let ip2 = vp2 / 500e3
let in40 = (va40 - vn40) / 500e3
let ip40 = vp40 / 500e3
let irefn = $irn
let irefp = $irp
let errn = 100 * abs(in2 - irefn) / irefn
let errp = 100 * abs(ip2 - irefp) / irefp
let err = errn
if errp > errn
  let err = errp
end
if irefn < 0.1e-6
  let err = 100
end
if irefp < 0.1e-6
  let err = 100
end
let off = 100 * abs(ims40) / abs(im140)
let ibu = 1e6 * in2
let ifu = 1e6 * in40
let iru = 1e6 * irefn
let ipu = 1e6 * ip2
let iddu = -1e6 * idd_avg
let ibiasu = iddu - ipu - 1e6 * (va40 - vn40) / 500e3
echo "note: tcross $&tcross s; PMOS mirror at tcross + 2 us $&ipu uA; bias supply current at 40 us $&ibiasu uA"
echo "bias_error_pct = $&err"
echo "startup_off_pct = $&off"
echo "i_bias_ua = $&ibu"
echo "i_final_ua = $&ifu"
echo "i_ref_ua = $&iru"
* CPU time of this run (ngspice analysis time; CI prints it a bench)
rusage time
.endc
.end
