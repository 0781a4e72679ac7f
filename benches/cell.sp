cell: mismatch of one dly_cell in its real neighbours (one sample a run)
* Measures (row cell_td_sigma, statistic sigma/mean over 30 samples: sigma(td)/td of one cell, for
* the model's per-cell draw; architecture section 5 budgets 0.4 % a cell, DR-10):
*   td_ns  dly_cell (the DUT): A rising through vdd/2 to Y rising through vdd/2.
* Bias: VBN held by an ideal source at the idac's value at band 8, F = 8 (the loop near 500 MHz at
* tt), measured by the idac bench on the nominal schematic (vbn_b8_f8_v; `signoff sim
* signoff/mdll.toml idac --corner CORNER`): tt 0.97085 V (40.75 uA), ss_hot 0.97897 V (36.72 uA),
* ff_cold 0.95843 V (44.85 uA). A source has no mismatch, so a sample's spread is the cells' own, at
* the fixed VBN that the loop sets for all of them alike; the bias diode's own spread moves every
* cell together and the loop takes it out. The corner is told by its supply (1.71, 1.8, 1.89 V), as
* in benches/dly_cell.sp; the values hold at the three corners only, not at other supplies.
* Neighbours, as in the rotor (benches/dly_cell.sp): the DUT's input comes from a dly_cell through
* an inj_mux ring leg, the driver carrying the DUT's own load; the DUT drives an inj_mux ring leg
* into the next cell, a br_steer (branch leg into a cell, dummy leg into a gate), six matrix tg
* (five off, one on into the PH net), the 7.5 fF tap wire and 22.5 fF of PH wire, and the
* combiner's half_cell and pulse_gen inputs on that PH net. The half_cell's own spread is not
* measured here (the combiner's own bench holds its width).
* Step: 2 ps bound, reltol 1e-4 (a 0.4 % figure of 2 ns is 8 ps); one tran of 7.5 ns a sample.
.param vbn_h={vdd < 1.75 ? 0.97897 : (vdd > 1.85 ? 0.95843 : 0.97085)}
.csparam vh={vdd/2}
Vdd VDD 0 {vdd}
Vbn VBN 0 {vbn_h}
* every cell in reset until 0.3 ns (X precharged, Y low); the driver's input rises at 0.6 ns
Vrst RST 0 PWL(0 {vdd} 0.3n {vdd} 0.35n 0)
Vrstb RSTB 0 PWL(0 0 0.3n 0 0.35n {vdd})
Vin IN 0 PWL(0 0 0.6n 0 0.7n {vdd})
* driver: a dly_cell with the DUT's load, feeding the DUT through an inj_mux ring leg
Xd IN DY RST RSTB VBN VDD 0 dly_cell
Xdm DY 0 0 VDD A VDD 0 inj_mux
Xds DY VDD 0 DS1 DS2 VDD 0 br_steer
Xdsc DS1 DS1Y RST RSTB VBN VDD 0 dly_cell
* dummy cell input: the dly_cell's gates on A (input switch W=2, the idle-leg NAND's n 0.84/0.3, p 2/0.3)
XdsD 0 DS2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XdsDn 0 DS2 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.3
XdsDp VDD DS2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3
Xdt DY PHD 0 VDD VDD 0 tg m=6
Cdw DY 0 7.5f
Cdph PHD 0 22.5f
* device under test
Xdut A Y RST RSTB VBN VDD 0 dly_cell
* its load: next ring cell through inj_mux, branch cell and dummy through br_steer, six matrix tgs
Xm Y 0 0 VDD L1 VDD 0 inj_mux
Xl1 L1 L1Y RST RSTB VBN VDD 0 dly_cell
Xs Y VDD 0 S1 S2 VDD 0 br_steer
Xl2 S1 S1Y RST RSTB VBN VDD 0 dly_cell
XsD 0 S2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XsDn 0 S2 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.3
XsDp VDD S2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3
Xt Y PH 0 VDD VDD 0 tg m=5
Xton Y PH VDD 0 VDD 0 tg
Cw Y 0 7.5f
* PH net: the on tg's output, its wire, and the combiner's half_cell and pulse_gen inputs (their gate
* load; the half_cell's own bias VBNC tied to VBN here: only the load counts)
Cph PH 0 22.5f
Xh PH HY HR HRB VBN VDD 0 half_cell
Xpg PH HY PD EB HR HRB VDD 0 pulse_gen
.options method=trap reltol=1e-4
.control
set num_threads=1
tran 2p 7.5n 0 2p
let td = -1
meas tran td trig v(a) val=$&vh rise=1 targ v(y) val=$&vh rise=1
if td le 0
  echo "cell: ERROR no dly_cell edge"
  quit 1
end
let td_ns = td * 1e9
print td_ns
.endc
.end
