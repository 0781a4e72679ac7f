dly_cell bench: delay, output slew, reset and energy of one rotor cell in its ring load
* Measures td(I) at I = 20, 30, 40, 50, 61, 80, 100 uA (td = A rising through vdd/2 to Y rising through
* vdd/2: the line's bias points run from about 20 uA, band 0 F 0, to 100 uA, band 15 F 15, ff_cold),
* the Y slew at 40 uA (40-60 % of vdd, mV/ps), the energy of one edge (fire + reset, DUT supply), and
* the reset (RST_RING: a fixed-width pulse, architecture section 2) at 40 and 61 uA in two cases:
*  ring case (12 ns): the DUT fired, and its input falls in the reset as its driver is reset with it;
*  held case (24 ns): the DUT fired and its input stays high through the reset and after it.
* Reset figures: time from RST rising through vdd/2 to X within 50 mV and 2 mV of vdd (DR-31, DR-4) and
* to Y below 10 % of vdd
* (both cases); X of the DUT against X of a cell that did not fire, at the end of the reset (RST falling
* through vdd/2) and 1 ns later, in mV (DR-4: about 1 ps a mV); the starve nfet carries its current I at
* all times (idle leg, DR-34), so DR-17's figure is what the reset adds to it: the starve current less
* its value just before the reset, while RST is above 90 % of vdd (peak and mean, uA), and the charge of
* that difference from RST rising through 10 % to 0.3 ns after the reset ends in the ring case (fC); the
* largest move of VBN
* (signed, uV) from RST rising to 1 ns after the reset, ring case, with the bench's six cells reset on
* bias_ideal's 5 pF (a comparison between cells, not the rotor's kick).
* Reset width w follows the corner's supply as the retimer's gate-delay chain does: 0.45 ns at 1.71 V
* (ss_hot), 0.3 ns at 1.8 V (tt), 0.2 ns at 1.89 V (ff_cold); 50 ps edges.
* Per current also: the starve drain N at rest and its lowest value while the cell fires, and the starve
* current's deepest dip then in % of its rest value (the idle leg keeps the starve nfet saturated, DR-34).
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
* dummy cell input: the dly_cell's gates on A (input switch W=2, the idle-leg NAND's n 0.84/0.3 and p 2/0.3)
XdsD 0 DS2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XdsDn 0 DS2 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.3
XdsDp VDD DS2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3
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
* dummy cell input: the dly_cell's gates on A, channel ends at the rails
XsD 0 S2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XsDn 0 S2 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.3
XsDp VDD S2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3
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
let vx50 = vddc - 50e-3
* a measurement that finds nothing keeps its preset (-1): counted here, and the run exits 1 at the end
let nfail = 0
let v10 = 0.1*vddc
let v90 = 0.9*vddc
let vh = 0.5*vddc
foreach iu 20 30 40 50 61 80 100
  let ibv = $iu*1e-6
  alterparam ib = $&ibv
  reset
  save all @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]
  tran 2p 27n
  let td = -1
  meas tran td trig v(A) val=$&vh rise=1 targ v(Y) val=$&vh rise=1
  let td_ns = td*1e9
  echo "td_i$iu = $&td_ns"
  if td le 0
    echo "dly_cell: ERROR no edge at $iu uA"
    let nfail = nfail + 1
  end
  * the starve drain N at rest and its lowest value while the cell fires (A rising - 0.1 ns to Y rising
  * + 0.5 ns), and the starve current's lowest value there against its rest value (saturation, DR-34)
  let tfa = -1
  let tfy = -1
  meas tran tfa when v(A)=$&vh rise=1
  meas tran tfy when v(Y)=$&vh rise=1
  let tfa = tfa - 0.1e-9
  let tfy = tfy + 0.5e-9
  let nr = -1
  let nmin = -1
  let ir = -1
  let imin = -1
  let ifire = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]
  meas tran nr find v(xdut.N) at=1.9n
  meas tran nmin min v(xdut.N) from=$&tfa to=$&tfy
  meas tran ir find ifire at=1.9n
  meas tran imin min ifire from=$&tfa to=$&tfy
  let idip = (ir-imin)/ir*100
  echo "n_rest_v_i$iu = $&nr"
  echo "n_min_fire_v_i$iu = $&nmin"
  echo "i_starve_dip_pct_i$iu = $&idip"
  if nmin lt 0
    echo "dly_cell: ERROR no starve drain figure at $iu uA"
    let nfail = nfail + 1
  end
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
    if $iu ne 80
      let istv = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]
      let ih0 = 1
      let ir0 = 1
      meas tran ih0 find istv at=23.9n
      meas tran ir0 find istv at=11.9n
      let ir0_ua = ir0*1e6
      echo "i_starve_before_rst_ua_i$iu = $&ir0_ua"
      * held case (24 ns)
      let tr = -1
      let tx = -1
      let ty = -1
      let tf = -1
      meas tran tr when v(RSTD)=$&vh rise=1 from=23.9n
      meas tran tf when v(RSTD)=$&vh fall=1 from=23.9n
      meas tran tx when v(xdut.X)=$&vx rise=1 from=23.9n
      meas tran ty when v(Y)=$&v10 fall=1 from=23.9n
      let t50 = -1
      meas tran t50 when v(xdut.X)=$&vx50 rise=1 from=23.9n
      let t50_ns = (t50-tr)*1e9
      echo "trst_x50mv_ns_i$iu = $&t50_ns"
      let tx_ns = (tx-tr)*1e9
      let ty_ns = (ty-tr)*1e9
      echo "trst_x2mv_ns_i$iu = $&tx_ns"
      echo "trst_y10_ns_i$iu = $&ty_ns"
      if tx lt 0 or t50 lt 0 or ty lt 0
        echo "dly_cell: ERROR reset figure not found (held case, $iu uA)"
        let nfail = nfail + 1
      end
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
      let istd = istv - ih0
      meas tran ipk max istd from=$&ta to=$&tb
      meas tran imn min istd from=$&ta to=$&tb
      meas tran iav avg istd from=$&ta to=$&tb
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
      let t50 = -1
      meas tran t50 when v(xdut.X)=$&vx50 rise=1 from=11.9n
      let t50_ns = (t50-tr)*1e9
      echo "trst_x50mv_ns_ring_i$iu = $&t50_ns"
      let tx_ns = (tx-tr)*1e9
      let tx_ns = (tx-tr)*1e9
      let ty_ns = (ty-tr)*1e9
      echo "trst_x2mv_ns_ring_i$iu = $&tx_ns"
      echo "trst_y10_ns_ring_i$iu = $&ty_ns"
      if tx lt 0 or t50 lt 0 or ty lt 0
        echo "dly_cell: ERROR reset figure not found (ring case, $iu uA)"
        let nfail = nfail + 1
      end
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
      let istr = istv - ir0
      meas tran qs integ istr from=$&t10 to=$&t3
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
end
if nfail gt 0
  quit 1
end
.endc
.end
