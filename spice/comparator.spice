* ==========================================================================================
* comparator -- comparator_core with its offset trim DAC at the stage-1 load nodes (tulsar,
*               IHP SG13G2, sg13_lv)
* Ports : vdda vssa vss2 vref inp inn vbn vbp phi_amp phi_ampb phi_lat phi_latb phi_eq phi_eqb
*         t6 t5 t4 t3 t2 t1 t0 hs dcmp dcmpb
* Role  : the converter's comparator, trimmed: dcmp = 1 when inp > inn. Parent: .included by
*         the benches, never listed as a cell.
*         Hand-written.
* ==========================================================================================
* Raising the trim code (t6..t0, then hs) makes dcmp = 1 less likely.
* vref is the bench reference (the trim may derive its unit current from it).
* vss2 is stage 2's NMOS rail return (the macro ties it to vssa).
.subckt comparator vdda vssa vss2 vref inp inn vbn vbp phi_amp phi_ampb phi_lat phi_latb phi_eq phi_eqb
+ t6 t5 t4 t3 t2 t1 t0 hs dcmp dcmpb
Xcore vdda vssa vss2 inp inn vbn vbp phi_amp phi_ampb phi_lat phi_latb phi_eq phi_eqb ldp ldn dcmp dcmpb
+ comparator_core
Xtrim vdda vssa vbn vref ldp ldn t6 t5 t4 t3 t2 t1 t0 hs trim_dac
.ends comparator
