dly_cell bench: delay, output slew, reset and energy of one rotor cell in its ring load
* Measures td(I) at I = 20, 30, 40, 50, 61 uA (td = A rising through vdd/2 to Y rising through vdd/2),
* the Y slew (40-60 % of vdd, mV/ps), the reset time with the input still high (RST rising through
* vdd/2 to X >= 95 % vdd and Y <= 5 % vdd) and the energy of one edge (fire + reset, DUT supply).
* Used by: the model's td(code) fit, DR-10 (mismatch samples), DR-12 (slew). Bias: bias_ideal.
* Load on Y, as a ring node in the rotor: inj_mux (ring leg on) into the next cell, br_steer (branch
* leg on) into a cell, its dummy leg into a gate load, six matrix tg (off) and the 7.5 fF tap wire.
.include $ROOT/benches/fixtures/bias_ideal.spice
.param ib=40u
.param tw=0.83n
Vdd VDD 0 {vdd}
Vdut VDDD 0 {vdd}
Xb VBN VBP VDD 0 bias_ideal i={ib}
* RSTA: reset of every cell at 12 ns. RSTD: the DUT's reset, again at 24 ns with its input still high.
Vrsta RSTA 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 12n 0 12.05n {vdd} {12.05n+tw} {vdd} {12.1n+tw} 0)
Vrstab RSTAB 0 PWL(0 0 1n 0 1.05n {vdd} 12n {vdd} 12.05n 0 {12.05n+tw} 0 {12.1n+tw} {vdd})
Vrstd RSTD 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 12n 0 12.05n {vdd} {12.05n+tw} {vdd} {12.1n+tw} 0
+ 24n 0 24.05n {vdd} {24.05n+tw} {vdd} {24.1n+tw} 0)
Vrstdb RSTDB 0 PWL(0 0 1n 0 1.05n {vdd} 12n {vdd} 12.05n 0 {12.05n+tw} 0 {12.1n+tw} {vdd}
+ 24n {vdd} 24.05n 0 {24.05n+tw} 0 {24.1n+tw} {vdd})
Vin IN 0 PWL(0 0 2n 0 2.1n {vdd} 11n {vdd} 11.1n 0 15n 0 15.1n {vdd})
* driver: a cell of the same kind, with the same load, feeds the DUT through an inj_mux ring leg
Xd IN DY RSTA RSTAB VBN VDD 0 dly_cell
Xdm DY 0 0 VDD A VDD 0 inj_mux
Xds DY VDD 0 DS1 DS2 VDD 0 br_steer
Xdsc DS1 DS1Y RSTA RSTAB VBN VDD 0 dly_cell
XdsD 0 DS2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Xdt DY PHD 0 VDD VDD 0 tg m=6
Cdw DY 0 7.5f
Cdph PHD 0 22.5f
* device under test, on its own supply for the energy figure
Xdut A Y RSTD RSTDB VBN VDDD 0 dly_cell
* its load
Xm Y 0 0 VDD L1 VDD 0 inj_mux
Xl1 L1 L1Y RSTA RSTAB VBN VDD 0 dly_cell
Xs Y VDD 0 S1 S2 VDD 0 br_steer
Xl2 S1 S1Y RSTA RSTAB VBN VDD 0 dly_cell
* dummy cell input: the dly_cell input nfet's gate, channel ends at VSS
XsD 0 S2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Xt Y PH 0 VDD VDD 0 tg m=6
Cw Y 0 7.5f
Cph PH 0 22.5f
.options method=trap
.control
set num_threads=1
foreach iu 20 30 40 50 61
  let ibv = $iu*1e-6
  alterparam ib = $&ibv
  reset
  tran 2p 26n
  meas tran td trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 rise=1
  let td_ns = td*1e9
  echo "td_i$iu = $&td_ns"
  if $iu = 40
    meas tran t40 when v(Y)=0.72 rise=1
    meas tran t60 when v(Y)=1.08 rise=1
    let slew = 0.36/(t60-t40)*1e-9
    echo "slew_mv_ps = $&slew"
    meas tran q1 integ i(Vdut) from=1.5n to=14.5n
    let e_pj = -q1*1.8*1e12
    echo "e_edge_pj = $&e_pj"
  end
  if $iu = 61
    meas tran tx trig v(RSTD) val=0.9 rise=2 targ v(xdut.X) val=1.71 rise=2
    meas tran ty trig v(RSTD) val=0.9 rise=2 targ v(Y) val=0.09 fall=2
    let trst = tx*1e9
    if ty > tx
      let trst = ty*1e9
    end
    echo "trst_ns = $&trst"
    meas tran xend find v(xdut.X) at=24.85n
    meas tran yend find v(Y) at=24.85n
    echo "x_rst_end_v = $&xend"
    echo "y_rst_end_v = $&yend"
  end
end
.endc
.end
