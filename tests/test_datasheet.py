import pytest

from chiq.datasheet import (DatasheetError, controller_power_uw, figure, read_table, read_values, read_verdict,
                            reword_statuses, row_benches, transistor_figures, worst_figure)

LIMITS = """\
[[spec]]
name = "enc"
figure = "noise.enc_e"
about = "ENC rms, 2 pF sensor, 32 us slot"

[[spec]]
name = "enc_typical"
figure = "noise.enc_e"
stretch = true
about = "ENC rms at typical"

[[spec]]
name = "model_agreement"
figure = "model.agreement_pct"
about = "model against transistors"

[[spec]]
name = "controller_bench"
figure = "logic.failures"
about = "failed checks of the controller bench"

[[spec]]
name = "setup_slack_slow"
figure = "flow.setup_slack_slow_ns"
about = "worst setup slack, slow corner"
"""

CONFIG = """\
include = "signoff/limits.toml"

[[spec]]
name = "reference_baseline"
figure = "settle.reference_drift_mv"
about = "preamp output drift after refclr"

[[spec]]
name = "controller_edges"
figure = "ctrl_demo.phase_errors"
about = "controller phase edges off the slot table"
"""

HEADING = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]

VALUES = """\
row,where,value,unit,netlist
supply_current,tt,58.9452,uA,schematic
residue_gain,tt,17.79,mV/fC,schematic
residue_gain,ss_cold,14.69,mV/fC,schematic
"""


def test_values_and_a_figure_at_a_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    rows = read_values(path)
    assert figure(rows, "supply_current") == pytest.approx(58.9452)
    assert figure(rows, "residue_gain", "ss_cold") == pytest.approx(14.69)
    assert figure(rows, "residue_gain", "tt") == pytest.approx(17.79)


def test_a_figure_missing_or_twice_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + "supply_current,tt,60.1,uA,schematic\n")
    rows = read_values(path)
    with pytest.raises(DatasheetError):
        figure(rows, "supply_current")
    with pytest.raises(DatasheetError):
        figure(rows, "pump_threshold")


TRANSISTORS = [
    "enc,tt,103.9,e-,schematic",
    "enc,ss_cold,129.9,e-,schematic",
    "enc,ff_hot,89.6,e-,schematic",
    "residue_linearity,ff_hot,0.245,% of 42 fC,schematic",
    "residue_linearity,ss_hot,0.12,% of 42 fC,schematic",
]


@pytest.mark.parametrize("order", [1, -1])
def test_transistor_figures_at_their_worst_corner(tmp_path, order):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(TRANSISTORS[::order]) + "\n")
    enc, linearity = transistor_figures(read_values(path))
    assert "103.9 e- at tt" in enc and "129.9 e- at ss_cold" in enc and "row enc" in enc
    assert "at ff_hot and ss_hot" in linearity and "0.245% of 42 fC of its line at ff_hot" in linearity
    assert "residue_linearity" in linearity


def test_transistor_figures_missing_or_garbled_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(TRANSISTORS[:3]) + "\n")
    with pytest.raises(DatasheetError, match="residue_linearity"):
        transistor_figures(read_values(path))
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(TRANSISTORS).replace("0.245", "0.2x5") + "\n")
    with pytest.raises(DatasheetError, match="not a number"):
        worst_figure(read_values(path), "residue_linearity")


def test_values_missing_or_garbled_fail(tmp_path):
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "values.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("name;value\nsupply_current;58.9\n")
    with pytest.raises(DatasheetError):
        read_values(garbled)


def test_table_and_verdict(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit |\n|---|---|\n| supply | at most 64 |\n")
    assert len(read_table(table)) == 3
    table.write_text("no table here\n")
    with pytest.raises(DatasheetError):
        read_table(table)
    report = tmp_path / "report.json"
    report.write_text('{"verdict": "OPEN"}')
    assert read_verdict(report) == "OPEN"
    report.write_text('{"figures": {}}')
    with pytest.raises(DatasheetError):
        read_verdict(report)


def test_controller_power_needs_exactly_one_line(tmp_path):
    log = tmp_path / "spec" / "flow" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("route_violations = 0\npower_uw = 25.58\n")
    assert controller_power_uw(tmp_path) == pytest.approx(25.58)
    log.write_text("route_violations = 0\n")
    with pytest.raises(DatasheetError):
        controller_power_uw(tmp_path)
    log.write_text("power_uw = 25.58\npower_uw = 26\n")
    with pytest.raises(DatasheetError):
        controller_power_uw(tmp_path)


def configuration(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "chiq.toml").write_text(CONFIG)
    return row_benches(tmp_path / "signoff" / "chiq.toml", tmp_path)


def test_rows_take_the_bench_of_their_figure_through_the_include(tmp_path):
    benches = configuration(tmp_path)
    assert benches["ENC rms at typical"] == "noise"
    assert benches["enc_typical"] == "noise"
    assert benches["preamp output drift after refclr"] == "settle"
    assert benches["worst setup slack, slow corner"] == "flow"


def result(words, status):
    return f"| {words} | at most 1 | 0.5 |  | tt | 0.25 | 0.5 | {status} |"


def test_statuses_name_what_was_simulated(tmp_path):
    statuses = [
        ("ENC rms, 2 pF sensor, 32 us slot", "met on the schematic", "met on the extracted core"),
        ("ENC rms at typical", "missed on the schematic (stretch)", "missed on the extracted core (stretch)"),
        ("preamp output drift after refclr", "missed on the schematic", "missed on the extracted core"),
        ("model against transistors", "met on the schematic", "met on the model"),
        ("failed checks of the controller bench", "met", "met on the RTL"),
        ("worst setup slack, slow corner", "met", "met on the routed controller"),
        ("controller phase edges off the slot table", "met on the schematic", "met on the RTL and the kit buffers"),
    ]
    table = HEADING + [result(words, given) for words, given, _ in statuses]
    expected = HEADING + [result(words, worded) for words, _, worded in statuses]
    assert reword_statuses(table, configuration(tmp_path)) == expected


def test_a_row_outside_the_configuration_or_a_table_without_status_fails(tmp_path):
    benches = configuration(tmp_path)
    with pytest.raises(DatasheetError):
        reword_statuses(HEADING + [result("supply current", "met on the schematic")], benches)
    with pytest.raises(DatasheetError):
        reword_statuses(["| Row | Limit |", "|---|---|", "| ENC rms at typical | at most 100 |"], benches)
