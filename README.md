# birch-taps

birch-taps is a 32-phase delay-locked loop on IHP SG13G2 that clocks an 8-way time-interleaved SAR ADC at 2 GS/s from a 200 to 320 MHz reference (250 MHz nominal), with a 64-code phase generator for the ADC's skew-calibration channel. It runs from 1.2 V ±5 % over −40 to 125 °C on sg13_lv transistors, rppd resistors and cap_cmim capacitors. Its delay line is a 4 × 8 matrix of current-starved cells tied by an rppd averaging string, launched a quarter cell apart and loaded by a 3-bit code, so that 32 taps come out T/32 apart with every fourth tap clocking one ADC channel.

```
ref_in ─► refbuf ─┬─► launch ─iclk[3:0]─► 11 × column ─► tapbuf (every node) ─► ph[31:0] ─► ADC, ch k = ph[4k]
                  │     ▲ vcn vcp code[2:0]     ▲              │ ph0, ph32          └─► mux32 ─► phinterp ─► phout
                  │     └──── bias ◄── vctrl ◄──┴── loopcap     ▼                         ▲ phase_code[5:0], phgen_en
                  │                     ▲   ▲            pfd (armed after a ph0 edge)
                  │                     │   └── cp ◄── up, dn ──┘   ▲ pump_en
                  │                     └────► vwin ─► under, over, vmid and vlow for cp
                  ├─► div8 ─► clk_div ─► dll_ctrl (not built yet) ─► code, preset, pump_en, phase_code, status
                  └─► refdet ─► ref_ok
           ph0 ─► 8 × sampler on taps 4, 8 … 32 ─► tap_q[7:0] ─► dll_ctrl
```

## Results

All figures are from the schematic (no block is drawn yet). "Loop run" is `signoff sim signoff/birch_taps.toml loop --corner tt` on these cells, which `make loop` repeats. "CI run" is `.ci/run` in a clean clone of the same cells, stopped before its loop and phase-generator runs finished.

| figure | limit | value | corner | source | run |
|---|---|---|---|---|---|
| loop.locked_cycles | ≥ 20 cycles | 39 of 54 (40 at fast, 0 at slow) | tt | schematic, closed loop | loop run |
| loop.static_error_ps | ±20 ps | 10.1 ps (7.2 ps at fast, −377 ps at slow) | tt | schematic, closed loop | loop run |
| loop.power_mw | ≤ 7 mW (stretch 5 mW) | 2.36 mW | tt | schematic, closed loop | loop run |
| loop.first_pulse_dn | dn first | dn | tt | schematic, closed loop | loop run |
| loop.reset_overlap_ns | 0.3 to 0.6 ns (plan) | 0.43 ns | tt | schematic, closed loop | loop run |
| loop.pump_mismatch_pct | ±1 % (plan) | −0.02 % (DC, at the lock point) | tt | schematic, pump | loop run |
| range.f_lo_mhz | ≤ 200 MHz | 129 / 99 / 179 MHz | tt / slow / fast | schematic | CI run |
| range.f_hi_mhz | ≥ 320 MHz | 563 / 414 / 756 MHz | tt / slow / fast | schematic | CI run |
| range.overlap_min_pct | ≥ 10 % | 36 / 21 / 45 % | tt / slow / fast | schematic | CI run |
| matrix.spacing_err_ps | ±18 ps (stretch ±10 ps) | −30.0 to +37.5 ps, not met | slow, 250 MHz, mismatch | schematic | CI run |
| matrix.duty_pct | 45 to 55 % | 53.2 to 55.8 %, not met | slow, 250 MHz, mismatch | schematic | CI run |
| phasegen.dnl_ps | ±25 ps | −10.2 to +10.7 ps | slow, 3 mismatch samples | schematic | phasegen bench by hand |
| phasegen.nonmonotonic_steps | 0 | 0 | tt, slow, fast | schematic | phasegen bench by hand |

At the slow corner the loop bench starts the closed loop 1.7 ns early and does not lock (doc/failures/loop-line-from-rest.rst). The fast-corner loop figures come from the same loop run at that corner. `doc/plots/lock_transient.png` is drawn from the tt loop run. The model rows (bandwidth, cold start, harmonic locks, jitter, model agreement), the logic and flow rows, the drawn column and the planted faults are not built.

The rows still open, with their reasons, are in `signoff/pending`, and `doc/design_review.rst` keeps the review findings with the run that covers each one.

## Running it

Two commands do all the set-up on a fresh machine of this kind and then the work:

```
make loop     # the closed loop at 250 MHz, typical corner, every analog block as transistors; prints its figures
make check    # the tests, then signoff run on every configuration in signoff/
```

`make loop` also draws `doc/plots/lock_transient.png` from its run. `.ci/run` calls `make check` and prints `signoff/pending`.

The project needs these tools, all present on this kind of machine: ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy (pytest and Matplotlib are installed by the set-up step), and `signoff`, the project's sign-off command (`signoff help`). The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Where things are

| folder | contents |
|---|---|
| cells/ | the fourteen leaf cells, one hand-written subcircuit a file |
| top/ | the matrix, the phase generator and the whole DLL, built only from leaves (and kit buffers as input-stage dummies) |
| benches/ | ngspice decks, the loop bench script and the measurement code |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of every measurement, with their inputs in tests/cases |
| doc/ | the design review table, the control-logic rules, design-failure notes, plots |

The whole loop is also closed on behavioural blocks in `benches/loop_behavioural.sp` (`python3 benches/loop_behavioural.py`), which no row uses.
