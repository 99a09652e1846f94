import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import characterise  # noqa: E402


@pytest.fixture(autouse=True)
def schematic_netlist(monkeypatch, request):
    """decks built in the tests name a netlist that is not there; they take the schematic's node names"""
    if "real_netlist" not in request.keywords:
        monkeypatch.setattr(characterise, "extracted_cells", lambda netlist: [])


def pytest_configure(config):
    config.addinivalue_line("markers", "real_netlist: the deck reads the netlist that the test writes")
