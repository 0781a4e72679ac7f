#!/usr/bin/env python3
"""Writes the idac's leaf cells: idac_ref, idac_unit, idac_lsb, dith_lpf, idac_out (xschem/<cell>.sch, .sym).

Each cell: write(name, title, pins [(name, dir)], devices), a device being dev(name, model, pins
(D, G, S, B; a resistor: P, M, B), W, L, mult, reason for the size).
Run from the project root: python3 xschem/gen/idac_cells.py (it writes into xschem/, found from this
file's own folder). The files it writes say so (a note beside the schematic's title; in the symbol,
a note hidden on its instances).
"""
import sch


def dev(name, kind, pins, W=None, L=None, mult=1, note=''):
    return dict(name=name, kind=kind, pins=pins, W=W, L=L, mult=mult, note=note)


def schematic(title, pins, devs):
    out = sch.HEAD + sch.title(title, 0, -400, __file__)
    lab = 0
    for k, dv in enumerate(devs):
        x, y = 0, 200 * k
        kind = dv['kind']
        if kind in ('nfet_01v8', 'pfet_01v8'):
            out += sch.mos(kind, x, y, dv['name'], dv['W'], dv['L'], dv['mult'], *dv['pins'], lab + 1)
            lab += 4
        else:  # poly resistor: P on top, M below, body on the left
            out.append(f'C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={dv["name"]} L={dv["L"]} '
                       f'model={kind} spiceprefix=X mult={dv["mult"]}}}')
            p, m, b = dv['pins']
            for (px, py, flip, net) in ((x, y - 30, 1, p), (x, y + 30, 1, m), (x - 20, y, 0, b)):
                lab += 1
                out.append(f'C {{lab_pin.sym}} {px} {py} 0 {flip} {{name=l{lab} lab={net}}}')
        out.append(f'T {{{dv["note"]}}} 60 {y-10} 0 0 0.2 0.2 {{}}')
    for k, (p, d) in enumerate(pins):
        s = {'in': 'ipin', 'out': 'opin', 'inout': 'iopin'}[d]
        out.append(f'C {{{s}.sym}} -300 {-300 + 20*k} 0 0 {{name=p{k+1} lab={p}}}')
    return out


def symbol(pins):
    """A box: inputs on the left, outputs and inouts on the right."""
    h = 20 * len(pins) + 20
    out = sch.SYM_HEAD + [sch.sym_note(__file__, -60, -h // 2 - 50),
                          f'L 4 -60 -{h//2} 60 -{h//2} {{}}', f'L 4 60 -{h//2} 60 {h//2} {{}}',
                          f'L 4 60 {h//2} -60 {h//2} {{}}', f'L 4 -60 {h//2} -60 -{h//2} {{}}']
    for k, (p, d) in enumerate(pins):
        y = -h // 2 + 20 + 20 * k
        if d == 'in':
            out.append(f'B 5 -82.5 {y-2.5} -77.5 {y+2.5} {{name={p} dir=in}}')
            out.append(f'L 4 -80 {y} -60 {y} {{}}')
            out.append(f'T {{{p}}} -55 {y-6} 0 0 0.15 0.15 {{}}')
        else:
            out.append(f'B 5 77.5 {y-2.5} 82.5 {y+2.5} {{name={p} dir={d}}}')
            out.append(f'L 4 60 {y} 80 {y} {{}}')
            out.append(f'T {{{p}}} 55 {y-6} 0 1 0.15 0.15 {{}}')
    out.append(f'T {{@symname}} -40 -{h//2+20} 0 0 0.2 0.2 {{}}')
    out.append(f'T {{@name}} -40 {h//2+5} 0 0 0.2 0.2 {{}}')
    return out


def write(name, title, pins, devs):
    sch.write(name, schematic(title, pins, devs), symbol(pins))


N, P, R = 'nfet_01v8', 'pfet_01v8', 'res_xhigh_po_0p69'
write('idac_ref',
  'idac_ref: bias input. IBIAS into an nfet diode NR; mirrors make VREFP (coarse unit gate, 40 uA) and VREFF (fine LSB gate, 10 uA). PDN cuts IBIAS and parks both gates at VDD.',
  [('IBIAS','inout'),('PDN','in'),('PDNB','out'),('VREFP','out'),('VREFF','out'),('VDD','inout'),('VSS','inout')],
  [dev('M1', P, ('PDNB','PDN','VDD','VDD'), 0.42, 0.15, note='PDN inverter: minimum, drives 6 switch gates'),
   dev('M2', N, ('PDNB','PDN','VSS','VSS'), 0.42, 0.15, note='PDN inverter: minimum'),
   dev('M3', N, ('IBIAS','PDNB','NR','VSS'), 1, 0.15, note='IBIAS series switch: W=1 so its drop at 10 uA is a few mV; opens in PDN'),
   dev('M4', P, ('IBIAS','PDNB','VDD','VDD'), 0.42, 0.15, note='PDN: pin to VDD, the host source then carries no current (standby)'),
   dev('M5', N, ('NR','PDN','VSS','VSS'), 0.42, 0.15, note='PDN: NR to VSS, every mirror off'),
   dev('M6', N, ('NR','NR','VSS','VSS'), 1, 2, 4, note='IBIAS diode: 4 x W=1 L=2, 2.5 uA each, L=2 for matching'),
   dev('M7', N, ('VREFP','NR','VSS','VSS'), 1, 2, 16, note='16 x the diode finger: 4 IBIAS = 40 uA, so VREFP slews in about 30 ns on wake'),
   dev('M8', P, ('VREFP','VREFP','VDD','VDD'), 2, 2, 16, note='coarse diode: 16 unit fingers W=2 L=2 at Iu = 2.5 uA each'),
   dev('M9', P, ('VREFP','PDNB','VDD','VDD'), 0.42, 0.15, note='PDN: VREFP to VDD, all coarse units off'),
   dev('M10', N, ('VREFF','NR','VSS','VSS'), 1, 2, 4, note='4 x the diode finger: IBIAS = 10 uA into the fine diode'),
   dev('M11', P, ('VREFF','VREFF','VDD','VDD'), 0.42, 2, 48, note='fine diode: 48 LSB fingers, so one finger = IBIAS/48 = Iu/12 exactly by count'),
   dev('M12', P, ('VREFF','PDNB','VDD','VDD'), 0.42, 0.15, note='PDN: VREFF to VDD, all fine units off'),
  ])

write('idac_unit',
  'idac_unit: one coarse unit, Iu = IBIAS/4 = 2.5 uA from VREF, switched into OUT by EN (1 = on). Base current: 7 of these, always on.',
  [('EN','in'),('OUT','out'),('VREF','in'),('VDD','inout'),('VSS','inout')],
  [dev('M1', P, ('ENB','EN','VDD','VDD'), 0.42, 0.15, note='inverter for the pfet switch: minimum'),
   dev('M2', N, ('ENB','EN','VSS','VSS'), 0.42, 0.15, note='inverter: minimum'),
   dev('M3', P, ('D','VREF','VDD','VDD'), 2, 2, note='unit source: same finger as the VREFP diode; L=2 for matching, vdsat 0.24 V leaves room above VBN = 1.1 V at 1.71 V'),
   dev('M4', P, ('OUT','ENB','D','VDD'), 0.42, 0.15, note='pfet switch: VBN is up to 1.1 V, too high for an nfet pass; minimum for small drain charge'),
  ])

write('idac_lsb',
  'idac_lsb: one fine LSB, Iu/12 from VREFF, switched into OUT by EN. FINE0..3 use 1, 2, 4, 8 of these.',
  [('EN','in'),('OUT','out'),('VREF','in'),('VDD','inout'),('VSS','inout')],
  [dev('M1', P, ('ENB','EN','VDD','VDD'), 0.42, 0.15, note='inverter for the pfet switch: minimum'),
   dev('M2', N, ('ENB','EN','VSS','VSS'), 0.42, 0.15, note='inverter: minimum'),
   dev('M3', P, ('D','VREF','VDD','VDD'), 0.42, 2, note='LSB source: the VREFF diode finger, W=0.42 L=2 keeps VREFF fast on wake'),
   dev('M4', P, ('OUT','ENB','D','VDD'), 0.42, 0.15, note='pfet switch, as in idac_unit'),
  ])

write('dith_lpf',
  'dith_lpf: the delta-sigma bit steers one LSB into X or into a matched dump; X is a capacitor fed into OUT through a common-gate pfet, so the LSB reaches VBN low-pass filtered (tau = C/gm, about 170 ns at tt) and VBN steps do not load X. X also carries 12 LSB = Iu of the base current.',
  [('DITH','in'),('PDN','in'),('VREFF','in'),('OUT','out'),('VDD','inout'),('VSS','inout')],
  [dev('M1', P, ('DB','DITH','VDD','VDD'), 0.42, 0.15, note='inverter: minimum'),
   dev('M2', N, ('DB','DITH','VSS','VSS'), 0.42, 0.15, note='inverter: minimum'),
   dev('M3', P, ('D','VREFF','VDD','VDD'), 0.42, 2, note='the dither LSB: one VREFF finger'),
   dev('M4', P, ('X','DB','D','VDD'), 0.42, 0.15, note='steer to X when DITH = 1: minimum'),
   dev('M5', P, ('DUMP','DITH','D','VDD'), 0.42, 0.15, note='steer to DUMP when DITH = 0: D stays near X, so no charge is lost per toggle'),
   dev('M6', P, ('X','VREFF','VDD','VDD'), 0.42, 2, 12, note='12 LSB = Iu standing current: biases the common-gate pfet; counts as one unit of Ibase'),
   dev('M7', P, ('DUMP','VREFF','VDD','VDD'), 0.42, 2, 12, note='the same 12 LSB into DUMP: DUMP then sits at the voltage of X'),
   dev('M8', P, ('OUT','G','X','VDD'), 2, 2, note='common gate: 1/gm = 56 kohm with C1 sets tau; W=2 L=2 keeps X = VSG near 1.3 V'),
   dev('M9', P, ('VSS','VSS','DUMP','VDD'), 2, 2, note='replica of M8 into VSS: DUMP = X'),
   dev('C1', N, ('VSS','X','VSS','VSS'), 20, 20, note='filter cap: 400 um2 nfet gate, about 3 pF at X = 1.3 V, tau >= 128 ns at ff_cold'),
   dev('R1', R, ('PDN','G','VSS'), None, 32, note='100 kohm: with C2 delays the turn-on of M8 on wake until VREFF is back, so X does not drain into VBN'),
   dev('C2', P, ('VDD','G','VDD','VDD'), 4, 4, note='about 130 fF: with R1 about 13 ns'),
  ])

write('idac_out',
  'idac_out: the output diodes. The DAC current I enters VBND, the drain of a diode nfet W=4 L=2 (the rotor starve nfet); an nfet copy of it pulls I from a diode pfet W=8 L=2 (the half cell starve pfet) to make VBP.',
  [('VBND','inout'),('VBN','out'),('VBP','out'),('PDN','in'),('PDNB','in'),('VDD','inout'),('VSS','inout')],
  [dev('M1', N, ('VBND','VBN','VSS','VSS'), 4, 2, note='VBN diode: exactly the starve nfet, so each cell carries I; the 52 starve gates set tau = 16 ns, no extra decap'),
   dev('M2', N, ('VBN','PDN','VSS','VSS'), 0.42, 0.15, note='PDN: VBN to VSS, the line is dead'),
   dev('M3', N, ('VBP','VBN','VSS','VSS'), 4, 2, note='copy of I for VBP: the starve nfet again'),
   dev('M4', P, ('VBP','VBP','VDD','VDD'), 8, 2, note='VBP diode: exactly the half cell starve pfet'),
   dev('C1', P, ('VDD','VBP','VDD','VDD'), 8, 8, note='VBP decap to VDD, about 0.5 pF: Cgd kicks of 12 half cells'),
   dev('M5', P, ('VBP','PDNB','VDD','VDD'), 0.42, 0.15, note='PDN: VBP to VDD'),
  ])
