dly_cell bench: delay, output slew, reset and energy of one rotor cell in its ring load
* Measures td(I) at I = 20, 30, 40, 50, 61 uA (td = A rising through vdd/2 to Y rising through vdd/2),
* the Y slew at 40 uA (40-60 % of vdd, mV/ps), the energy of one edge (fire + reset, DUT supply), and
* the reset (RST_RING: a fixed-width pulse, architecture section 2) at 40 and 61 uA in two cases:
*  ring case (12 ns): the DUT fired, and its input falls in the reset as its driver is reset with it;
*  held case (24 ns): the DUT fired and its input stays high through the reset and after it.
* Reset figures: time from RST rising through vdd/2 to X within 2 mV of vdd and to Y below 10 % of vdd
* (both cases); X of the DUT against X of a cell that did not fire, at the end of the reset (RST falling
* through vdd/2) and 1 ns later, in mV (DR-4: about 1 ps a mV); the starve nfet's current while RST is
* above 90 % of vdd (peak and mean, uA) and the charge it carries from RST rising through 10 % to 0.3 ns
* after the reset ends in the ring case (fC: the input path's charge, DR-17); the largest move of VBN
* (signed, uV) from RST rising to 1 ns after the reset, ring case, with the bench's six cells reset on
* bias_ideal's 5 pF (a comparison between cells, not the rotor's kick).
* Reset width w follows the corner's supply as the retimer's gate-delay chain does: 0.45 ns at 1.71 V
* (ss_hot), 0.3 ns at 1.8 V (tt), 0.2 ns at 1.89 V (ff_cold); 50 ps edges.
* Used by: the model's td(code) fit, DR-10 (mismatch samples), DR-12 (slew), DR-4 and DR-17 (reset).
* Bias: bias_ideal. Step: 2 ps; reltol 1e-4, since the X figure is 2 mV of 1.8 V.
* Load on Y, as a ring node in the rotor: inj_mux (ring leg on) into the next cell, br_steer (branch
* leg on) into a cell, its dummy leg into a gate load, six matrix tg (off) and the 7.5 fF tap wire.
.include $ROOT/benches/fixtures/bias_ideal.spice
.param ib=40u
.param tw={vdd < 1.75 ? 0.45n : (vdd > 1.85 ? 0.2n : 0.3n)}
.csparam vddc={vdd}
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
* reference: a cell that never fires (input low), reset with the DUT: the rest value of X
Xref 0 YR RSTD RSTDB VBN VDD 0 dly_cell
Cref YR 0 45f
.options method=trap reltol=1e-4
.control
set num_threads=1
let vx = vddc - 2e-3
let v10 = 0.1*vddc
let v90 = 0.9*vddc
let vh = 0.5*vddc
foreach iu 20 30 40 50 61
  let ibv = $iu*1e-6
  alterparam ib = $&ibv
  reset
  save all @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]
  tran 2p 27n
  let td = -1
  meas tran td trig v(A) val=$&vh rise=1 targ v(Y) val=$&vh rise=1
  let td_ns = td*1e9
  echo "td_i$iu = $&td_ns"
  if $iu = 40
    let t40 = -1
    let t60 = 0
    meas tran t40 when v(Y)=0.72 rise=1
    meas tran t60 when v(Y)=1.08 rise=1
    let slew = 0.36/(t60-t40)*1e-9
    echo "slew_mv_ps = $&slew"
    let q1 = 1
    meas tran q1 integ i(Vdut) from=1.5n to=14.5n
    let e_pj = -q1*vddc*1e12
    echo "e_edge_pj = $&e_pj"
  end
  if $iu ge 40
    if $iu ne 50
      let istv = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]
      * held case (24 ns)
      let tr = -1
      let tx = -1
      let ty = -1
      let tf = -1
      meas tran tr when v(RSTD)=$&vh rise=1 from=23.9n
      meas tran tf when v(RSTD)=$&vh fall=1 from=23.9n
      meas tran tx when v(xdut.X)=$&vx rise=1 from=23.9n
      meas tran ty when v(Y)=$&v10 fall=1 from=23.9n
      let tx_ns = (tx-tr)*1e9
      let ty_ns = (ty-tr)*1e9
      echo "trst_x2mv_ns_i$iu = $&tx_ns"
      echo "trst_y10_ns_i$iu = $&ty_ns"
      let xe = 0
      let xr = 0
      meas tran xe find v(xdut.X) at=$&tf
      meas tran xr find v(xref.X) at=$&tf
      let dxe = (xr-xe)*1e3
      echo "x_end_mv_held_i$iu = $&dxe"
      let ta = -1
      let tb = -1
      meas tran ta when v(RSTD)=$&v90 rise=1 from=23.9n
      meas tran tb when v(RSTD)=$&v90 fall=1 from=23.9n
      let ipk = 1
      let imn = -1
      let iav = 1
      meas tran ipk max istv from=$&ta to=$&tb
      meas tran imn min istv from=$&ta to=$&tb
      meas tran iav avg istv from=$&ta to=$&tb
      if -imn gt ipk
        let ipk = -imn
      end
      let ipk_ua = ipk*1e6
      let iav_ua = iav*1e6
      echo "i_starve_rst_pk_ua_i$iu = $&ipk_ua"
      echo "i_starve_rst_avg_ua_i$iu = $&iav_ua"
      * ring case (12 ns)
      let tr = -1
      let tf = -1
      let t10 = -1
      meas tran tr when v(RSTD)=$&vh rise=1 from=11.9n
      meas tran t10 when v(RSTD)=$&v10 rise=1 from=11.9n
      meas tran tf when v(RSTD)=$&vh fall=1 from=11.9n
      let tx = -1
      let ty = -1
      meas tran tx when v(xdut.X)=$&vx rise=1 from=11.9n
      meas tran ty when v(Y)=$&v10 fall=1 from=11.9n
      let tx_ns = (tx-tr)*1e9
      let ty_ns = (ty-tr)*1e9
      echo "trst_x2mv_ns_ring_i$iu = $&tx_ns"
      echo "trst_y10_ns_ring_i$iu = $&ty_ns"
      let t1 = tf + 1e-9
      let xe = 0
      let xr = 0
      meas tran xe find v(xdut.X) at=$&tf
      meas tran xr find v(xref.X) at=$&tf
      let dxe = (xr-xe)*1e3
      echo "x_end_mv_ring_i$iu = $&dxe"
      meas tran xe find v(xdut.X) at=$&t1
      meas tran xr find v(xref.X) at=$&t1
      let dxe = (xr-xe)*1e3
      echo "x_end1n_mv_ring_i$iu = $&dxe"
      let t3 = tf + 0.3e-9
      let qs = 1
      meas tran qs integ istv from=$&t10 to=$&t3
      let qs_fc = qs*1e15
      echo "q_starve_rst_fc_ring_i$iu = $&qs_fc"
      let t0 = tr - 0.1e-9
      let t4 = tf + 1e-9
      let vb0 = 0
      let vbmax = 0
      let vbmin = 0
      meas tran vb0 find v(VBN) at=$&t0
      meas tran vbmax max v(VBN) from=$&tr to=$&t4
      meas tran vbmin min v(VBN) from=$&tr to=$&t4
      let kick = (vbmax-vb0)*1e6
      if (vb0-vbmin) gt (vbmax-vb0)
        let kick = (vbmin-vb0)*1e6
      end
      echo "vbn_kick_uv_ring_i$iu = $&kick"
    end
  end
end
.endc
.end
