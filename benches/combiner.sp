* combiner bench: the edge combiner alone (spice/combiner.spice over its xschem leaves and half_cell).
* Ideal PH1..PH8 edges at 10 mV/ps: PHj rises (50 %) at j*td once per reference cycle T_ref = 8*td;
* the ring PHs (1..6) fall at 7*td + tfd (RST_RING), the branch PHs (7, 8) at 12*td + tfd (BRST of the
* next cycle), as the rotor drives them. CLKOUT drives 250 fF. Bias: bias_ideal at ibias (40 uA: td
* about 2 ns; about 50 and 30 uA give td = 1.67 and 2.5 ns). Four reference cycles; edge figures are taken
* over the 8 output cycles of the third, power over the last two (the first two settle the bias):
*   duty_min_pct, duty_max_pct   CLKOUT high time / period, each output cycle (budget 50 +- 3 %)
*   period_spread_ps             max - min of the 8 CLKOUT rising-edge intervals
*   power_mw                     the combiner's own VDD (bias_ideal on its own supply), 2 reference cycles
*   hc_delay_min_ps, _max_ps     PHj rising to Dj rising (in-circuit replica half_cell delays)
*   width_offset_min_ps, _max_ps CLKOUT high time minus that pulse's replica delay (the combiner's own error)
*   clkout_rise_slew_mv_ps       20-80 % of the first rising edge
*   meas_failures                measurements that found no edge (must be 0)
* Used by: the combiner's datasheet rows (duty, power); the loop run measures duty in the whole loop.
* Models, temperature and seed come from the caller.
.include $ROOT/spice/combiner.spice
.include $ROOT/benches/fixtures/bias_ideal.spice
.param td=2n ibias=40u tr=180p tfd=200p
.param T={8*td} tfr={7*td+tfd} tfb={12*td+tfd}
.csparam td_c={td}
.csparam vh_c={vdd/2}
.csparam vdd_c={vdd}

Vdd VDD 0 {vdd}
Vdb VDDB 0 {vdd}
Xb VBN VBP VDDB 0 bias_ideal i={ibias}
* PHj: 50 % of its rise at j*td, 50 % of its fall at tfr (ring) or tfb (branch), period T
V1 PH1 0 PULSE(0 {vdd} {1*td-tr/2} {tr} {tr} {tfr-1*td-tr} {T})
V2 PH2 0 PULSE(0 {vdd} {2*td-tr/2} {tr} {tr} {tfr-2*td-tr} {T})
V3 PH3 0 PULSE(0 {vdd} {3*td-tr/2} {tr} {tr} {tfr-3*td-tr} {T})
V4 PH4 0 PULSE(0 {vdd} {4*td-tr/2} {tr} {tr} {tfr-4*td-tr} {T})
V5 PH5 0 PULSE(0 {vdd} {5*td-tr/2} {tr} {tr} {tfr-5*td-tr} {T})
V6 PH6 0 PULSE(0 {vdd} {6*td-tr/2} {tr} {tr} {tfr-6*td-tr} {T})
V7 PH7 0 PULSE(0 {vdd} {7*td-tr/2} {tr} {tr} {tfb-7*td-tr} {T})
V8 PH8 0 PULSE(0 {vdd} {8*td-tr/2} {tr} {tr} {tfb-8*td-tr} {T})
Xc PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 VBN VBP VDD 0 CLKOUT combiner
Cload CLKOUT 0 250f

.options method=trap
.control
set num_threads=1
let T = 8*td_c
let tstop = 4*T
tran 2p $&tstop 0 5p
let fails = 0
let t0 = 2*T + 0.5*td_c
let rise = vector(9)
let hi = vector(8)
let k = 0
while k < 9
  let kk = k + 1
  let tre = -1
  meas tran tre WHEN v(CLKOUT)=$&vh_c RISE=$&kk FROM=$&t0
  if tre < 0
    let fails = fails + 1
  end
  let rise[k] = tre
  let k = k + 1
end
let k = 0
while k < 8
  let rk = rise[k]
  let tfe = -1
  meas tran tfe WHEN v(CLKOUT)=$&vh_c FALL=1 FROM=$&rk
  if tfe < 0
    let fails = fails + 1
  end
  let hi[k] = tfe - rk
  let k = k + 1
end
let per = rise[1,8] - rise[0,7]
let duty = 100*hi/per
let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)
let period_spread_ps = 1e12*(vecmax(per) - vecmin(per))
let period_mean_ps = 1e12*mean(per)
let t2 = 2*T
let iavg = 1
let slew = -1
let t4 = 4*T
meas tran iavg AVG i(Vdd) FROM=$&t2 TO=$&t4
if iavg > 0
  let fails = fails + 1
end
let power_mw = -1e3*iavg*vdd_c
let hc = vector(8)
let k = 0
foreach j 1 2 3 4 5 6 7 8
  let tph = 2*T + ($j - 0.5)*td_c
  let thc = -1
  meas tran thc TRIG v(PH$j) VAL=$&vh_c RISE=1 FROM=$&tph TARG v(xc.D$j) VAL=$&vh_c RISE=1 FROM=$&tph
  if thc < 0
    let fails = fails + 1
  end
  let hc[k] = thc
  let k = k + 1
end
let hc_min_ps = 1e12*vecmin(hc)
let hc_max_ps = 1e12*vecmax(hc)
let woff = 1e12*(hi - hc)
let width_offset_min_ps = vecmin(woff)
let width_offset_max_ps = vecmax(woff)
meas tran slew TRIG v(CLKOUT) VAL=$&vdd_c*0.2 RISE=1 FROM=$&t0 TARG v(CLKOUT) VAL=$&vdd_c*0.8 RISE=1 FROM=$&t0
if slew < 0
  let fails = fails + 1
end
let slew_mv_ps = 0.6*vdd_c/slew*1e-9
print duty
echo "meas_failures = $&fails"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "period_spread_ps = $&period_spread_ps"
echo "period_mean_ps = $&period_mean_ps"
echo "power_mw = $&power_mw"
echo "hc_delay_min_ps = $&hc_min_ps"
echo "hc_delay_max_ps = $&hc_max_ps"
echo "width_offset_min_ps = $&width_offset_min_ps"
echo "width_offset_max_ps = $&width_offset_max_ps"
echo "clkout_rise_slew_mv_ps = $&slew_mv_ps"
.endc
.end
