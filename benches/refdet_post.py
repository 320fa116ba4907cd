"""ref_ok at power-up, while clk_div runs and after it stops, from the refdet bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, mean_power, read_table  # noqa: E402


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(run / "refdet_tran.txt")
    t = table["time"]
    half = 0.5 * vdd

    fall_worst, rise_worst, drops, low_at_start = 0.0, 0.0, 0, 1
    for unit in ("1", "2"):
        clock = crossings(t, table[f"v(clk{unit})"], half, "rise")
        ok = table[f"v(ok{unit})"]
        if len(clock) < 2:
            raise MeasureError(f"clk_div of unit {unit} has no edges")
        if ok[0] > half:
            low_at_start = 0
        rises = crossings(t, ok, half, "rise")
        falls = crossings(t, ok, half, "fall")
        if len(rises) == 0:
            raise MeasureError(f"ref_ok of unit {unit} never rises")
        late = falls[falls > clock[-1]]
        if len(late) == 0:
            raise MeasureError(f"ref_ok of unit {unit} stays high after clk_div stops")
        drops += int(np.count_nonzero((falls > rises[0]) & (falls < clock[-1])))
        rise_worst = max(rise_worst, rises[0] - clock[0])
        fall_worst = max(fall_worst, late[0] - clock[-1])

    print(f"ref_ok_fall_ns = {1e9 * fall_worst:.1f}")
    print(f"ref_ok_rise_ns = {1e9 * rise_worst:.1f}")
    print(f"ref_ok_drops_while_running = {drops}")
    print(f"ref_ok_low_at_start = {low_at_start}")

    # lowest hold voltage of the 25 MHz unit over its last ten cycles, against the inverter trip
    clock = crossings(t, table["v(clk1)"], half, "rise")
    running = (t > clock[-11]) & (t < clock[-1])
    print(f"hold_min_frac = {np.min(table['v(x1.hold)'][running]) / vdd:.3f}")

    # 31.25 MHz unit over its last 20 running cycles
    clock = crossings(t, table["v(clk2)"], half, "rise")
    power = mean_power(t, table["i(vdd2)"], vdd, clock[-21], clock[-1])
    print(f"refdet_power_uw = {1e6 * power:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"refdet_post: {error}", file=sys.stderr)
        sys.exit(1)
