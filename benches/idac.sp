* idac bench: the current DAC with its rotor load (benches/idac.sp).
.include $ROOT/spice/idac.spice
* (idac_copy, the combiner's bias, is a leaf cell: signoff supplies it)
* Measures: static transfer (every band at F = 0 and F = 15, fine DNL), band-step settling, the dither
* unit's filtered step and its mean at 50 % duty (DR-14), wake from standby, power. Used by: the lead's
* idac rows and the model (bias time constant, fine LSB). No models, temperature or seed here.
* Prints (name = number): i_min_ua i_max_ua span i_n<k>_f0_ua i_n<k>_f15_ua band_step_err_pct
* fine_span_units fine_lsb_ua fine_lsb_per_iu12 fine_dnl_lsb power_uw vbp_copy_pct tau_ns settle_ns
* settle_dn_ns tau_dith_ns dith_step_lsb dith_mean_err_pct dith_ripple_lsb wake_ns standby_uw
* settle_15_8_ns settle_8_15_ns settle_0_15_ns settle_large_ns settle_large_per_tau tail_15_8_pct
* vbnc_err_b0_pct vbnc_err_b8_pct vbnc_err_b15_pct vbnc_err_max_pct (idac_copy over all 16 bands);
* at band 8, F = 8 (the loop near 500 MHz at tt): i_b8_f8_ua vbn_b8_f8_v vbp_b8_f8_v vbp_copy_b8_pct
* copy_headroom_b8_v dith_headroom_b8_v ibias_pin_v iref_pct; at band 15, F = 15: vbn_top_v
* vsg_vbp_top_v vx_dith_top_v copy_headroom_top_v dith_headroom_top_v dith_out_headroom_top_v
* unit_headroom_top_v. A headroom is V_DS - V_DSAT of the VBP copy nfet (drain VBP), of the dither
* filter's common-gate pfet (X to Y), of its output mirror pfet (VDD to VBN) or of a band unit's source
* pfet (VDD to its switch); below 0 the device is in triode. iref_pct: the reference diode's current as % of IBIAS.
* tau_ns: the bias settling time constant (63 % of the current step) after band 7 -> 8 at F = 8,
* with the load below; tau_dith_ns: the dither unit's filtered step. Both at every corner (DR-14,
* DR-25: tau <= 1 T_ref at 75 MHz, 13.3 ns). settle_A_B_ns: a large band step A -> B at F = 8, the time
* until the current stays within 0.25 % of its final value (DR-33: any step settles with the one-unit
* tau, 6 tau to 0.25 %); the band search's wait follows from settle_large_ns. tail_15_8_pct: band 8's
* current 1.5 us after the step against its DC value (a tail slower than the window).
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS {ibias_ua*1u}
.csparam ibc={ibias_ua*1u}
* digital inputs: level = vdd * (static code + transient steps); statics are altered in .control
Bb0 BAND0 0 V=v(VDD)*(v(cb0)+v(tlo))
Bb1 BAND1 0 V=v(VDD)*(v(cb1)+v(tlo))
Bb2 BAND2 0 V=v(VDD)*(v(cb2)+v(tlo))
Bb3 BAND3 0 V=v(VDD)*(v(cb3)+v(tlo))
Bb4 BAND4 0 V=v(VDD)*(v(cb4)+v(tlo))
Bb5 BAND5 0 V=v(VDD)*(v(cb5)+v(tlo))
Bb6 BAND6 0 V=v(VDD)*(v(cb6)+v(tlo))
Bb7 BAND7 0 V=v(VDD)*(v(cb7)+v(tb7))
Bb8 BAND8 0 V=v(VDD)*(v(cb8)+v(thi))
Bb9 BAND9 0 V=v(VDD)*(v(cb9)+v(thi))
Bb10 BAND10 0 V=v(VDD)*(v(cb10)+v(thi))
Bb11 BAND11 0 V=v(VDD)*(v(cb11)+v(thi))
Bb12 BAND12 0 V=v(VDD)*(v(cb12)+v(thi))
Bb13 BAND13 0 V=v(VDD)*(v(cb13)+v(thi))
Bb14 BAND14 0 V=v(VDD)*(v(cb14)+v(thi))
Bf0 FINE0 0 V=v(VDD)*(v(cf0))
Bf1 FINE1 0 V=v(VDD)*(v(cf1))
Bf2 FINE2 0 V=v(VDD)*(v(cf2))
Bf3 FINE3 0 V=v(VDD)*(v(cf3))
Bd DITH 0 V=v(VDD)*(v(cd)+v(td)+v(tdt))
Bp PDN 0 V=v(VDD)*(v(cp)+v(tp))
Vcb0 cb0 0 0
Vcb1 cb1 0 0
Vcb2 cb2 0 0
Vcb3 cb3 0 0
Vcb4 cb4 0 0
Vcb5 cb5 0 0
Vcb6 cb6 0 0
Vcb7 cb7 0 0
Vcb8 cb8 0 0
Vcb9 cb9 0 0
Vcb10 cb10 0 0
Vcb11 cb11 0 0
Vcb12 cb12 0 0
Vcb13 cb13 0 0
Vcb14 cb14 0 0
Vcf0 cf0 0 0
Vcf1 cf1 0 0
Vcf2 cf2 0 0
Vcf3 cf3 0 0
Vcd cd 0 0
Vcp cp 0 0
* transient steps (all 0 at t = 0, so the operating points are not touched):
* band 7 on at 100 ns, off at 600 ns; DITH on at 1100 ns; DITH 0101.. at 62.5 MHz from 2600 ns to
* 6000 ns; PDN high 6200..6700 ns, wake at 6700 ns. Large band steps (DR-33), F = 8, DITH = 0:
* 7 -> 15 at 8000 ns (preparation), 15 -> 8 at 9000, 8 -> 15 at 10500, 15 -> 0 at 12000 (held),
* 0 -> 15 at 13000 ns; each measured step has 1.5 us (about 9 dither-filter time constants) to end.
* tlo takes bands 0..6 off (-1), thi puts bands 8..14 on.
Vtb7 tb7 0 PWL(0 0 100n 0 100.1n 1 600n 1 600.1n 0 8000n 0 8000.1n 1 12000n 1 12000.1n 0 13000n 0
+ 13000.1n 1)
Vthi thi 0 PWL(0 0 8000n 0 8000.1n 1 9000n 1 9000.1n 0 10500n 0 10500.1n 1 12000n 1 12000.1n 0
+ 13000n 0 13000.1n 1)
Vtlo tlo 0 PWL(0 0 12000n 0 12000.1n -1 13000n -1 13000.1n 0)
Vtd td 0 PWL(0 0 1100n 0 1100.1n 1 2600n 1 2600.1n 0)
Vtdt tdt 0 PULSE(0 1 2616n 0.1n 0.1n 15.9n 32n 105)
Vtp tp 0 PWL(0 0 6200n 0 6200.1n 1 6700n 1 6700.1n 0)
Xidac IBIAS BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6 BAND7 BAND8 BAND9 BAND10 BAND11 BAND12
+ BAND13 BAND14 FINE0 FINE1 FINE2 FINE3 DITH PDN VBN VBP VDD VSS idac
* load: 52 starve nfets (40 rotor cells + 12 half cells) W=4 L=2, drains idle at VSS; 12 starve
* pfets W=8 L=2, drains idle at VDD; 45 fF of wire on each bias net (300 um at 0.15 fF/um)
XLN VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 mult=52 m=52
XLP VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 mult=12 m=12
Cwn VBN 0 45f
Cwp VBP 0 45f
* the combiner's bias VBNC (idac_copy, DR-27) with its load: 8 half_cells of 2 starve nfets W=4 L=2
* each, drains idle at VSS, and 45 fF of wire; a probe starve nfet on each of VBN and VBNC with its
* drain at 0.4 V (a starved cell's drain) compares the currents the two biases set
Xcopy VBN VBNC VDD VSS idac_copy
XLC VSS VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 mult=16 m=16
Cwc VBNC 0 45f
Vpn PN 0 0.4
Vpc PC 0 0.4
XPN PN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 mult=1 m=1
XPC PC VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 mult=1 m=1

.options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
* vectors that live across analyses are made first, in the const plot
let ifv = vector(16)
let jf = 0
let dnl = 0
let lsb = 0
let iu = 0
let pw = 0
let vbpcopy = 0
let ivbp = 0
let i8 = 0
let ec = vector(16)
let ecm = 0
let k = 0
let e = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let berr = 0
let a = 0
let b = 0
* ---- static transfer: every band at F = 0 and F = 15 ----
let ib = vector(16)
let it = vector(16)
let n = 0
while n < 16
  if n > 0
    let k = n - 1
    alter vcb{$&k} dc = 1
  end
  alter vcf0 dc = 0
  alter vcf1 dc = 0
  alter vcf2 dc = 0
  alter vcf3 dc = 0
  op
  let ib[n] = i(v.xidac.vmeas_i)
  let ec[n] = 100 * (i(vpc) / i(vpn) - 1)
  alter vcf0 dc = 1
  alter vcf1 dc = 1
  alter vcf2 dc = 1
  alter vcf3 dc = 1
  op
  let it[n] = i(v.xidac.vmeas_i)
  if n eq 15
    let pw = -i(vdd) * v(vdd) * 1e6
    let ivbp = @m.xidac.xout.xm4.msky130_fd_pr__pfet_01v8[id]
    let vbpcopy = 100 * abs(ivbp) / it[n]
    * headroom at the top code: the VBP copy nfet (drain VBP) and the dither filter's output
    * pfet (source X, drain VBN), each as V_DS minus its own V_DSAT (negative: triode)
    let hcp = v(vbp) - @m.xidac.xout.xm3.msky130_fd_pr__nfet_01v8[vdsat]
    let hdf = v(xidac.xd.x) - v(xidac.xd.y) - abs(@m.xidac.xd.xm8.msky130_fd_pr__pfet_01v8[vdsat])
    let hdo = v(vdd) - v(vbn) - abs(@m.xidac.xd.xm13.msky130_fd_pr__pfet_01v8[vdsat])
    let hun = v(vdd) - v(xidac.xb14.d) - abs(@m.xidac.xb14.xm3.msky130_fd_pr__pfet_01v8[vdsat])
    let vbnt = v(vbn)
    let vsgt = v(vdd) - v(vbp)
    let vxt = v(xidac.xd.x)
    echo "vbn_top_v = $&vbnt"
    echo "vsg_vbp_top_v = $&vsgt"
    echo "vx_dith_top_v = $&vxt"
    echo "copy_headroom_top_v = $&hcp"
    echo "dith_headroom_top_v = $&hdf"
    echo "dith_out_headroom_top_v = $&hdo"
    echo "unit_headroom_top_v = $&hun"
  end
  if n eq 8
    * the loop's operating point near 500 MHz: band 8, mid fine code (F = 8); the cell bench holds
    * VBN at this value
    alter vcf0 dc = 0
    alter vcf1 dc = 0
    alter vcf2 dc = 0
    op
    let i8 = i(v.xidac.vmeas_i) * 1e6
    let vbn8 = v(vbn)
    let vbp8 = v(vbp)
    let ivbp8 = abs(@m.xidac.xout.xm4.msky130_fd_pr__pfet_01v8[id]) * 1e6
    let cp8 = 100 * ivbp8 / i8
    let hcp8 = v(vbp) - @m.xidac.xout.xm3.msky130_fd_pr__nfet_01v8[vdsat]
    let hdf8 = v(xidac.xd.x) - v(xidac.xd.y) - abs(@m.xidac.xd.xm8.msky130_fd_pr__pfet_01v8[vdsat])
    echo "i_b8_f8_ua = $&i8"
    echo "vbn_b8_f8_v = $&vbn8"
    echo "vbp_b8_f8_v = $&vbp8"
    echo "vbp_copy_b8_pct = $&cp8"
    echo "copy_headroom_b8_v = $&hcp8"
    echo "dith_headroom_b8_v = $&hdf8"
    * the reference input: the IBIAS pin's voltage and the share of IBIAS that reaches the
    * reference diode (the rest is lost where the pin's switch runs out of gate drive)
    let vpin = v(ibias)
    let iref = 100 * @m.xidac.xref.xm6.msky130_fd_pr__nfet_01v8[id] / ibc
    echo "ibias_pin_v = $&vpin"
    echo "iref_pct = $&iref"
  end
  let n = n + 1
end
let imin = ib[0] * 1e6
let imax = it[15] * 1e6
let span = it[15] / ib[0]
echo "i_min_ua = $&imin"
echo "i_max_ua = $&imax"
echo "span = $&span"
let n = 0
let berr = 0
while n < 16
  let a = ib[n] * 1e6
  let b = it[n] * 1e6
  set kk = "$&n"
  echo "i_n{$kk}_f0_ua = $&a"
  echo "i_n{$kk}_f15_ua = $&b"
  let n = n + 1
end
let iu = (ib[15] - ib[0]) / 15
let n = 1
while n < 16
  let e = abs(ib[n] - ib[n - 1] - iu) / iu * 100
  if e > berr
    let berr = e
  end
  let n = n + 1
end
echo "band_step_err_pct = $&berr"
* VBNC against VBN (idac_copy): a starve nfet's current on VBNC against one on VBN, at F = 0
let e0 = ec[0]
let e8 = ec[8]
let e15 = ec[15]
let ecm = vecmax(abs(ec))
echo "vbnc_err_b0_pct = $&e0"
echo "vbnc_err_b8_pct = $&e8"
echo "vbnc_err_b15_pct = $&e15"
echo "vbnc_err_max_pct = $&ecm"
let fspan = (it[7] - ib[7]) / iu
echo "fine_span_units = $&fspan"
* ---- fine steps at band 7: DNL in LSB (LSB = mean step of F = 0..15) ----
let n = 0
while n < 15
  alter vcb{$&n} dc = 0
  let n = n + 1
end
let n = 0
while n < 7
  alter vcb{$&n} dc = 1
  let n = n + 1
end
let jf = 0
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
let jf = 1
while jf < 16
  let e = abs((ifv[jf] - ifv[jf - 1]) / lsb - 1)
  if e > dnl
    let dnl = e
  end
  let jf = jf + 1
end
let lsb_ua = lsb * 1e6
let lsb_iu = lsb / iu * 12
echo "fine_lsb_ua = $&lsb_ua"
echo "fine_lsb_per_iu12 = $&lsb_iu"
echo "fine_dnl_lsb = $&dnl"
echo "power_uw = $&pw"
echo "vbp_copy_pct = $&vbpcopy"
* ---- transient at band 7 (band 7 steps on and off), F = 8 ----
alter vcf0 dc = 0
alter vcf1 dc = 0
alter vcf2 dc = 0
alter vcf3 dc = 1
tran 0.1n 14500n 0 0.5n
let ii = i(v.xidac.vmeas_i)
meas tran i0 avg ii from=60n to=100n
meas tran i1 avg ii from=550n to=600n
let di = i1 - i0
let l63 = i0 + 0.632 * di
meas tran t63 when ii = l63 cross=1 from=100n
let tau = (t63 - 100n) * 1e9
let tol = 0.0025 * abs(di)
let w = (time gt 100.5n) * (time lt 600n)
let bad = w * (abs(ii - i1) gt tol) * time
let tset = (vecmax(bad) - 100n) * 1e9
meas tran i2 avg ii from=1050n to=1100n
let w = (time gt 600.5n) * (time lt 1100n)
let bad = w * (abs(ii - i2) gt (0.0025 * abs(i1 - i2))) * time
let tsetd = (vecmax(bad) - 600n) * 1e9
echo "tau_ns = $&tau"
echo "settle_ns = $&tset"
echo "settle_dn_ns = $&tsetd"
* dither step at 1100 ns: the filtered LSB
meas tran i3 avg ii from=2500n to=2600n
let dd = i3 - i2
let l63 = i2 + 0.632 * dd
meas tran t63d when ii = l63 cross=1 from=1100n
let taud = (t63d - 1100n) * 1e9
let dd_lsb = dd / lsb
echo "tau_dith_ns = $&taud"
echo "dith_step_lsb = $&dd_lsb"
* dither at 50 % duty (0101.. at 62.5 MHz), mean over 50 periods after 1.6 us
meas tran i4 avg ii from=4360n to=5960n
meas tran i4max max ii from=4360n to=5960n
meas tran i4min min ii from=4360n to=5960n
let dmerr = ((i4 - i2) / dd - 0.5) * 100
let drip = (i4max - i4min) / lsb
echo "dith_mean_err_pct = $&dmerr"
echo "dith_ripple_lsb = $&drip"
* wake at 6700 ns (DITH = 0): time to 0.25 % of the final current
meas tran i5 avg ii from=7900n to=8000n
let w = (time gt 6700.5n) * (time lt 8000n)
let bad = w * (abs(ii - i5) gt (0.0025 * i5)) * time
let twake = (vecmax(bad) - 6700n) * 1e9
echo "wake_ns = $&twake"
meas tran ipdn avg ii from=6600n to=6700n
meas tran ivdd avg i(vdd) from=6600n to=6700n
let psb = -ivdd * v(vdd)[0] * 1e6
echo "standby_uw = $&psb"
* large band steps (DR-33): time after the step until the current stays within 0.25 % of its final
* value (the mean of the window's last 100 ns); presets that no answer can take, checked below
let s158 = -1
let s815 = -1
let s015 = -1
meas tran if8 avg ii from=10400n to=10500n
let w = (time gt 9000.5n) * (time lt 10500n)
let bad = w * (abs(ii - if8) gt (0.0025 * abs(if8))) * time
let s158 = (vecmax(bad) - 9000n) * 1e9
meas tran if15 avg ii from=11900n to=12000n
let w = (time gt 10500.5n) * (time lt 12000n)
let bad = w * (abs(ii - if15) gt (0.0025 * abs(if15))) * time
let s815 = (vecmax(bad) - 10500n) * 1e9
meas tran if15b avg ii from=14400n to=14500n
let w = (time gt 13000.5n) * (time lt 14500n)
let bad = w * (abs(ii - if15b) gt (0.0025 * abs(if15b))) * time
let s015 = (vecmax(bad) - 13000n) * 1e9
* the tail beyond the window: band 8's end current against its DC value (i8, band 8 F = 8 above)
let tail8 = 100 * (if8 * 1e6 - i8) / i8
let sbig = s158
if s815 gt sbig
  let sbig = s815
end
if s015 gt sbig
  let sbig = s015
end
let sbigtau = sbig / tau
echo "settle_15_8_ns = $&s158"
echo "settle_8_15_ns = $&s815"
echo "settle_0_15_ns = $&s015"
echo "settle_large_ns = $&sbig"
echo "settle_large_per_tau = $&sbigtau"
echo "tail_15_8_pct = $&tail8"
if s158 le 0 or s815 le 0 or s015 le 0
  echo "error: a large-step settling time was not measured"
  quit 1
end
wrdata wave.txt ii v(vbn) v(vbp) v(dith) v(xidac.xd.x) v(xidac.xd.dump) v(xidac.vrefp) v(xidac.vreff) v(xidac.xd.g) v(xidac.xd.y)
.endc
