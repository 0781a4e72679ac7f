* idac bench: the current DAC with its rotor load (benches/idac.sp).
.include $ROOT/spice/idac.spice
* (idac_copy, the combiner's bias, is a leaf cell: signoff supplies it)
* Measures: static transfer (every band at F = 0 and F = 15; every F at band 8 with the steps at the
* carries), band-step settling, the fine DAC's switched low-pass (DR-19, DR-24, DR-30: its time
* constant with FILT = 1 and with it shorted, the carry 0x7F0 -> 0x800 and the bypass switch's charge
* as PH9's move), wake from standby, power. Used by: the idac rows and the model (bias time constant,
* fine LSB). No models, temperature or seed here. Over mismatch: benches/idac_mm.sp.
* Prints (name = number): i_min_ua i_max_ua span i_n<k>_f0_ua i_n<k>_f15_ua band_step_err_pct
* fine_span_units i_b8_f<F>_ua fine_lsb_ua fine_lsb_per_iu12 fine_dnl_lsb step_1_2_lsb step_3_4_lsb
* step_7_8_lsb carry_dnl_lsb carry_nonmono power_uw vbp_copy_pct tau_ns settle_ns settle_dn_ns
* line_sens tau_fast_ns tau_filt_ns filt_step_lsb filt_open_ps filt_close_ps filt_toggle_ps carry_ps
* carry_step_ps carry_cycle_pp_ps wake_ns standby_uw settle_15_8_ns settle_8_15_ns settle_0_15_ns
* settle_large_ns settle_large_per_tau tail_15_8_pct vbnc_err_b0_pct vbnc_err_b8_pct
* vbnc_err_b15_pct vbnc_err_max_pct (idac_copy over all 16 bands); at band 8, F = 8 (the loop near
* 500 MHz at tt): i_b8_f8_ua vbn_b8_f8_v vbp_b8_f8_v vbp_copy_b8_pct copy_headroom_b8_v
* lpf_out_headroom_b8_v ibias_pin_v iref_pct; at band 15, F = 15: vbn_top_v vsg_vbp_top_v
* vy_lpf_top_v copy_headroom_top_v lpf_copy_headroom_top_v lpf_out_headroom_top_v
* unit_headroom_top_v fine_unit_headroom_top_v. A headroom is V_DS - V_DSAT of the VBP copy nfet
* (drain VBP), of fine_lpf's copy nfet (drain P) or output pfet (VDD to VBN), or of a band unit's or
* the largest fine unit's source pfet; below 0 the device is in triode. iref_pct: the reference
* diode's current as % of IBIAS.
* tau_ns: the bias settling time constant (63 % of the current step) after band 7 -> 8 at F = 8,
* with the load below (DR-25: tau <= 1 T_ref at 75 MHz, 13.3 ns). tau_fast_ns: a fine step F 8 -> 9
* with FILT = 0 (the same bound: acquisition sees no extra delay). tau_filt_ns: F 9 -> 8 with FILT = 1
* (at least 8 T_ref, 160 ns at 50 MHz). settle_A_B_ns: a large band step A -> B at F = 8, the time
* until the current stays within 0.25 % of its final value (DR-33). tail_15_8_pct: band 8's current
* 1.5 us after the step against its DC value.
* The ps figures are PH9 - PH1 = 8 td with td = 1/f from the current: f at band 8, F = 0 and 15 from
* the line bench at this corner, td = td0 (I/I0)^(-line_sens) between them (a power law through the
* two points). filt_*_ps: the largest change of 8 td averaged over a 16 ns cycle after FILT toggles,
* against the 4 cycles before. carry_ps: the largest excursion of the 16-cycle mean of 8 td outside
* the interval between its values before and after the carry (carry_step_ps: after minus before).
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS {ibias_ua*1u}
.csparam ibc={ibias_ua*1u}
* the line's output frequency at band 8, F = 0 and F = 15 at this corner (MHz; the corner told by its
* supply: 1.71, 1.8, 1.89 V), from the line bench: tt (25 C, 1.8 V) `signoff sim signoff/mdll.toml
* line --corner tt --at temp=25 --at vdd=1.8` on this idac (build/h_idac/runs/line_tt); ss_hot
* (105 C, 1.71 V) and ff_cold (-40 C, 1.89 V) the third build's range-change line runs at those
* points (build/h_line/runs, rng_ss_hot_105_1.71 and rng_ff_cold_-40_1.89)
.param f8lo_h={vdd < 1.75 ? 553.481 : (vdd > 1.85 ? 613.102 : 574.453)}
.param f8hi_h={vdd < 1.75 ? 588.299 : (vdd > 1.85 ? 659.513 : 613.432)}
.csparam f8lo={f8lo_h}
.csparam f8hi={f8hi_h}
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
Bf0 FINE0 0 V=v(VDD)*(v(cf0)+v(tf0))
Bf1 FINE1 0 V=v(VDD)*(v(cf1)+v(tf1))
Bf2 FINE2 0 V=v(VDD)*(v(cf2)+v(tf2))
Bf3 FINE3 0 V=v(VDD)*(v(cf3)+v(tf3))
Bfl FILT 0 V=v(VDD)*(v(cfl)+v(tfl))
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
Vcfl cfl 0 0
Vcp cp 0 0
* transient steps (all 0 at t = 0, so the operating points are not touched), static code band 7,
* F = 8, FILT = 0: band 7 on at 100 ns, off at 600 ns (tau_ns). The fine filter: F 8 -> 9 at 1100 ns
* with FILT = 0 (tau_fast_ns); FILT 0 -> 1 at 1400 ns (the switch opens); F 9 -> 8 at 2400 ns with
* FILT = 1 (tau_filt_ns); FILT 1 -> 0 at 3600 ns (the switch closes) and 0 -> 1 at 4000 ns. The carry
* (DR-19, DR-30), FILT = 1, band 8 from 4400 ns: the integrator at 0x7F0 from 4400 ns, so fine
* alternates 8 (15 cycles) and 7 (one cycle in 16) as the logic's first-order delta-sigma on
* integ[7:4] = 15 makes it at 62.5 MHz (REF every 16 ns; fine = integ[11:8] + dith), then 0x800
* (fine 8, dith 0) from 6992 ns. PDN high 8600..9100 ns, wake at 9100 ns with FILT = 0. Large band
* steps (DR-33), F = 8, FILT = 0: 8 -> 15 at 10000 ns (preparation), 15 -> 8 at 11000, 8 -> 15 at
* 12500, 15 -> 0 at 14000 (held), 0 -> 15 at 15000 ns; each measured step has 1.5 us to end.
* tlo takes bands 0..6 off (-1), thi puts bands 8..14 on.
Vtb7 tb7 0 PWL(0 0 100n 0 100.1n 1 600n 1 600.1n 0 4400n 0 4400.1n 1 14000n 1 14000.1n 0 15000n 0
+ 15000.1n 1)
Vthi thi 0 PWL(0 0 10000n 0 10000.1n 1 11000n 1 11000.1n 0 12500n 0 12500.1n 1 14000n 1 14000.1n 0
+ 15000n 0 15000.1n 1)
Vtlo tlo 0 PWL(0 0 14000n 0 14000.1n -1 15000n -1 15000.1n 0)
* F: 8 -> 9 (FINE0 on) at 1100 ns, back to 8 at 2400 ns; the carry's 7-cycles (FINE3 off, FINE0..2
* on) for one 16 ns cycle in every 256 ns, from 4416 ns to 6992 ns (eleven; the last just before the step)
Vtf0 tf0 0 PWL(0 0 1100n 0 1100.1n 1 2400n 1 2400.1n 0 4416n 0 4416.1n 1 4432n 1 4432.1n 0 4672n 0
+ 4672.1n 1 4688n 1 4688.1n 0 4928n 0 4928.1n 1 4944n 1 4944.1n 0 5184n 0 5184.1n 1 5200n 1 5200.1n 0
+ 5440n 0 5440.1n 1 5456n 1 5456.1n 0 5696n 0 5696.1n 1 5712n 1 5712.1n 0 5952n 0 5952.1n 1 5968n 1
+ 5968.1n 0 6208n 0 6208.1n 1 6224n 1 6224.1n 0 6464n 0 6464.1n 1 6480n 1 6480.1n 0 6720n 0 6720.1n 1
+ 6736n 1 6736.1n 0 6976n 0 6976.1n 1 6992n 1 6992.1n 0)
Vtf1 tf1 0 PULSE(0 1 4416n 0.1n 0.1n 15.9n 256n 11)
Vtf2 tf2 0 PULSE(0 1 4416n 0.1n 0.1n 15.9n 256n 11)
Vtf3 tf3 0 PULSE(0 -1 4416n 0.1n 0.1n 15.9n 256n 11)
Vtfl tfl 0 PWL(0 0 1400n 0 1400.1n 1 3600n 1 3600.1n 0 4000n 0 4000.1n 1 8600n 1 8600.1n 0)
Vtp tp 0 PWL(0 0 8600n 0 8600.1n 1 9100n 1 9100.1n 0)
Xidac IBIAS BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6 BAND7 BAND8 BAND9 BAND10 BAND11 BAND12
+ BAND13 BAND14 FINE0 FINE1 FINE2 FINE3 FILT PDN VBN VBP VDD VSS idac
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
    * headroom at the top code: the VBP copy nfet (drain VBP), the fine filter's copy nfet (drain P)
    * and output pfet (VDD to VBN), a band unit's and the largest fine unit's source pfet, each as
    * V_DS minus its own V_DSAT (negative: triode)
    let hcp = v(vbp) - @m.xidac.xout.xm3.msky130_fd_pr__nfet_01v8[vdsat]
    let hlc = v(xidac.xlpf.p) - @m.xidac.xlpf.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let hlo = v(vdd) - v(vbn) - abs(@m.xidac.xlpf.xm6.msky130_fd_pr__pfet_01v8[vdsat])
    let hun = v(vdd) - v(xidac.xb14.d) - abs(@m.xidac.xb14.xm3.msky130_fd_pr__pfet_01v8[vdsat])
    let hfn = v(vdd) - v(xidac.xf3.d) - abs(@m.xidac.xf3.xm3.msky130_fd_pr__pfet_01v8[vdsat])
    let vbnt = v(vbn)
    let vsgt = v(vdd) - v(vbp)
    let vyt = v(xidac.fy)
    echo "vbn_top_v = $&vbnt"
    echo "vsg_vbp_top_v = $&vsgt"
    echo "vy_lpf_top_v = $&vyt"
    echo "copy_headroom_top_v = $&hcp"
    echo "lpf_copy_headroom_top_v = $&hlc"
    echo "lpf_out_headroom_top_v = $&hlo"
    echo "unit_headroom_top_v = $&hun"
    echo "fine_unit_headroom_top_v = $&hfn"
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
    let hlo8 = v(vdd) - v(vbn) - abs(@m.xidac.xlpf.xm6.msky130_fd_pr__pfet_01v8[vdsat])
    echo "i_b8_f8_ua = $&i8"
    echo "vbn_b8_f8_v = $&vbn8"
    echo "vbp_b8_f8_v = $&vbp8"
    echo "vbp_copy_b8_pct = $&cp8"
    echo "copy_headroom_b8_v = $&hcp8"
    echo "lpf_out_headroom_b8_v = $&hlo8"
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
* ---- the fine transfer at band 8: every F, the steps at the carries, DNL in LSB (LSB = the mean
* step of F = 0..15); band 8 is bands 0..7 on (left on by the loop above: bands 0..14 on)
alter vcb8 dc = 0
alter vcb9 dc = 0
alter vcb10 dc = 0
alter vcb11 dc = 0
alter vcb12 dc = 0
alter vcb13 dc = 0
alter vcb14 dc = 0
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
  let a = ifv[jf] * 1e6
  set kk = "$&jf"
  echo "i_b8_f{$kk}_ua = $&a"
  let jf = jf + 1
end
let lsb = (ifv[15] - ifv[0]) / 15
let dnl = 0
let nonmono = 0
let jf = 1
while jf < 16
  let e = abs((ifv[jf] - ifv[jf - 1]) / lsb - 1)
  if e > dnl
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
let lsb_iu = lsb / iu * 12
echo "fine_lsb_ua = $&lsb_ua"
echo "fine_lsb_per_iu12 = $&lsb_iu"
echo "fine_dnl_lsb = $&dnl"
echo "step_1_2_lsb = $&st12"
echo "step_3_4_lsb = $&st34"
echo "step_7_8_lsb = $&st78"
echo "carry_dnl_lsb = $&cdnl"
echo "carry_nonmono = $&nonmono"
echo "power_uw = $&pw"
echo "vbp_copy_pct = $&vbpcopy"
* ---- (after the transient below) the line's delay from the current, for the ps figures: 8 td = PH9 - PH1 with td = 1/f, f the
* output frequency that the line bench measures at band 8, F = 0 and F = 15 (f8lo, f8hi, MHz, at this
* corner), and the currents this bench measured at those codes; between them td = td0 (I/I0)^(-s)
* ---- transient: static code band 7 (bands 0..6 on), F = 8, FILT = 0 ----
alter vcb7 dc = 0
alter vcf0 dc = 0
alter vcf1 dc = 0
alter vcf2 dc = 0
alter vcf3 dc = 1
tran 0.1n 16500n 0 0.5n
let ii = i(v.xidac.vmeas_i)
let i0l = ib[8]
let i15l = it[8]
let sl = ln(f8hi / f8lo) / ln(i15l / i0l)
let t80 = 8e6 / f8lo
echo "line_sens = $&sl"
* 8 td in ps at every time point, from the cell current (abs and 1 nA: defined in standby too)
let ph = t80 * ((abs(ii) + 1e-9) / i0l) ^ (-sl)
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
meas tran i2 avg ii from=1000n to=1100n
let w = (time gt 600.5n) * (time lt 1100n)
let bad = w * (abs(ii - i2) gt (0.0025 * abs(i1 - i2))) * time
let tsetd = (vecmax(bad) - 600n) * 1e9
echo "tau_ns = $&tau"
echo "settle_ns = $&tset"
echo "settle_dn_ns = $&tsetd"
* the fine step F 8 -> 9 at 1100 ns with FILT = 0 (the filter shorted): its time constant
let t63f = -1
meas tran i3 avg ii from=1350n to=1400n
let l63 = i2 + 0.632 * (i3 - i2)
meas tran t63f when ii = l63 cross=1 from=1100n
let tauf = (t63f - 1100n) * 1e9
echo "tau_fast_ns = $&tauf"
* the fine step F 9 -> 8 at 2400 ns with FILT = 1: the filter's time constant
let t63s = -1
meas tran i4 avg ii from=2300n to=2400n
meas tran i5 avg ii from=3500n to=3600n
let l63 = i4 + 0.632 * (i5 - i4)
meas tran t63s when ii = l63 cross=1 from=2400n
let taus = (t63s - 2400n) * 1e9
let fstep = (i4 - i5) / lsb
echo "tau_filt_ns = $&taus"
echo "filt_step_lsb = $&fstep"
if t63f le 0 or t63s le 0
  echo "error: a fine-step time constant was not measured"
  quit 1
end
* FILT toggles at a steady code (the bypass switch's charge): 8 td averaged over each 16 ns cycle
* after the toggle against its mean over the 4 cycles before it; the largest difference in ps.
* Opening (0 -> 1) at 1400 ns (F = 9) and 4000 ns (F = 8), closing (1 -> 0) at 3600 ns (F = 8).
let fo = 0
let fc = 0
let tg = 1400n
let ncy = 60
meas tran pb avg ph from=1336n to=1400n
let kc = 0
while kc < ncy
  let ta = tg + kc * 16n
  let tb = ta + 16n
  meas tran pc avg ph from=$&ta to=$&tb
  if abs(pc - pb) gt fo
    let fo = abs(pc - pb)
  end
  let kc = kc + 1
end
meas tran pb avg ph from=3536n to=3600n
let kc = 0
while kc < 25
  let ta = 3600n + kc * 16n
  let tb = ta + 16n
  meas tran pc avg ph from=$&ta to=$&tb
  if abs(pc - pb) gt fc
    let fc = abs(pc - pb)
  end
  let kc = kc + 1
end
meas tran pb avg ph from=3936n to=4000n
let kc = 0
while kc < 25
  let ta = 4000n + kc * 16n
  let tb = ta + 16n
  meas tran pc avg ph from=$&ta to=$&tb
  if abs(pc - pb) gt fo
    let fo = abs(pc - pb)
  end
  let kc = kc + 1
end
let ftg = fo
if fc gt ftg
  let ftg = fc
end
echo "filt_open_ps = $&fo"
echo "filt_close_ps = $&fc"
echo "filt_toggle_ps = $&ftg"
* the carry (DR-19, DR-30), FILT = 1, band 8: REF every 16 ns from 4400 ns; 8 td of each cycle (its
* mean), then the running 16-cycle mean (one delta-sigma period). Before: the 16 cycles 6736..6992 ns
* (fine 8 fifteen times, 7 once: integrator 0x7F0); after: the last 16 cycles, 8144..8400 ns (fine 8:
* 0x800 from 6992 ns on). carry_ps: the largest excursion of the running mean outside the interval
* between the two, over every window that ends from 6992 to 8400 ns.
let ncyc = 250
let pcy = vector(250)
let kc = 0
while kc < ncyc
  let ta = 4400n + kc * 16n
  let tb = ta + 16n
  meas tran pc avg ph from=$&ta to=$&tb
  let pcy[kc] = pc
  let kc = kc + 1
end
let pbef = mean(pcy[146,161])
let paft = mean(pcy[234,249])
let phi = pbef
let plo = paft
if paft gt pbef
  let phi = paft
  let plo = pbef
end
let cex = 0
let kc = 161
while kc < 250
  let m16 = mean(pcy[kc - 15,kc])
  if m16 - phi gt cex
    let cex = m16 - phi
  end
  if plo - m16 gt cex
    let cex = plo - m16
  end
  let kc = kc + 1
end
let cstep = paft - pbef
* to 0.001 ps (ngspice's rounding residue, about 1e-12 ps, is no figure)
let cex = floor(cex * 1000 + 0.5) / 1000
echo "carry_ps = $&cex"
echo "carry_step_ps = $&cstep"
* the ripple left in 8 td per cycle after the step (fine 8 steady)
let crip = vecmax(pcy[170,249]) - vecmin(pcy[170,249])
echo "carry_cycle_pp_ps = $&crip"
* wake at 9100 ns (FILT = 0): time to 0.25 % of the final current
meas tran i6 avg ii from=9900n to=10000n
let w = (time gt 9100.5n) * (time lt 10000n)
let bad = w * (abs(ii - i6) gt (0.0025 * i6)) * time
let twake = (vecmax(bad) - 9100n) * 1e9
echo "wake_ns = $&twake"
meas tran ivdd avg i(vdd) from=9000n to=9100n
let psb = -ivdd * v(vdd)[0] * 1e6
echo "standby_uw = $&psb"
* large band steps (DR-33), FILT = 0: time after the step until the current stays within 0.25 % of its
* final value (the mean of the window's last 100 ns); presets that no answer can take, checked below
let s158 = -1
let s815 = -1
let s015 = -1
meas tran if8 avg ii from=12400n to=12500n
let w = (time gt 11000.5n) * (time lt 12500n)
let bad = w * (abs(ii - if8) gt (0.0025 * abs(if8))) * time
let s158 = (vecmax(bad) - 11000n) * 1e9
meas tran if15 avg ii from=13900n to=14000n
let w = (time gt 12500.5n) * (time lt 14000n)
let bad = w * (abs(ii - if15) gt (0.0025 * abs(if15))) * time
let s815 = (vecmax(bad) - 12500n) * 1e9
meas tran if15b avg ii from=16400n to=16500n
let w = (time gt 15000.5n) * (time lt 16500n)
let bad = w * (abs(ii - if15b) gt (0.0025 * abs(if15b))) * time
let s015 = (vecmax(bad) - 15000n) * 1e9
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
wrdata wave.txt ii v(vbn) v(xidac.fy) v(xidac.xlpf.g) v(filt) v(fine3)
.endc
