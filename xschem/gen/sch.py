"""The pieces every leaf-cell writer in this folder shares: the file header, the title note (with the
note naming its writer), one sky130 mosfet with a lab_pin on each terminal, and the writing of a cell.

The cells are written in the form of xschem/tg.sch (which is drawn by hand): devices from
sky130_fd_pr/*.sym, every terminal tied by a lab_pin label, no wires; ipin/opin/iopin instances give
the port order; a note beside each device gives the reason for its size.
Cells are written into the xschem/ folder above this one (relative to this file, not to the working
directory).
"""
from pathlib import Path

XSCHEM = Path(__file__).resolve().parent.parent

HEAD = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
SYM_HEAD = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
            'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]


def written_by(writer):
    return "Written by xschem/gen/%s; edit that, not this." % Path(writer).name


def title(text, x, y, writer):
    """The title note at (x, y) and, 40 above it, the note naming the script that wrote the cell."""
    return ["T {%s} %d %d 0 0 0.3 0.3 {}" % (text, x, y),
            "T {%s} %d %d 0 0 0.2 0.2 {}" % (written_by(writer), x, y - 40)]


def sym_note(writer, x, y):
    """The symbol's note naming its writer: shown while the symbol is edited, hidden on an instance."""
    return "T {%s} %d %d 0 0 0.15 0.15 {hide=instance}" % (written_by(writer), x, y)


def mos(model, x, y, name, W, L, mult, d, g, s, b, first_label):
    """A mosfet symbol at (x, y) and its four labels l<first_label>..: W and L as they are to be printed.
    The nfet symbol has its drain on top, the pfet its source."""
    top, bot = (s, d) if model.startswith("pfet") else (d, s)
    out = ["C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s W=%s nf=1 mult=%d model=%s spiceprefix=X}"
           % (model, x, y, name, L, W, mult, model)]
    for k, (dx, dy, flip, net) in enumerate(((20, -30, 1, top), (-20, 0, 0, g), (20, 30, 1, bot), (20, 0, 1, b))):
        out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x + dx, y + dy, flip, first_label + k, net))
    return out


def write(name, sch_lines, sym_lines):
    """Write xschem/<name>.sch and .sym, one line an element."""
    (XSCHEM / (name + ".sch")).write_text("\n".join(sch_lines) + "\n", encoding="utf-8")
    (XSCHEM / (name + ".sym")).write_text("\n".join(sym_lines) + "\n", encoding="utf-8")
