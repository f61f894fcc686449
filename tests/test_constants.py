import re
from pathlib import Path

import pytest

from rowsa.constants import TEMP_C, UT, kelvin, thermal_voltage

ROOT = Path(__file__).resolve().parents[1]

# literals that belong to rowsa/constants.py alone
LITERALS = [r"1\.380649e-23", r"1\.602176634e-19", r"273\.15", r"\.temp 27\b", r"\bTEMP_C\s*=(?!=)", r"\bUT\s*=(?!=)"]


def test_thermal_voltage_at_27_c():
    # kT/q at 300.15 K, from CODATA's k and q
    assert TEMP_C == 27.0
    assert UT == pytest.approx(25.864926e-3, rel=1e-7)
    assert thermal_voltage(kelvin(-273.15)) == 0


def test_one_definition():
    found = []
    for folder in ("rowsa", "studies", "tests"):
        for path in sorted((ROOT / folder).rglob("*.py")):
            if path.name in ("constants.py", "test_constants.py"):
                continue
            text = path.read_text()
            found += [f"{path.relative_to(ROOT)}: {pattern}" for pattern in LITERALS if re.search(pattern, text)]
    assert found == []
