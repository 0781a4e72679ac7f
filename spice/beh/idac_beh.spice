* idac_beh: behavioural view of the idac (same ports as spice/idac.spice). I = Ibase + n*Iu + F*Iu/12 +
* (filtered DITH)*Iu/12 with Ibase = 2*IBIAS and Iu = IBIAS/4 (docs/design.md); the main code settles with
* tau = 16 ns (one T_ref), the dither unit with tau = 128 ns (8 T_ref, DR-14). VBN and VBP are the
* inverted diode laws of the transistor starve devices at tt (cells_beh.spice): VBN carries I, VBP I/4
* (pfet_01v8 W=8 L=2: VSG = 1.018 V + sqrt(I/4)/11.4 mA/V, fitted from 10 to 30 uA). IBIAS enters a
* 100 kohm sense resistor, so v(IBIAS) = IBIAS * 100 kohm. Internal nodes carry currents as volts, 1 V = 10 uA.
.subckt idac_beh IBIAS BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6 BAND7 BAND8 BAND9 BAND10 BAND11 BAND12
+ BAND13 BAND14 FINE0 FINE1 FINE2 FINE3 DITH PDN VBN VBP VDD VSS
Rib IBIAS VSS 100k
Bn n VSS V = sel(v(BAND0))+sel(v(BAND1))+sel(v(BAND2))+sel(v(BAND3))+sel(v(BAND4))+sel(v(BAND5))
+ +sel(v(BAND6))+sel(v(BAND7))+sel(v(BAND8))+sel(v(BAND9))+sel(v(BAND10))+sel(v(BAND11))+sel(v(BAND12))
+ +sel(v(BAND13))+sel(v(BAND14))
Bf f VSS V = sel(v(FINE0)) + 2*sel(v(FINE1)) + 4*sel(v(FINE2)) + 8*sel(v(FINE3))
Bc c VSS V = v(IBIAS) * (2 + 0.25*v(n) + 0.25/12*v(f))      ; main code, 1 V = 10 uA
Rc c ci 1k
Cc ci VSS 16p                                             ; tau = 16 ns
Bd d VSS V = v(IBIAS) * 0.25/12 * sel(v(DITH))             ; dither unit
Rd d di 10k
Cd di VSS 12.8p                                           ; tau = 128 ns
Bi i VSS V = (v(ci) + v(di)) * 1e-5 * (1 - sel(v(PDN)))   ; I in amperes
Bvbn vbn0 VSS V = sel(v(PDN)) > 0.5 ? 0 : 0.535 + sqrt(max(v(i),1e-12))/14.6m
Bvbp vbp0 VSS V = sel(v(PDN)) > 0.5 ? v(VDD) : v(VDD) - 1.018 - sqrt(max(v(i),1e-12)/4)/11.4m
Rbn vbn0 VBN 100
Rbp vbp0 VBP 100
.ends idac_beh
