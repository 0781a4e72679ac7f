"""Each generated file equals what its generator writes now (house rule: a generated file is committed
with its generator and says so in its first lines).

Every generator runs in a scratch copy of the project folders it writes into, so the committed files
are never touched; a generator that fails to run fails its test. A file that names a writer
("Written by <script>; edit that, not this.") must be one of the outputs checked here.
Run from the repository root: python3 -m pytest -q tests/test_generated.py
"""

import difflib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# generator (project path), the folder it runs from (project path), the files it writes
GENERATORS = [
    ("xschem/gen/rotor_cells.py", ".", [f"xschem/{c}.{e}" for c in ("dly_cell", "half_cell", "inj_mux", "br_steer")
                                        for e in ("sch", "sym")]),
    ("xschem/gen/bbpd_cells.py", ".", ["xschem/bbpd.sch", "xschem/bbpd.sym"]),
    ("xschem/gen/combiner_cells.py", ".", [f"xschem/{c}.{e}" for c in ("pulse_gen", "comb_nor2", "comb_nand2", "comb_buf")
                                           for e in ("sch", "sym")]),
    ("xschem/gen/retimer_cells.py", ".", [f"xschem/{c}.{e}" for c in ("sel_latch", "rst_pulse", "inj_latch")
                                          for e in ("sch", "sym")]),
    ("xschem/gen/idac_cells.py", ".", [f"xschem/{c}.{e}" for c in ("idac_ref", "idac_unit", "idac_lsb", "dith_lpf", "idac_out")
                                       for e in ("sch", "sym")]),
    ("spice/gen_rotor.py", ".", ["spice/rotor.spice"]),
    ("spice/gen_matrix.py", ".", ["spice/matrix.spice"]),
    ("benches/gen_rotor_bench.py", ".", ["benches/rotor.sp"]),
    ("benches/gen_retimer_bench.py", ".", ["benches/retimer.sp"]),
    ("spice/beh/gen_beh.py", "spice/beh", ["spice/beh/rotor_beh.spice", "spice/beh/matrix_beh.spice"]),
]
# what a generator needs besides itself: the xschem writers share xschem/gen/sch.py
SHARED = {"xschem/gen": ["xschem/gen/sch.py"]}
MARK = re.compile(r"Written by (\S+); edit that, not this\.")


def run_in_scratch(tmp, script, cwd):
    """Copy the script (and what it imports) into an empty project tree under tmp, run it there, and
    return the files it wrote (project paths)."""
    copied = [script] + SHARED.get(str(Path(script).parent), [])
    for rel in copied:
        (tmp / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / rel, tmp / rel)
    for folder in ("xschem", "spice", "spice/beh", "benches"):
        (tmp / folder).mkdir(parents=True, exist_ok=True)
    run = subprocess.run([sys.executable, str(tmp / script)], cwd=tmp / cwd, capture_output=True, text=True,
                         timeout=120, env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))
    assert run.returncode == 0, f"{script} failed to run:\n{run.stderr}"
    return sorted(str(p.relative_to(tmp)) for p in tmp.rglob("*")
                  if p.is_file() and str(p.relative_to(tmp)) not in copied and "__pycache__" not in p.parts)


@pytest.mark.parametrize("script, cwd, outputs", GENERATORS, ids=[g[0] for g in GENERATORS])
def test_generator_reproduces_committed_files(tmp_path, script, cwd, outputs):
    wrote = run_in_scratch(tmp_path, script, cwd)
    assert wrote == sorted(outputs), f"{script} wrote {wrote}, expected {sorted(outputs)}"
    for rel in outputs:
        new, old = (tmp_path / rel).read_text(), (ROOT / rel).read_text()
        diff = "".join(list(difflib.unified_diff(old.splitlines(True), new.splitlines(True),
                                                 f"committed {rel}", f"{script} now"))[:40])
        assert new == old, f"{rel} differs from what {script} writes:\n{diff}"
        assert f"Written by {script}; edit that, not this." in new, f"{rel} does not name {script}"


def test_every_file_naming_a_writer_is_checked():
    checked = {rel: script for script, _, outs in GENERATORS for rel in outs}
    for path in sorted(p for folder in ("xschem", "spice", "benches") for p in (ROOT / folder).rglob("*")
                       if p.is_file() and p.suffix in (".sch", ".sym", ".spice", ".sp")):
        m = MARK.search("".join(path.read_text().splitlines(True)[:12]))
        if m:
            rel = str(path.relative_to(ROOT))
            assert checked.get(rel) == m.group(1), f"{rel} names {m.group(1)}, which this test does not run"
