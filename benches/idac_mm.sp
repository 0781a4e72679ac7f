idac_mm: the fine DAC's steps at the carries, one mismatch sample a run
* Measures (rows idac_carry_dnl and idac_carry_nonmono over 30 samples, DR-30): the idac's cell current
* at band 8, F = 0..15 (one .op a code, FILT = 0: at DC the switch carries nothing, so FILT does not
* matter), LSB = the mean step of F = 0..15, and
*   carry_dnl_lsb   the largest |step / LSB - 1| at the carries 1 -> 2, 3 -> 4 and 7 -> 8;
*   carry_nonmono   the count of steps F -> F+1 (all fifteen) that are not positive;
*   step_1_2_lsb, step_3_4_lsb, step_7_8_lsb, fine_dnl_lsb (the largest |DNL| over all steps).
* With the delta-sigma on the binary code (fine = integ[11:8] + dith) the mean current always lies
* between the real I(F) and I(F+1), so no gap remains at a carry whatever the DNL (architecture,
* section 5: carry gap 0 by construction); these figures show the steps stay positive. The load and
* supplies are the idac bench's; no models, temperature or seed here (signoff draws the sample).
.include $ROOT/spice/idac.spice
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS {ibias_ua*1u}
* band 8: BAND0..7 high; FINE set in .control
VB0 BAND0 0 {vdd}
VB1 BAND1 0 {vdd}
VB2 BAND2 0 {vdd}
VB3 BAND3 0 {vdd}
VB4 BAND4 0 {vdd}
VB5 BAND5 0 {vdd}
VB6 BAND6 0 {vdd}
VB7 BAND7 0 {vdd}
VB8 BAND8 0 0
VB9 BAND9 0 0
VB10 BAND10 0 0
VB11 BAND11 0 0
VB12 BAND12 0 0
VB13 BAND13 0 0
VB14 BAND14 0 0
Bf0 FINE0 0 V=v(VDD)*v(cf0)
Bf1 FINE1 0 V=v(VDD)*v(cf1)
Bf2 FINE2 0 V=v(VDD)*v(cf2)
Bf3 FINE3 0 V=v(VDD)*v(cf3)
Vcf0 cf0 0 0
Vcf1 cf1 0 0
Vcf2 cf2 0 0
Vcf3 cf3 0 0
VFILT FILT 0 0
VPDN PDN 0 0
Xidac IBIAS BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6 BAND7 BAND8 BAND9 BAND10 BAND11 BAND12
+ BAND13 BAND14 FINE0 FINE1 FINE2 FINE3 FILT PDN VBN VBP VDD VSS idac
* load as in the idac bench: 52 starve nfets and 12 starve pfets (gates only), bias wires
XLN VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 mult=52 m=52
XLP VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 mult=12 m=12
Cwn VBN 0 45f
Cwp VBP 0 45f
.options reltol=1e-5 abstol=1e-14
.control
set num_threads=1
let ifv = vector(16)
let jf = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let e = 0
let a = 0
while jf < 16
  let b0 = jf % 2
  let b1 = floor(jf / 2) % 2
  let b2 = floor(jf / 4) % 2
  let b3 = floor(jf / 8) % 2
  alter vcf0 dc = $&b0
  alter vcf1 dc = $&b1
  alter vcf2 dc = $&b2
  alter vcf3 dc = $&b3
  op
  let ifv[jf] = i(v.xidac.vmeas_i)
  let jf = jf + 1
end
let lsb = (ifv[15] - ifv[0]) / 15
let dnl = 0
let nonmono = 0
let jf = 1
while jf < 16
  let e = abs((ifv[jf] - ifv[jf - 1]) / lsb - 1)
  if e gt dnl
    let dnl = e
  end
  if ifv[jf] le ifv[jf - 1]
    let nonmono = nonmono + 1
  end
  let jf = jf + 1
end
let st12 = (ifv[2] - ifv[1]) / lsb
let st34 = (ifv[4] - ifv[3]) / lsb
let st78 = (ifv[8] - ifv[7]) / lsb
let cdnl = abs(st12 - 1)
if abs(st34 - 1) gt cdnl
  let cdnl = abs(st34 - 1)
end
if abs(st78 - 1) gt cdnl
  let cdnl = abs(st78 - 1)
end
let lsb_ua = lsb * 1e6
echo "fine_lsb_ua = $&lsb_ua"
echo "fine_dnl_lsb = $&dnl"
echo "step_1_2_lsb = $&st12"
echo "step_3_4_lsb = $&st34"
echo "step_7_8_lsb = $&st78"
echo "carry_dnl_lsb = $&cdnl"
echo "carry_nonmono = $&nonmono"
.endc
