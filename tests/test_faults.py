"""Planted faults against the project's own benches (each a patch applied to a copy, tests/faults/).

slip_ignored.patch: the logic ignores slip, so a REF edge held during the ring reset no longer counts
as a late decision (DR-5). The RTL bench must report failed checks on the patched copy, and none on
the clean one. (In signoff/mdll.toml the same fault would make signoff rerun the whole specification
on a copy, which does not fit CI's time with the transistor loop in it; so it is run here.)
"""
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def rtl_bench(tree):
    """Build and run the RTL bench in `tree`; return its failure count (the bench's own line)."""
    vvp = tree / "build" / "tb.vvp"
    vvp.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(tree / "rtl" / "mdll_ctrl.sv"),
                    str(tree / "tests" / "rtl" / "tb_mdll_ctrl.sv")], check=True, cwd=tree)
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=tree)
    m = re.search(r"^failures = (\d+)$", run.stdout, re.M)
    assert m, f"the RTL bench printed no failure count:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"
    return int(m.group(1))


def copy_tree(tmp):
    dst = tmp / "copy"
    for part in ("rtl", "tests"):
        shutil.copytree(ROOT / part, dst / part)
    return dst


def test_rtl_bench_clean(tmp_path):
    assert rtl_bench(copy_tree(tmp_path)) == 0


def test_rtl_bench_catches_slip_ignored(tmp_path):
    tree = copy_tree(tmp_path)
    patch = ROOT / "tests" / "faults" / "slip_ignored.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], check=True, cwd=tree, capture_output=True)
    assert rtl_bench(tree) > 0
