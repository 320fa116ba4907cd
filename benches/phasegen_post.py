"""DNL and monotonicity of the phase generator from the phasegen bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, dnl, nonmonotonic_steps, read_table, signoff_supply  # noqa: E402

PERIOD = 4e-9
CODES = 64


def code_edges(t, ref, code_lsb, out, vdd):
    """Output edge of every code, referred to the ph0 edge that launched it.

    p0 changes at every code step, so its crossings mark the steps. For each code we take
    the last output rising edge before the next step. Code 0 gives the generator's delay
    (it must be under half a period), and the launching ph0 edge of code p is then the one
    nearest to the output edge less that delay and p T/64.
    """
    ref_edges = crossings(t, ref, vdd / 2, "rise")
    out_edges = crossings(t, out, vdd / 2, "rise")
    steps = np.sort(np.concatenate([crossings(t, code_lsb, vdd / 2, edge) for edge in ("rise", "fall")]))
    if len(steps) < CODES:
        raise MeasureError(f"{len(steps)} code steps, need {CODES}")
    bounds = np.concatenate(([t[0]], steps[:CODES], [t[-1]]))

    last = np.empty(CODES)
    for code in range(CODES):
        inside = out_edges[(out_edges > bounds[code]) & (out_edges < bounds[code + 1])]
        if len(inside) == 0:
            raise MeasureError(f"no output edge while code {code} is applied")
        last[code] = inside[-1]

    before = ref_edges[ref_edges < last[0]]
    if len(before) == 0:
        raise MeasureError("no ph0 edge before the code 0 output edge")
    delay = last[0] - before[-1]
    if delay >= PERIOD / 2:
        raise MeasureError(f"code 0 delay {delay:.4g} s is half a period or more")

    edges = np.empty(CODES)
    for code in range(CODES):
        launch = last[code] - delay - code * PERIOD / CODES
        nearest = ref_edges[np.argmin(np.abs(ref_edges - launch))]
        if abs(nearest - launch) > PERIOD / 4:
            raise MeasureError(f"code {code} lands {(launch - nearest) * 1e12:.0f} ps from its expected place")
        edges[code] = last[code] - nearest
    return edges


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = signoff_supply()
        table = read_table(folder / "phasegen.txt")
        for name in ("time", "v(ph0)", "v(p0)", "v(out)"):
            if name not in table:
                raise MeasureError(f"phasegen.txt has no column {name}")
        edges = code_edges(table["time"], table["v(ph0)"], table["v(p0)"], table["v(out)"], vdd)
        steps = dnl(edges, PERIOD)
        count = nonmonotonic_steps(edges, PERIOD)
    except ValueError as error:
        print(f"phasegen_post: {error}", file=sys.stderr)
        return 1

    for value in steps:
        print(f"dnl_ps = {value * 1e12:.2f}")
    print(f"nonmonotonic_steps = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
