* ==========================================================================================
* cdac -- capacitive DAC of tulsar (IHP SG13G2 cap_cmim, sg13_lv switches)
* Ports : vdda vssa vref bus vtop vdum d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dac_en dac_enb
* Role  : the split array (cdac_array) with one three-way bottom-plate switch (dac_sw) on each
*         of its 11 plate nets. Parent: .included by the benches, never listed as a cell.
*         Hand-written.
* ==========================================================================================
* The termination unit's switch has d tied to vssa: it samples the bus while tracking and goes
* to vssa during the conversion.
* Driver scale k (dac_sw's parameter) follows the plate: 16 8 4 2 1 on the MSB array; 4 2 1 1 1
* and 1 on the LSB array and the termination unit, each weighing 1/32 of its MSB counterpart,
* so each still settles within the DAC budget. Leg scale kl: equal to k on the MSB array, where
* each plate's tracking current flows through its own leg; a quarter unit on the LSB array,
* whose plates move together with vlsb while tracking (their legs carry little current): less
* channel on the bus (tracking lag) and less NMOS gate (gate-leakage offset).
.subckt cdac vdda vssa vref bus vtop vdum d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dac_en dac_enb
Xarr vtop vdum vssa bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt cdac_array
Xsw9 vdda vssa vref bus bp9 d9 dac_en dac_enb dac_sw k=16 kl=16
Xsw8 vdda vssa vref bus bp8 d8 dac_en dac_enb dac_sw k=8 kl=8
Xsw7 vdda vssa vref bus bp7 d7 dac_en dac_enb dac_sw k=4 kl=4
Xsw6 vdda vssa vref bus bp6 d6 dac_en dac_enb dac_sw k=2 kl=2
Xsw5 vdda vssa vref bus bp5 d5 dac_en dac_enb dac_sw k=1 kl=1
Xsw4 vdda vssa vref bus bp4 d4 dac_en dac_enb dac_sw k=4 kl=0.25
Xsw3 vdda vssa vref bus bp3 d3 dac_en dac_enb dac_sw k=2 kl=0.25
Xsw2 vdda vssa vref bus bp2 d2 dac_en dac_enb dac_sw k=1 kl=0.25
Xsw1 vdda vssa vref bus bp1 d1 dac_en dac_enb dac_sw k=1 kl=0.25
Xsw0 vdda vssa vref bus bp0 d0 dac_en dac_enb dac_sw k=1 kl=0.25
Xswt vdda vssa vref bus bpt vssa dac_en dac_enb dac_sw k=1 kl=0.25
.ends cdac
