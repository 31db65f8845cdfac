import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# 28 uA flat plus 20.5 uA proportional to absolute temperature
EXPECTED_UA = {-40: 43.92, 27: 48.5, 125: 55.19}


def ibias_ua(temp, tmp_path):
    deck = tmp_path / f"ibias_{temp}.sp"
    deck.write_text(
        "* IBIAS law at one temperature\n"
        f".include {BENCHES / 'ibias.spice'}\n"
        f".temp {temp}\n"
        "bibias 0 n i=ibias_at_temp()\n"
        "rload n 0 1k\n"
        ".control\nset num_threads=1\nop\nprint v(n)\n.endc\n.end\n"
    )
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, check=True).stdout
    match = re.search(r"v\(n\) = (\S+)", out)
    assert match, out
    return float(match.group(1)) * 1e3


@pytest.mark.parametrize("temp", sorted(EXPECTED_UA))
def test_ibias_follows_temperature(temp, tmp_path):
    assert ibias_ua(temp, tmp_path) == pytest.approx(EXPECTED_UA[temp], rel=2e-3)


def test_every_deck_takes_ibias_from_the_law():
    # a constant source on a bias node would hold 50 uA at every corner
    sources = []
    for path in sorted(BENCHES.glob("*.sp")) + sorted(BENCHES.glob("*.spice")):
        for line in path.read_text().splitlines():
            fields = line.split()
            if len(fields) >= 3 and fields[0][0].lower() in "ib" and fields[2].lower() in ("ibias", "ibn", "ibcg"):
                sources.append((path.name, line))
    assert sources
    for name, line in sources:
        assert "ibias_at_temp()" in line, f"{name}: {line}"
