#!/usr/bin/env python3
"""Writes spice/rotor.spice, the rotor block: ten ring slices (inj_mux, dly_cell, br_steer) and ten
three-cell branches, each node carrying the same load. Loads that carry no signal are delay-matched
capacitors (values from the runs rotor2/chr2 and rotor2/chr3, named beside each one).

Run from the project root: python3 spice/gen_rotor.py (it writes rotor.spice into its own folder,
spice/, found from this file). The file it writes says so in its first line.
"""
from pathlib import Path

out = Path(__file__).resolve().parent / "rotor.spice"
ports = (["INJ"] + [f"A{i}" for i in range(10)] + [f"AB{i}" for i in range(10)] + ["RST", "RSTB", "BRST", "BRSTB", "VBN"]
         + [f"R{i}" for i in range(10)] + [f"B{b}_{m}" for b in range(10) for m in (1, 2, 3)] + ["VDD", "VSS"])
L = []
w = L.append
w("* Written by spice/gen_rotor.py; edit that, not this.")
w("""* rotor: the rotational delay line. Ten one-shot ring cells (dly_cell) with an inj_mux at each input,
* ten three-cell branches, each entered from tap b = k+5 through br_steer b. Every cell input is one
* TG away from the node that drives it, and every node R[i], B[b][m] carries the same load: one
* next-cell input through one TG, one br_steer input, six matrix TGs and the 7.5 fF tap wire.
* Bank A: A[i] = 1 for the injection cell k (one-hot), AB its complement. Branch b opens with
* A[(b-5) mod 10]. RST/RSTB reset the ring cells (RST_RING), BRST/BRSTB the branch cells.
* No VBP port: dly_cell is one-shot and starves only its discharge (nfet, VBN); no half_cell here.
*
* Dummy loads. A load that carries no signal is a capacitor to VSS; a TG through which an edge passes
* (even into a dummy) stays a real tg, since its nonlinear on-resistance sets how much of the load
* behind it the edge sees before it crosses vdd/2. Each capacitor is the value that gives the same
* delay, summed over the node's own cell and the next cell (the next cell sees the node's slew), as
* the devices it replaces, at tt, 40 uA (runs/rotor2, chr2.log and chr3.log; Q/VDD over a 0 -> VDD
* edge is given beside it: gate charge above vdd/2 arrives after the crossing, so Q/VDD overstates
* the delay of gate loads).  Kept real: the inj_mux of every ring cell, the br_steer of every tap,
* every dly_cell, the TG into each branch cell (the on leg of the inj_mux the previous netlist used),
* the on leg of each dummy steer on a B node and of B[b][3]'s dummy next-cell input.
* Matrix TGs: the matrix loads each R[i] with six tg and each B[b][m] with one; the other five of a
* B node are a capacitor here.
""")
w(".subckt rotor " + " ".join(ports[:26]))
w("+ " + " ".join(ports[26:36]))
w("+ " + " ".join(ports[36:]))
for i in range(10):
    p = (i - 1) % 10
    e = (i - 5) % 10
    w(f"* ring slice {i}: R{p} or INJ -> cell {i} -> R{i}; tap {i} -> branch {i} when A{e}")
    w(f"XIM{i} R{p} INJ A{i} AB{i} RI{i} VDD VSS inj_mux")
    w(f"XR{i} RI{i} R{i} RST RSTB VBN VDD VSS dly_cell")
    w(f"XBS{i} R{i} A{e} AB{e} BI{i}_1 BD{i} VDD VSS br_steer")
    w(f"CBD{i} BD{i} VSS 2.38f   ; steer's idle leg: a cell input (nfet W=1 L=0.15 gate) and an off TG end; Q/VDD 2.65f, matched 2.38f (rotor2/chr2)")
    w(f"CR{i} R{i} VSS 7.5f   ; tap wire: 50 um at 0.15 fF/um (undrawn)")
    w(f"* branch {i}: three cells, each input through a TG on (the ring's input element)")
    w(f"XB{i}_1 BI{i}_1 B{i}_1 BRST BRSTB VBN VDD VSS dly_cell")
    w(f"CBJ{i} BI{i}_1 VSS 1.36f   ; off TG end, as the inj_mux INJ leg on a ring cell input; Q/VDD 1.39f, matched 1.36f (rotor2/chr2)")
    for m in (2, 3):
        w(f"XBM{i}_{m} B{i}_{m-1} BI{i}_{m} VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)")
        w(f"CBM{i}_{m} BI{i}_{m} VSS 1.36f   ; the inj_mux's off INJ leg (its end at VSS); Q/VDD 1.39f, matched 1.36f (rotor2/chr2)")
        w(f"XB{i}_{m} BI{i}_{m} B{i}_{m} BRST BRSTB VBN VDD VSS dly_cell")
    w(f"XBM{i}_4 B{i}_3 BI{i}_4 VDD VSS VDD VSS tg   ; B{i}_3's next-cell load: a TG on into a dummy input")
    w(f"CBM{i}_4 BI{i}_4 VSS 2.38f   ; off INJ leg + cell input (nfet W=1 L=0.15 gate); Q/VDD 2.65f, matched 2.38f (rotor2/chr2, chr3)")
    for m in (1, 2, 3):
        w(f"XBS{i}_{m} B{i}_{m} BY{i}_{m} VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)")
        w(f"CBY{i}_{m} BY{i}_{m} VSS 2.68f   ; behind it: cell input, off TG end, shunt junction; Q/VDD 2.81f, matched 2.68f (rotor2/chr3)")
        w(f"CBX{i}_{m} B{i}_{m} VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)")
        w(f"CB{i}_{m} B{i}_{m} VSS 7.5f   ; tap wire")
w(".ends rotor")
out.write_text("\n".join(L) + "\n", encoding="utf-8")
