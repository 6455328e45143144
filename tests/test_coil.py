"""The coil's pi model: differential inductance and Q at 2.0 GHz by an AC run of the cell.
(It caught a coupling of the wrong sense, which gave 0.6 nH.)"""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def coil_l_q(tmp_path):
    deck = tmp_path / "coil_ac.sp"
    deck.write_text(f"""coil: differential impedance
.include {ROOT / 'circuits' / 'coil.sp'}
X1 la lb ct 0 coil
Vct ct 0 0
Iin lb la dc 0 ac 1
.ac lin 3 1.99e9 2.01e9
.control
set num_threads=1
run
let z = v(la) - v(lb)
let leq = real(imag(z) / (2 * pi * frequency))
let q = imag(z) / real(z)
print leq[1] q[1]
.endc
.end
""")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    vals = {}
    for line in out.stdout.splitlines():
        parts = line.replace("[1]", "").split("=")
        if len(parts) == 2 and parts[0].strip() in ("leq", "q"):
            vals[parts[0].strip()] = float(parts[1].split(",")[0])
    assert out.returncode == 0 and set(vals) == {"leq", "q"}, out.stdout[-2000:]
    return vals["leq"], vals["q"]


def test_coil_is_2p4_nh_with_q_10(tmp_path):
    l, q = coil_l_q(tmp_path)
    assert l == pytest.approx(2.4e-9, rel=0.03)
    assert q == pytest.approx(10.0, rel=0.05)
