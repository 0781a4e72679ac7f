* idac: the current DAC that biases the rotor. I = Ibase + n*Iu + F*Iu/12 + DITH_filtered*Iu/12 with
* Ibase = 2*IBIAS, Iu = IBIAS/4 (n = BAND thermometer count, F = FINE binary code). I enters the VBN
* diode (nfet W=4 L=2, the rotor starve nfet), a copy leaves the VBP diode (pfet W=8 L=2, the half cell
* starve pfet). PDN = 1: IBIAS cut, all units off, VBN at VSS, VBP at VDD.
* Leaves (xschem): idac_ref, idac_unit, idac_lsb, dith_lpf, idac_out.
.subckt idac IBIAS BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6 BAND7 BAND8 BAND9 BAND10 BAND11 BAND12
+ BAND13 BAND14 FINE0 FINE1 FINE2 FINE3 DITH PDN VBN VBP VDD VSS
Xref IBIAS PDN PDNB VREFP VREFF VDD VSS idac_ref       ; bias input: VREFP (unit gate), VREFF (LSB gate)
Xbase PDNB VBN VREFP VDD VSS idac_unit m=7            ; 7 Iu of Ibase, on unless PDN (the 8th is in dith_lpf)
Xb0 BAND0 VBN VREFP VDD VSS idac_unit                 ; 15 thermometer units of Iu = 2.5 uA
Xb1 BAND1 VBN VREFP VDD VSS idac_unit
Xb2 BAND2 VBN VREFP VDD VSS idac_unit
Xb3 BAND3 VBN VREFP VDD VSS idac_unit
Xb4 BAND4 VBN VREFP VDD VSS idac_unit
Xb5 BAND5 VBN VREFP VDD VSS idac_unit
Xb6 BAND6 VBN VREFP VDD VSS idac_unit
Xb7 BAND7 VBN VREFP VDD VSS idac_unit
Xb8 BAND8 VBN VREFP VDD VSS idac_unit
Xb9 BAND9 VBN VREFP VDD VSS idac_unit
Xb10 BAND10 VBN VREFP VDD VSS idac_unit
Xb11 BAND11 VBN VREFP VDD VSS idac_unit
Xb12 BAND12 VBN VREFP VDD VSS idac_unit
Xb13 BAND13 VBN VREFP VDD VSS idac_unit
Xb14 BAND14 VBN VREFP VDD VSS idac_unit
Xf0 FINE0 VBN VREFF VDD VSS idac_lsb m=1              ; binary fine units: 1, 2, 4, 8 LSB of Iu/12,
Xf1 FINE1 VBN VREFF VDD VSS idac_lsb m=2              ; so F = 15 spans 1.25 Iu
Xf2 FINE2 VBN VREFF VDD VSS idac_lsb m=4
Xf3 FINE3 VBN VREFF VDD VSS idac_lsb m=8
Xd DITH PDN VREFF VBN VDD VSS dith_lpf               ; delta-sigma LSB through tau >= 8 T_ref, plus 1 Iu of Ibase
Vmeas_i VBN VBND 0                                    ; probe: I = i(Vmeas_i), the current into the VBN diode
Xout VBND VBN VBP PDN PDNB VDD VSS idac_out           ; VBN and VBP diodes, PDN clamps
.ends idac
