import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from crossings_summary import SummaryError, page, read_config, read_pending, read_status, read_values, rows  # noqa: E402

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 45
about = "amplifier gain"

[[spec]]
name = "delay"
figure = "latch.delay_ns"
max = 2
about = "latch delay"
"""

MAIN = """
include = "limits.toml"

[[cell]]
name = "latch"
layout = "build/gds/latch.gds"
"""

CROSSINGS = """
include = "main.toml"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
"""

VALUES = """row,where,value,unit,netlist
gain,cold,52.25,dB,schematic
gain,hot,48.5,dB,schematic
delay,cold ramp=1u,2.5,ns,schematic
delay,cold ramp=10u,1.25,ns,schematic
delay,hot ramp=1u,1.5,ns,schematic
delay,hot ramp=10u,0.75,ns,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| amplifier gain | at least 45 | 48.5 | dB | hot | 48.5 | 52.25 | met on the schematic |
| latch delay | at most 2 | 2.5 | ns | cold ramp=1u | 0.75 | 2.5 | missed |
"""

PENDING = """ormct2:spec:delay   the latch wiring loads the outputs
ormct2:spec:other   another reason
model               not built yet
"""


@pytest.fixture
def project(tmp_path):
    for name, text in [("limits.toml", LIMITS), ("main.toml", MAIN), ("crossings.toml", CROSSINGS),
                       ("values.csv", VALUES), ("table.md", TABLE), ("pending", PENDING)]:
        (tmp_path / name).write_text(text)
    return tmp_path


def summary(folder):
    config = read_config(folder / "crossings.toml", folder)
    values = read_values(folder / "values.csv", {corner["name"] for corner in config["crossings"]})
    return config, rows(config, values, read_status(folder / "table.md"))


def test_only_own_corners_are_crossings(project):
    config = read_config(project / "crossings.toml", project)
    assert [corner["name"] for corner in config["crossings"]] == ["cold", "hot"]
    assert set(config["rows"]) == {"gain", "delay"}
    assert config["drawn"] == ["latch"]


def test_values_by_crossing_in_printed_order(project):
    _, entries = summary(project)
    assert entries[0] == ("gain", "amp.gain_db", ["52.25", "48.5"], "at least 45 dB", "48.5 dB", "hot", "met")
    assert entries[1] == ("delay", "latch.delay_ns", ["2.5, 1.25", "1.5, 0.75"], "at most 2 ns", "2.5 ns", "cold ramp=1u", "missed")


def test_page_gives_table_and_misses(project):
    config, entries = summary(project)
    text = page(config, entries, read_pending(project / "pending"), "signoff sim x", "abc1234")
    assert "``signoff sim x`` at revision abc1234" in text
    assert "   * - delay\n     - ``latch.delay_ns``\n     - 2.5, 1.25\n     - 1.5, 0.75\n     - at most 2 ns\n     - missed\n" in text
    assert "   * - hot\n     - ff\n     - 1.08\n     - 125\n     - wcs\n     - wcs\n" in text
    assert 'delay reads 2.5 ns at cold ramp=1u against at most 2 ns. The pending list gives its cause as "the latch wiring loads the outputs".' in text
    assert "gain reads" not in text
    assert "(latch)" in text


def test_crossing_without_value(project):
    (project / "values.csv").write_text("row,where,value\ngain,hot,48.5\ndelay,cold,2.5\n")
    _, entries = summary(project)
    assert entries[0][2] == ["no value", "48.5"]


def test_pending_reads_spec_rows_only(project):
    assert read_pending(project / "pending") == {"delay": "the latch wiring loads the outputs", "other": "another reason"}


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\n",
    "name,value\ngain,1.0\n",
    "row,where,value\ngain,cold,abc\n",
    "row,where,value\ngain,cold,inf\n",
    "row,where,value\ngain,tt,50\n",
    "row,where,value\ngain,,50\n",
])
def test_garbled_values_fail(project, text):
    (project / "values.csv").write_text(text)
    with pytest.raises(SummaryError):
        summary(project)


@pytest.mark.parametrize("text", [
    "",
    "| Row | Limit |\n|---|---|\n| amplifier gain | at least 45 |\n",
    TABLE.replace("| met on the schematic |", ""),
    TABLE.splitlines()[0] + "\n",
    TABLE.replace("amplifier gain", "some other row"),
])
def test_garbled_table_fails(project, text):
    (project / "table.md").write_text(text)
    with pytest.raises(SummaryError):
        summary(project)


def test_row_outside_configuration_fails(project):
    (project / "values.csv").write_text(VALUES + "noise,cold,90,uVrms,schematic\n")
    with pytest.raises(SummaryError):
        summary(project)


def test_configuration_without_own_corners_fails(project):
    (project / "crossings.toml").write_text('include = "main.toml"\n')
    with pytest.raises(SummaryError):
        read_config(project / "crossings.toml", project)


def test_garbled_configuration_fails(project):
    (project / "limits.toml").write_text("[[spec]\nname = ")
    with pytest.raises(SummaryError):
        read_config(project / "crossings.toml", project)


@pytest.mark.parametrize("name", ["values.csv", "table.md", "main.toml"])
def test_missing_file_fails(project, name):
    (project / name).unlink()
    with pytest.raises(SummaryError):
        summary(project)


def test_missing_pending_list_fails(project):
    with pytest.raises(SummaryError):
        read_pending(project / "absent")


def test_pending_reads_own_crossing_rows(project):
    (project / "pending").write_text(PENDING + "crossing_gain   misses at one crossing only\ncrossings   another own line\n")
    assert read_pending(project / "pending")["gain"] == "misses at one crossing only"
    assert "s" not in read_pending(project / "pending")


def test_met_with_a_qualifier_is_no_miss(project):
    config, entries = summary(project)
    qualified = [entry[:-1] + ("met on the schematic (stretch)",) if entry[0] == "gain" else entry for entry in entries]
    text = page(config, qualified, read_pending(project / "pending"), "signoff sim x", "abc1234")
    assert "gain reads" not in text and "gain is" not in text
    assert "delay reads" in text
