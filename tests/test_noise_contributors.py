import math
import os
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "noise_contributors.py"


def listing(resistor_volts, mos_volts):
    total = math.sqrt(resistor_volts**2 + mos_volts**2)
    return "\n".join([
        f"inoise_total = {total:.6e}",
        f"onoise_total = {total:.6e}",
        f"inoise_total_n.xint1.x18.nr1 = {resistor_volts:.6e}",
        f"inoise_total_n.xint1.x18.nr1_body thermal noise = {resistor_volts:.6e}",
        f"inoise_total_n.xint1.x0.nsg13_lv_nmos = {mos_volts:.6e}",
        f"inoise_total_n.xint1.x0.nsg13_lv_nmos_flicker = {mos_volts:.6e}",
    ]) + "\n"


def run(tmp_path, text):
    (tmp_path / "noise_contributors.txt").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, cwd=SCRIPT.parent,
                          capture_output=True, text=True)


def test_numbered_rppd_units_are_found(tmp_path):
    done = run(tmp_path, listing(40e-6, 30e-6))
    assert done.returncode == 0, done.stderr
    assert "integrator1's 1 poly resistors: 40.00 uVrms" in done.stdout
    assert "noise contributor xint1.x18: 40.00 uVrms, 64.0 % of the power" in done.stdout


def test_silent_resistors_are_refused(tmp_path):
    done = run(tmp_path, listing(1e-6, 50e-6))
    assert done.returncode != 0
    assert "rppd noise is missing" in done.stderr
