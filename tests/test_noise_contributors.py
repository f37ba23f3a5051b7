import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "noise_contributors.py"

# P cell and one rppd unit of integrator1 from the tt noise run, both plots as ngspice 45
# writes them: the input-referred idid and body thermal noise entries hold the device's
# output total, and PSP's two flicker sources share one name
P_CELL = """\
inoise_total_n.xdac.xc1.nsg13_lv_pmos = 6.3182468919e-05
inoise_total_n.xdac.xc1.nsg13_lv_pmos_flicker = 0.0000000000e+00
inoise_total_n.xdac.xc1.nsg13_lv_pmos_flicker = 1.6905032352e-05
inoise_total_n.xdac.xc1.nsg13_lv_pmos_ibd = 1.6437981810e-08
inoise_total_n.xdac.xc1.nsg13_lv_pmos_idid = 5.7775653630e-03
inoise_total_n.xdac.xc1.nsg13_lv_pmos_igd = 3.6423103260e-07
inoise_total_n.xdac.xc1.nsg13_lv_pmos_igig = 2.8763262599e-05
inoise_total_n.xdac.xc1.nsg13_lv_pmos_igs = 4.6609778643e-08
onoise_total_n.xdac.xc1.nsg13_lv_pmos = 5.7775653630e-03
onoise_total_n.xdac.xc1.nsg13_lv_pmos_flicker = 0.0000000000e+00
onoise_total_n.xdac.xc1.nsg13_lv_pmos_flicker = 5.1414897625e-03
onoise_total_n.xdac.xc1.nsg13_lv_pmos_ibd = 7.1132653344e-07
onoise_total_n.xdac.xc1.nsg13_lv_pmos_idid = 2.3218011467e-03
onoise_total_n.xdac.xc1.nsg13_lv_pmos_igd = 1.5793696691e-05
onoise_total_n.xdac.xc1.nsg13_lv_pmos_igig = 1.2455723842e-03
onoise_total_n.xdac.xc1.nsg13_lv_pmos_igs = 2.0299174947e-06
"""

RESISTOR = """\
inoise_total_n.xint1.{name}.nr1 = 8.6515775511e-06
inoise_total_n.xint1.{name}.nr1_body 1/f noise = 7.1055840779e-07
inoise_total_n.xint1.{name}.nr1_body thermal noise = 4.3075614662e-04
inoise_total_n.xint1.{name}.nr1_end 1 resistance thermal noise = 5.1017443784e-07
inoise_total_n.xint1.{name}.nr1_end 2 resistance thermal noise = 5.1017395294e-07
onoise_total_n.xint1.{name}.nr1 = 4.3075614662e-04
onoise_total_n.xint1.{name}.nr1_body 1/f noise = 2.1509064138e-04
onoise_total_n.xint1.{name}.nr1_body thermal noise = 3.7180410695e-04
onoise_total_n.xint1.{name}.nr1_end 1 resistance thermal noise = 2.2076640698e-05
onoise_total_n.xint1.{name}.nr1_end 2 resistance thermal noise = 2.2076627659e-05
"""

RESISTORS = ("x293", "x21", "x97")


def record(p_cell=P_CELL, resistors=RESISTORS):
    total = math.sqrt(6.3182468919e-05**2 + len(resistors) * 8.6515775511e-06**2)
    return (f"inoise_total = {total:.10e}\nonoise_total = 1.2132695470e-02\n" + p_cell
            + "".join(RESISTOR.format(name=name) for name in resistors))


def run(tmp_path, text):
    (tmp_path / "noise_contributors.txt").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, cwd=SCRIPT.parent,
                          capture_output=True, text=True)


def contributor(stdout, device):
    line = next(line for line in stdout.splitlines() if line.startswith(f"noise contributor {device}:"))
    words = line.replace(",", "").split()
    return float(words[3]), float(words[words.index("white") + 1]), float(words[words.index("flicker") + 1])


def test_known_split_of_the_p_cell_and_a_resistor(tmp_path):
    done = run(tmp_path, record())
    assert done.returncode == 0, done.stderr
    assert "integrator1's 3 poly resistors: 14.98 uVrms" in done.stdout
    total, white, flicker = contributor(done.stdout, "xdac.xc1")
    assert total == pytest.approx(63.18, abs=0.01)
    assert flicker == pytest.approx(16.91, abs=0.01)
    assert white == pytest.approx(math.sqrt(63.1825**2 - 16.905**2), abs=0.01)
    assert white**2 + flicker**2 == pytest.approx(total**2, rel=1e-3)
    total, white, flicker = contributor(done.stdout, "xint1.x293")
    assert flicker == pytest.approx(0.71, abs=0.01)
    assert white == pytest.approx(8.62, abs=0.01)


def test_flicker_entries_in_either_order(tmp_path):
    lines = P_CELL.splitlines()
    swapped = lines[:1] + [lines[2], lines[1]] + lines[3:]
    done = run(tmp_path, record("\n".join(swapped) + "\n"))
    assert done.returncode == 0, done.stderr
    assert contributor(done.stdout, "xdac.xc1")[2] == pytest.approx(16.91, abs=0.01)


def test_flicker_component_holding_the_output_total_is_refused(tmp_path):
    garbled = P_CELL.replace("nsg13_lv_pmos_flicker = 1.6905032352e-05", "nsg13_lv_pmos_flicker = 5.7775653630e-03")
    done = run(tmp_path, record(garbled))
    assert done.returncode != 0
    assert "cannot be read" in done.stderr


def test_white_components_above_the_white_part_are_refused(tmp_path):
    loud = P_CELL.replace("nsg13_lv_pmos_igig = 2.8763262599e-05", "nsg13_lv_pmos_igig = 6.2000000000e-05")
    done = run(tmp_path, record(loud))
    assert done.returncode != 0
    assert "exceed its white part" in done.stderr


def test_output_components_must_add_up(tmp_path):
    short = P_CELL.replace("onoise_total_n.xdac.xc1.nsg13_lv_pmos_flicker = 5.1414897625e-03\n", "")
    done = run(tmp_path, record(short))
    assert done.returncode != 0


def test_garbled_and_missing_listings_fail(tmp_path):
    garbled = P_CELL.replace("nsg13_lv_pmos_igs = 4.6609778643e-08", "nsg13_lv_pmos_igs = nan(ind)")
    assert run(tmp_path, record(garbled)).returncode != 0
    assert run(tmp_path, "").returncode != 0
    (tmp_path / "noise_contributors.txt").unlink()
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, cwd=SCRIPT.parent,
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_silent_resistors_are_refused(tmp_path):
    done = run(tmp_path, record(resistors=RESISTORS[:1]))
    assert done.returncode != 0
    assert "rppd noise is missing" in done.stderr
