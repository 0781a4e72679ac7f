half_cell bench: rising delay (against td/2) and re-arm of the combiner's half_cell with its pulse_gen
* Measures, at I = 20, 30, 40, 50, 61 uA: th (A rising through vdd/2 to Y rising through vdd/2, ns),
* the reset (Y rising to HRSTB falling through vdd/2: the fired latch precharges X at once, ns) and
* the release (A falling through vdd/2 to HRSTB back above 90 % of vdd: the cell re-armed, ns).
* Compare th with td/2 of benches/dly_cell.sp at the same current (the combiner bench does this at
* 400 and 600 MHz). Bias: bias_ideal gives VBN; the half_cell runs on VBNC, an ideal copy of it (the
* combiner's own bias, DR-27). A is driven as in the rotor: a dly_cell through an inj_mux ring leg,
* with the PH net's tg load. Y drives pulse_gen, as in the combiner.
* Every figure is preset to -1 and checked: a missing edge prints meas_failures > 0.
.include $ROOT/benches/fixtures/bias_ideal.spice
.param ib=40u
Vdd VDD 0 {vdd}
Xb VBN VBP VDD 0 bias_ideal i={ib}
Ecopy VBNC 0 VBN 0 1
Vrst RST 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 12n 0 12.05n {vdd} 12.9n {vdd} 12.95n 0)
Vrstb RSTB 0 PWL(0 0 1n 0 1.05n {vdd} 12n {vdd} 12.05n 0 12.9n 0 12.95n {vdd})
Vin IN 0 PWL(0 0 2n 0 2.1n {vdd} 11n {vdd} 11.1n 0)
Xd IN DY RST RSTB VBN VDD 0 dly_cell
Xdm DY 0 0 VDD A VDD 0 inj_mux
Xdt DY PHD 0 VDD VDD 0 tg m=6
Cdw DY 0 7.5f
Xdut A Y HR HRB VBNC VDD 0 half_cell
Xpg A Y PD EB HR HRB VDD 0 pulse_gen
.csparam vdd_c={vdd}
.options method=trap
.control
set num_threads=1
let fails = 0
let vh = 0.5*vdd_c
let v9 = 0.9*vdd_c
foreach iu 20 30 40 50 61
  let ibv = $iu*1e-6
  alterparam ib = $&ibv
  reset
  tran 2p 28n
  let th = -1
  let trs = -1
  let trel = -1
  meas tran th trig v(A) val=$&vh rise=1 targ v(Y) val=$&vh rise=1
  meas tran trs trig v(Y) val=$&vh rise=1 targ v(HRB) val=$&vh fall=1
  meas tran trel trig v(A) val=$&vh fall=1 targ v(HRB) val=$&v9 rise=1
  if th le 0 or trs le 0 or trel le 0
    let fails = fails + 1
  end
  let th_ns = th*1e9
  let trs_ns = trs*1e9
  let trel_ns = trel*1e9
  echo "th_i$iu = $&th_ns"
  echo "treset_i$iu = $&trs_ns"
  echo "trelease_i$iu = $&trel_ns"
end
echo "meas_failures = $&fails"
.endc
.end
