#!/usr/bin/env python3
"""Writes the combiner's leaf cells: pulse_gen, comb_nor2, comb_nand2, comb_buf (xschem/<cell>.sch, .sym).

Each cell: sch(title, pins [(name, ipin/opin/iopin)], devices [(inst, model, D, G, S, B, W, L,
reason for the size)]) and sym(left pins, right pins, top pins (the supplies)), written by xs.write.
Run from the project root: python3 xschem/gen/combiner_cells.py (it writes into xschem/, found from
this file's own folder). The files it writes say so (a note beside the schematic's title; in the
symbol, a note hidden on its instances).
"""
import sch as xs


def sch(title, pins, devs):
    L = xs.HEAD + xs.title(title, 0, -300, __file__)
    for i, (inst, typ, d, g, s, b, w, l, note) in enumerate(devs):
        y = 200 * i
        L += xs.mos(typ, 0, y, inst, w, l, 1, d, g, s, b, 4 * i + 1)
        L.append('T {%s} 60 %d 0 0 0.2 0.2 {}' % (note, y - 10))
    for k, (p, kind) in enumerate(pins):
        L.append('C {%s.sym} -200 %d 0 0 {name=p%d lab=%s}' % (kind, -200 + 20 * k, k + 1, p))
    return L


def sym(left, right, top):
    """left/right: [(pin, dir)]; top: [(pin, dir)] (supplies)."""
    h = max(len(left), len(right), 2) * 20 + 20
    w = 50
    L = xs.SYM_HEAD + [xs.sym_note(__file__, -w, -h // 2 - 50),
                       'L 4 -%d -%d %d -%d {}' % (w, h // 2, w, h // 2), 'L 4 %d -%d %d %d {}' % (w, h // 2, w, h // 2),
                       'L 4 %d %d -%d %d {}' % (w, h // 2, w, h // 2), 'L 4 -%d %d -%d -%d {}' % (w, h // 2, w, h // 2)]
    for side, pins in ((-1, left), (1, right)):
        for k, (p, d) in enumerate(pins):
            y = -h // 2 + 20 + 20 * k
            x = side * (w + 20)
            L.append('B 5 %g %g %g %g {name=%s dir=%s}' % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, p, d))
            L.append('L 4 %d %d %d %d {}' % (x, y, side * w, y))
            L.append('T {%s} %d %d 0 %d 0.15 0.15 {}' % (p, side * (w - 5), y - 6, 0 if side < 0 else 1))
    for k, (p, d) in enumerate(top):
        x = -20 + 40 * k
        y = -h // 2 - 20
        L.append('B 5 %g %g %g %g {name=%s dir=%s}' % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, p, d))
        L.append('L 4 %d %d %d %d {}' % (x, y, x, -h // 2))
    L.append('T {@symname} -%d -5 0 0 0.2 0.2 {}' % (w - 10))
    L.append('T {@name} -%d %d 0 0 0.2 0.2 {}' % (w - 10, h // 2 + 5))
    return L
N, P = 'nfet_01v8', 'pfet_01v8'
sup = [('VDD', 'inout'), ('VSS', 'inout')]

pulse_gen = sch(
    'pulse_gen: P = PH AND NOT D, one pulse per PH rising edge. D is the output of this PH\'s replica half_cell, '
    'so P lasts one half_cell delay (td/2); a falling PH makes no pulse (D is still high when PH falls). '
    'Sizes: see the notes beside each device.',
    [('PH', 'ipin'), ('D', 'ipin'), ('P', 'opin'), ('VDD', 'iopin'), ('VSS', 'iopin')],
    [('MNI', N, 'PHB', 'PH', 'VSS', 'VSS', 4, 0.25, 'PH input n: 1 um2 so its threshold spread is small (DR-12); W/L=16 pulls PHB down fast, starting the pulse'),
     ('MPI', P, 'PHB', 'PH', 'VDD', 'VDD', 4, 1, 'PH input p: 4 um2 (DR-12); L=1 keeps its drain small, PHB rises only when PH falls (not timed)'),
     ('MND', N, 'P', 'D', 'VSS', 'VSS', 0.42, 0.55, 'ends the pulse: weak on purpose, trims the CLKOUT high time to the half_cell delay (+8 ps at td=2 ns; L=0.6 gives +29, W=0.5 L=0.5 gives -65)'),
     ('MNB', N, 'P', 'PHB', 'VSS', 'VSS', 0.42, 0.15, 'holds P low while PH is low; never timed: minimum'),
     ('MPD', P, 'pm', 'D', 'VDD', 'VDD', 4, 0.3, 'stack, VDD side: carries the timed rise of P; 1.2 um2 so its mismatch adds < 1 ps (never scrambled); pm precharged while D is low'),
     ('MPB', P, 'P', 'PHB', 'pm', 'VDD', 4, 0.3, 'stack, output side: starts the pulse; 1.2 um2 for < 1 ps mismatch, W=4 rises P into the NOR2 input')])
xs.write('pulse_gen', pulse_gen, sym([('PH', 'in'), ('D', 'in')], [('P', 'out')], sup))

comb_nor2 = sch(
    'comb_nor2: 2-input NOR of the combiner tree, drawn symmetric: two pfet stacks in opposite order, so each '
    'input sees the same stack position and every pulse reaches CLKOUT with the same delay (period spread < 1 ps).',
    [('A', 'ipin'), ('B', 'ipin'), ('Y', 'opin'), ('VDD', 'iopin'), ('VSS', 'iopin')],
    [('MNA', N, 'Y', 'A', 'VSS', 'VSS', 1.2, 0.3, 'pull-down of A: carries the timed CLKOUT rise; 0.36 um2 (L=0.3) so per-input mismatch stays near 1 ps; strength of W=0.6 L=0.15'),
     ('MNB', N, 'Y', 'B', 'VSS', 'VSS', 1.2, 0.3, 'pull-down of B: as MNA'),
     ('MP1', P, 'Y', 'A', 'p1', 'VDD', 3, 0.15, 'stack 1, A at the output: the two stacks of W=3 act as one pfet of W=3; sets the untimed CLKOUT fall'),
     ('MP2', P, 'p1', 'B', 'VDD', 'VDD', 3, 0.15, 'stack 1, B at VDD'),
     ('MP3', P, 'Y', 'B', 'p2', 'VDD', 3, 0.15, 'stack 2, B at the output (mirror of stack 1)'),
     ('MP4', P, 'p2', 'A', 'VDD', 'VDD', 3, 0.15, 'stack 2, A at VDD')])
xs.write('comb_nor2', comb_nor2, sym([('A', 'in'), ('B', 'in')], [('Y', 'out')], sup))

comb_nand2 = sch(
    'comb_nand2: 2-input NAND of the combiner tree, drawn symmetric: two nfet stacks in opposite order, so both '
    'inputs see the same stack position.',
    [('A', 'ipin'), ('B', 'ipin'), ('Y', 'opin'), ('VDD', 'iopin'), ('VSS', 'iopin')],
    [('MPA', P, 'Y', 'A', 'VDD', 'VDD', 3, 0.3, 'pull-up of A: carries the timed CLKOUT rise; 0.9 um2 (L=0.3) so per-input mismatch stays near 1 ps'),
     ('MPB', P, 'Y', 'B', 'VDD', 'VDD', 3, 0.3, 'pull-up of B: as MPA'),
     ('MN1', N, 'Y', 'A', 'n1', 'VSS', 1.2, 0.15, 'stack 1, A at the output: the two stacks of W=1.2 act as one nfet of W=1.2; sets the untimed CLKOUT fall'),
     ('MN2', N, 'n1', 'B', 'VSS', 'VSS', 1.2, 0.15, 'stack 1, B at VSS'),
     ('MN3', N, 'Y', 'B', 'n2', 'VSS', 1.2, 0.15, 'stack 2, B at the output (mirror of stack 1)'),
     ('MN4', N, 'n2', 'A', 'VSS', 'VSS', 1.2, 0.15, 'stack 2, A at VSS')])
xs.write('comb_nand2', comb_nand2, sym([('A', 'in'), ('B', 'in')], [('Y', 'out')], sup))

comb_buf = sch(
    'comb_buf: inverting output buffer, three inverters tapered about x4 a stage, driving CLKOUT (250 fF) at '
    '15 mV/ps (20-80 %) so supply and threshold noise turn into little jitter.',
    [('A', 'ipin'), ('Y', 'opin'), ('VDD', 'iopin'), ('VSS', 'iopin')],
    [('MN1', N, 'x1', 'A', 'VSS', 'VSS', 0.6, 0.15, 'stage 1 n: the last NOR2 drives it; x5 taper to stage 2'),
     ('MP1', P, 'x1', 'A', 'VDD', 'VDD', 1.5, 0.15, 'stage 1 p: 2.5x n for equal rise and fall'),
     ('MN2', N, 'x2', 'x1', 'VSS', 'VSS', 3, 0.15, 'stage 2 n: x5 of stage 1'),
     ('MP2', P, 'x2', 'x1', 'VDD', 'VDD', 7.5, 0.15, 'stage 2 p: 2.5x n'),
     ('MN3', N, 'Y', 'x2', 'VSS', 'VSS', 12, 0.15, 'stage 3 n: x4; 250 fF falls at 15 mV/ps'),
     ('MP3', P, 'Y', 'x2', 'VDD', 'VDD', 30, 0.15, 'stage 3 p: 2.5x n, equal rise and fall into 250 fF')])
xs.write('comb_buf', comb_buf, sym([('A', 'in')], [('Y', 'out')], sup))
