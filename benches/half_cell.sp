half_cell bench: rising delay (against td/2) and re-arm of the half cell
* Measures, at I = 20, 30, 40, 50, 61 uA: th (A rising through vdd/2 to Y rising through vdd/2, ns),
* tf (A falling to Y falling, ns) and the re-arm time (A falling through vdd/2 to X >= 95 % vdd, ns).
* Compare th with td/2 of benches/dly_cell.sp at the same current (within 5 %). Bias: bias_ideal.
* A is driven as in the rotor: a dly_cell through an inj_mux ring leg. Load on Y: 10 fF (a gate and
* its wire in the retimer or a pulse generator).
.include $ROOT/benches/fixtures/bias_ideal.spice
.param ib=40u
Vdd VDD 0 {vdd}
Xb VBN VBP VDD 0 bias_ideal i={ib}
Vrst RST 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 12n 0 12.05n {vdd} 12.9n {vdd} 12.95n 0)
Vrstb RSTB 0 PWL(0 0 1n 0 1.05n {vdd} 12n {vdd} 12.05n 0 12.9n 0 12.95n {vdd})
Vin IN 0 PWL(0 0 2n 0 2.1n {vdd} 11n {vdd} 11.1n 0)
Xd IN DY RST RSTB VBN VDD 0 dly_cell
Xdm DY 0 0 VDD A VDD 0 inj_mux
Xdt DY PHD 0 VDD VDD 0 tg m=6
Cdw DY 0 7.5f
Xdut A Y VBN VBP VDD 0 half_cell
Cl Y 0 10f
.options method=trap
.control
set num_threads=1
foreach iu 20 30 40 50 61
  let ibv = $iu*1e-6
  alterparam ib = $&ibv
  reset
  tran 2p 28n
  meas tran th trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 rise=1
  meas tran tf trig v(A) val=0.9 fall=1 targ v(Y) val=0.9 fall=1
  meas tran tra trig v(A) val=0.9 fall=1 targ v(xdut.X) val=1.71 rise=1
  let th_ns = th*1e9
  let tf_ns = tf*1e9
  let tra_ns = tra*1e9
  echo "th_i$iu = $&th_ns"
  echo "tf_i$iu = $&tf_ns"
  echo "trearm_i$iu = $&tra_ns"
end
.endc
.end
