import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import wiring_copy  # noqa: E402

COLUMN = "\n".join(["* column", "xr01 out0 out1 vss rppd w=0.5u l=11u"]
                   + [f"cwm{r} m{r} vss 3f" for r in range(4)] + [f"cwo{r} out{r} vss 5f" for r in range(4)]
                   + [".ends column"])


def test_every_wiring_capacitor_is_raised():
    text = wiring_copy.raised(COLUMN, 5)
    assert [line for line in text.splitlines() if line.startswith("cwm")] == [f"cwm{r} m{r} vss 8f" for r in range(4)]
    assert [line for line in text.splitlines() if line.startswith("cwo")] == [f"cwo{r} out{r} vss 10f" for r in range(4)]
    assert "xr01 out0 out1 vss rppd w=0.5u l=11u" in text


def test_zero_extra_keeps_the_estimate():
    assert wiring_copy.raised(COLUMN, 0).splitlines() == COLUMN.splitlines()


def test_a_column_without_its_wiring_fails():
    with pytest.raises(ValueError):
        wiring_copy.raised("\n".join(line for line in COLUMN.splitlines() if not line.startswith("cwo3")), 2)


def test_the_committed_column_has_its_eight_capacitors():
    text = (Path(__file__).resolve().parents[1] / "cells" / "column.spice").read_text()
    assert wiring_copy.raised(text, 1) != text
