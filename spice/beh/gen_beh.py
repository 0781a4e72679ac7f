#!/usr/bin/env python3
"""Writes rotor_beh.spice and matrix_beh.spice, the behavioural views of the rotor and the PH matrix.

Their 40 cells and 90 switches follow two index rules (architecture, section 2), so they are written
from those rules rather than by hand: ring cell i takes INJ when bank A holds k = i, else R[i-1];
branch b takes R[b] when k = b-5; PHj = R[k+j-1] for j = 1..6 and PH(6+m) = B[b][m].
Run from this folder: python3 gen_beh.py. The files it writes say so in their first line.
"""
R = [f"R{i}" for i in range(10)]
B = [f"B{b}_{m}" for b in range(10) for m in (1, 2, 3)]
A = [f"A{i}" for i in range(10)]
AB = [f"AB{i}" for i in range(10)]
BB = [f"BB{i}" for i in range(10)]
BBB = [f"BBB{i}" for i in range(10)]
PH = [f"PH{j}" for j in range(1, 10)]


def rotor():
    ports = ["INJ"] + A + AB + ["RST", "RSTB", "BRST", "BRSTB", "VBN"] + R + B + ["VDD", "VSS"]
    out = ["* Written by spice/beh/gen_beh.py; edit that, not this.",
           "* rotor_beh: behavioural view of the rotor (same ports as spice/rotor.spice): ten one-shot ring",
           "* cells and ten three-cell branches (cell_beh of cells_beh.spice); inj_mux and br_steer are sums",
           "* weighted by the select bits. RSTB, BRSTB and AB are used by the transistor view only.",
           ".subckt rotor_beh " + " ".join(ports)]
    for i in range(10):
        out.append(f"Bin{i} in{i} VSS V = sel(v(A{i})) * v(INJ) + (1 - sel(v(A{i}))) * v(R{(i - 1) % 10})"
                   f"   ; inj_mux {i}")
        out.append(f"Xr{i} in{i} R{i} RST VBN VDD VSS cell_beh")
    for b in range(10):
        k = (b - 5) % 10
        out.append(f"Bbr{b} bin{b} VSS V = sel(v(A{k})) * v(R{b})   ; br_steer {b}: tap {b} enters its branch when k = {k}")
        out.append(f"Xb{b}_1 bin{b} B{b}_1 BRST VBN VDD VSS cell_beh")
        out.append(f"Xb{b}_2 B{b}_1 B{b}_2 BRST VBN VDD VSS cell_beh")
        out.append(f"Xb{b}_3 B{b}_2 B{b}_3 BRST VBN VDD VSS cell_beh")
    out.append(".ends rotor_beh")
    return "\n".join(out) + "\n"


def matrix():
    ports = R + B + A + AB + BB + BBB + PH + ["VDD", "VSS"]
    out = ["* Written by spice/beh/gen_beh.py; edit that, not this.",
           "* matrix_beh: behavioural view of the PH matrix (same ports as spice/matrix.spice). PHj = R[k+j-1]",
           "* for j = 1..6 (bank A one-hot k), PH7..9 = B[b][1..3] (bank B one-hot b), as sums weighted by the",
           "* select bits; each output keeps its 22.5 fF of PH wire behind 100 ohm.",
           ".subckt matrix_beh " + " ".join(ports)]
    for j in range(1, 7):
        terms = " + ".join(f"sel(v(A{(i - j + 1) % 10}))*v(R{i})" for i in range(10))
        out.append(f"Bph{j} p{j} VSS V = {terms}")
    for m in (1, 2, 3):
        terms = " + ".join(f"sel(v(BB{b}))*v(B{b}_{m})" for b in range(10))
        out.append(f"Bph{6 + m} p{6 + m} VSS V = {terms}")
    for j in range(1, 10):
        out.append(f"Rph{j} p{j} PH{j} 100")
        out.append(f"Cph{j} PH{j} VSS 22.5f   ; PH wire, 150 um at 0.15 fF/um")
    out.append(".ends matrix_beh")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    open("rotor_beh.spice", "w").write(rotor())
    open("matrix_beh.spice", "w").write(matrix())
