import pytest

from chiq.datasheet import DatasheetError, controller_power_uw, figure, read_table, read_values, read_verdict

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
