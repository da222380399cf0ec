from pathlib import Path

import numpy as np
import pytest

from chiq.noise import NoiseError, cds_capacitor_sizes, main, read_spectrum

CASES = Path(__file__).parent / "cases"


def test_capacitor_sizes_come_from_chiq_cds_only():
    sizes = cds_capacitor_sizes((CASES / "cds_netlist.spice").read_text())
    assert sizes == {"xc_clamp": (27.0, 27.0), "xc_hold": (12.0, 12.5)}


def test_missing_cell_or_capacitor_fails():
    with pytest.raises(NoiseError, match="not in the netlist"):
        cds_capacitor_sizes(".subckt other a b\n.ends other\n")
    text = (CASES / "cds_netlist.spice").read_text().replace("xc_hold", "xc_other")
    with pytest.raises(NoiseError, match="not found"):
        cds_capacitor_sizes(text)


def test_spectrum_is_squared_density():
    frequency, density = read_spectrum(CASES / "spectrum_flat.txt")
    assert frequency[0] == pytest.approx(1.0)
    assert frequency[-1] == pytest.approx(1e9)
    assert np.allclose(density, 1e-16)


def test_short_or_garbled_spectrum_fails(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("1 1e-8\n2 1e-8\n")
    with pytest.raises(NoiseError):
        read_spectrum(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency noise\n1 x\n")
    with pytest.raises(ValueError):
        read_spectrum(garbled)


def test_command_without_sign_off_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_ILEAK", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert main() == 1
