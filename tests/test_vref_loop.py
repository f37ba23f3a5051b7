"""Known answer for the vref deck's loop reading: its control section and break sources, on a
loop of ideal parts whose gain is written down here."""

import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# Two transconductors and a buffered pole, broken at the input of the first as the deck breaks
# xa1's gate. CG loads the input as a gate does: with the loop closed it hangs on rref through
# vbreak, so it belongs to rref's pole, which is what a reading at the gate must keep.
GM1, R1, C1 = 1e-3, 1e6, 1e-9
GM2, R2, C2, CG = 1e-3, 1e4, 4e-12, 4e-12
R3, C3 = 1e3, 1e-11
VREF = 0.5


def loop_circuit():
    return f"""* loop of ideal parts for the vref deck's reading
.param dstate = 1
.param vref = {VREF}
* the loop holds rref at vtarget, which is vref
vref vref 0 {VREF}
vtarget target 0 {VREF}
cg rref_g 0 {CG}
g1 n1 0 rref_g target {GM1}
r1 n1 0 {R1}
c1 n1 0 {C1}
e3 n1b 0 n1 0 1
r3 n1b n3 {R3}
c3 n3 0 {C3}
g2 0 rref n3 0 {GM2}
r2 rref 0 {R2}
c2 rref 0 {C2}
"""


def deck_text():
    """The deck's break sources, checks and control section, on the loop above."""
    text = (ROOT / "benches" / "vref.sp").read_text()
    start = text.index("vbreak rref rref_g")
    end = text.index(".endc") + len(".endc")
    return "\n".join([loop_circuit(), text[start:end], ".end", ""])


def expected():
    frequency = np.logspace(0, 9, 9 * 2000 + 1)
    s = 2j * np.pi * frequency
    z1 = R1 / (1 + s * R1 * C1)
    z2 = R2 / (1 + s * R2 * (C2 + CG))
    loop = GM1 * z1 / (1 + s * R3 * C3) * GM2 * z2
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossover = np.argmax(magnitude < 0)
    phase_crossover = np.argmax(phase < -180)
    return {"pm_deg": 180 + phase[crossover], "gain_margin_db": -magnitude[phase_crossover],
            "loopgain_db": magnitude[0], "crossover_mhz": frequency[crossover] / 1e6}


def test_deck_reads_the_known_loop(tmp_path):
    deck = tmp_path / "loop.sp"
    deck.write_text(deck_text())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE)}
    wanted = expected()
    for state in ("d1", "d0"):
        # vref over one plus the dc loop gain of 1e4
        assert abs(printed[f"rref_error_mv_{state}"]) < 0.1
        assert abs(printed[f"pm_deg_{state}"] - wanted["pm_deg"]) < 0.2
        assert abs(printed[f"gain_margin_db_{state}"] - wanted["gain_margin_db"]) < 0.1
        assert abs(printed[f"loopgain_db_{state}"] - wanted["loopgain_db"]) < 0.01
        assert abs(printed[f"crossover_mhz_{state}"] / wanted["crossover_mhz"] - 1) < 0.01
    # a loop of this kind with a margin well inside the range the row judges
    assert 40 < wanted["pm_deg"] < 70


def test_deck_refuses_an_unsettled_loop(tmp_path):
    deck = tmp_path / "loop.sp"
    # the loop holds rref 10 mV above vref: the deck must give no figure
    deck.write_text(deck_text().replace(f"vtarget target 0 {VREF}", f"vtarget target 0 {VREF + 0.01}"))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "not within 5 mV of vref" in done.stdout
    assert "pm_deg_d1" not in done.stdout
