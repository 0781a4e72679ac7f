* idac: the current DAC that biases the rotor. Per cell: I = Ibase + n*Iu + F*Iu/12 with Iu = 1.25
* IBIAS/4 = 3.125 uA and Ibase = 5 Iu (n = BAND thermometer count, F = FINE binary code, which already
* carries the delta-sigma bit, DR-30): the range change, f_high >= 600 MHz at ss, -40 C, 1.71 V. The DAC delivers 4I into the VBN
* diode, four fingers of the rotor starve nfet (W=4 L=2), so each starve nfet carries I and the diode's
* gm is four cells' (DR-25: tau <= 13.3 ns with the decap that holds VBN against the ring's kicks,
* DR-34); every unit is therefore 4 fingers. i(Vmeas_i) is one finger's current, the cell current I.
* A copy leaves the VBP diode (pfet W=8 L=2). PDN = 1: IBIAS cut, all units off, VBN at VSS, VBP at VDD.
* The band units go straight to the VBN diode (the fast path, DR-25). The four binary fine units and
* one unit of Ibase reach VBN through one switched low-pass (fine_lpf, tau about 200 ns with FILT = 1,
* gears 0 and 2; FILT = 0 shorts its resistor, gears above 2 and the band search): every fine change,
* carry or not, passes the same path, and the capacitor always holds the present value (architecture
* section 4; DR-19, DR-24, DR-30). That path runs at twice the cell scale into fine_lpf's diode (LSB
* units of 2, 4, 8, 16 fingers, standing current 2 unit fingers) and returns at gain 2 into VBN.
* Leaves (xschem): idac_ref, idac_unit, idac_lsb, fine_lpf, idac_out.
.subckt idac IBIAS BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6 BAND7 BAND8 BAND9 BAND10 BAND11 BAND12
+ BAND13 BAND14 FINE0 FINE1 FINE2 FINE3 FILT PDN VBN VBP VDD VSS
Xref IBIAS PDN PDNB VREFP VREFF VDD VSS idac_ref       ; bias input: VREFP (unit gate), VREFF (LSB gate)
Xbase PDNB VBN VREFP VDD VSS idac_unit m=16           ; 4 Iu of Ibase (x4 fingers), on unless PDN (the 5th: Xstand)
Xb0 BAND0 VBN VREFP VDD VSS idac_unit m=4             ; 15 thermometer units of Iu = 3.125 uA, 4 fingers each
Xb1 BAND1 VBN VREFP VDD VSS idac_unit m=4
Xb2 BAND2 VBN VREFP VDD VSS idac_unit m=4
Xb3 BAND3 VBN VREFP VDD VSS idac_unit m=4
Xb4 BAND4 VBN VREFP VDD VSS idac_unit m=4
Xb5 BAND5 VBN VREFP VDD VSS idac_unit m=4
Xb6 BAND6 VBN VREFP VDD VSS idac_unit m=4
Xb7 BAND7 VBN VREFP VDD VSS idac_unit m=4
Xb8 BAND8 VBN VREFP VDD VSS idac_unit m=4
Xb9 BAND9 VBN VREFP VDD VSS idac_unit m=4
Xb10 BAND10 VBN VREFP VDD VSS idac_unit m=4
Xb11 BAND11 VBN VREFP VDD VSS idac_unit m=4
Xb12 BAND12 VBN VREFP VDD VSS idac_unit m=4
Xb13 BAND13 VBN VREFP VDD VSS idac_unit m=4
Xb14 BAND14 VBN VREFP VDD VSS idac_unit m=4
Xf0 FINE0 FY VREFF VDD VSS idac_lsb m=2               ; binary fine units of 1, 2, 4, 8 LSB of Iu/12 at twice the
Xf1 FINE1 FY VREFF VDD VSS idac_lsb m=4               ; cell scale (x2; fine_lpf returns x2 into the x4 diode),
Xf2 FINE2 FY VREFF VDD VSS idac_lsb m=8               ; so F = 15 spans 1.25 Iu; into fine_lpf's diode FY
Xf3 FINE3 FY VREFF VDD VSS idac_lsb m=16              ; (about 0.5 V: more headroom than on VBN)
Xstand PDNB FY VREFP VDD VSS idac_unit m=2            ; the 5th Iu of Ibase (x2), the fine path's standing current:
*                                                       the path never runs at zero current (F = 0)
Xlpf FY FILT PDN VBN VDD VSS fine_lpf                 ; one low-pass for the whole fine DAC, bypassed when FILT = 0
Vmeas_i VBN VBND 0                                    ; probe: I = i(Vmeas_i), one finger of the VBN diode (the cell current)
Xout VBND VBN VBP PDN PDNB VDD VSS idac_out           ; VBN and VBP diodes, PDN clamps
.ends idac
