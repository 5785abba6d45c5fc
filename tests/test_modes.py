import os
import re
import subprocess
from pathlib import Path

import pytest

from odewear.kit import SPICEINIT, Kit, read_corners
from odewear.tables import LENGTHS

ROOT = Path(__file__).parent.parent
CORNERS = {corner.name: corner for corner in read_corners(ROOT / "signoff/por.limits.toml")}
NFET, PFET, RESISTOR = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__res_xhigh_po"
BIASES = [(gate, drain, body) for gate in (0.6, 1.0, 1.5, 3.3) for drain in (0.1, 1.0, 3.3) for body in (0.0, 1.0)]
PRINTED = re.compile(r"^(i\(\w+\)) = (\S+)$", re.M)
# relative difference allowed between the modes before a DC session may leave the HSPICE-compatible one
AGREEMENT = 1e-6


def currents(corner, behaviour, folder):
    """Each unit device's current at each bias and length, in one ngspice run under one compatibility mode."""
    folder.mkdir(parents=True)
    lines = [line if not line.startswith("set ngbehavior") else f"set ngbehavior={behaviour}" for line in SPICEINIT]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    deck = ["* unit devices in one compatibility mode", Kit().header(corner).rstrip(),
            "vg g 0 0", "vd d 0 0", "vb b 0 0", "eg gp 0 g 0 -1", "ed dp 0 d 0 -1", "eb bp 0 b 0 -1"]
    for number, length in enumerate(LENGTHS):
        deck += [f"vn{number} d dn{number} 0", f"xn{number} dn{number} g 0 bp {NFET} w=2 l={length}",
                 f"vp{number} dp dpp{number} 0", f"xp{number} dpp{number} gp 0 b {PFET} w=2 l={length}"]
    deck += ["vr r 0 0", f"xr r 0 0 {RESISTOR} w=0.35 l=20", ".control"]
    names = [f"i(vn{number})" for number in range(len(LENGTHS))] + [f"i(vp{number})" for number in range(len(LENGTHS))]
    for gate, drain, body in BIASES:
        deck += [f"alter vg dc = {gate}", f"alter vd dc = {drain}", f"alter vb dc = {body}", f"alter vr dc = {drain}",
                 "op", f"print {' '.join(names)} i(vr)"]
    deck += [".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    found = PRINTED.findall(done.stdout)
    assert done.returncode == 0 and len(found) == len(BIASES) * (len(names) + 1), done.stdout[-2000:]
    return [(name, float(value)) for name, value in found]


@pytest.mark.slow
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss odewear:miss:dc_mode: without the HSPICE-"
                   "compatible mode ngspice picks another model bin for a unit whose length lies on a bin's edge")
@pytest.mark.parametrize("corner", ["tt_27", "ss_m40", "ff_125"])
def test_each_unit_device_draws_the_same_current_without_the_hspice_mode(corner, tmp_path):
    compatible = currents(CORNERS[corner], "hsa", tmp_path / "hsa")
    plain = currents(CORNERS[corner], "a", tmp_path / "a")
    worst = max(abs(one - other) / max(abs(one), 1e-18) for (_, one), (_, other) in zip(compatible, plain))
    assert worst <= AGREEMENT, f"currents differ by {worst:.2e} of their value"
