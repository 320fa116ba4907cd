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

All figures are from the schematic, since no block is drawn yet. "CI run" is `.ci/run` in a clean clone of commit 61324b2 with an empty HOME, which ran `signoff run signoff/birch_taps.toml` whole (tests, then every bench at tt, slow and fast, mismatch samples where a row has them). Its verdict was SIGNOFF FAIL for one reason only: duty_cycle, still listed in `signoff/pending`, was met. That row came off the list in d00d7a7, whose own clean-clone `.ci/run` passed (305 tests, SIGNOFF OPEN, 2,961 s on 8 cores, 376 CPU-minutes of signoff runs) with the same figures, since the seeds are fixed. Later commits change only documents.

| figure | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| loop.locked_cycles | ≥ 20 cycles | 45 of 60 | 39 of 63 | 51 of 60 | CI run |
| loop.static_error_ps | ±20 ps | 1.3 ps | 10.2 ps | −11.1 ps | CI run |
| loop.power_mw | ≤ 7 mW (stretch 5 mW) | 3.05 mW | 2.44 mW | 3.84 mW | CI run |
| loop.first_pulse_dn | dn first | dn | dn | dn | CI run |
| loop.reset_overlap_ns | 0.3 to 0.6 ns (plan) | 0.44 ns | 0.56 ns | 0.34 ns | CI run |
| loop.pump_mismatch_pct | ±1 % (plan), at the lock point | −0.009 % | 0.015 % | −0.011 % | CI run |
| loop.beta_fit, bandwidth_fit_mhz | bandwidth ≤ 12 MHz | 0.163, 6.5 MHz | 0.090, 3.6 MHz | 0.317, 12.6 MHz | CI run |
| range.f_lo_mhz | ≤ 200 MHz | 128.5 MHz | 104.5 MHz | 171.7 MHz | CI run |
| range.f_hi_mhz | ≥ 320 MHz | 459.9 MHz | 343.1 MHz | 611.7 MHz | CI run |
| range.overlap_min_pct | ≥ 10 % | 77.7 % | 48.4 % | 92.9 % | CI run |
| matrix.spacing_err_ps, 250 MHz, 6 samples | ±18 ps (stretch ±10 ps) | | −17.4 to +19.8 ps, not met | | CI run |
| matrix.duty_pct, 250 and 320 MHz, 3 samples | 45 to 55 % | 48.1 to 52.5 % | 50.4 to 54.2 % | 47.9 to 51.6 % | CI run |
| phasegen.dnl_ps, 3 samples | ±25 ps | −12.5 to +10.5 ps | −17.0 to +17.0 ps | −8.5 to +9.8 ps | CI run |
| phasegen.nonmonotonic_steps, 3 samples | 0 | 0 | 0 | 0 | CI run |
| pump.mismatch_pct over 0.29 to 0.71 VDD (own row) | ±1 % | −0.014 % | −0.027 %, and −0.44 to +0.35 % over 6 samples | −0.014 % | CI run |
| pump.icp_min_ua, icp_max_ua (own rows) | 10 to 40 uA | 20.3 to 20.9 uA | 16.5 to 16.9 uA | 25.0 to 26.0 uA | CI run |
| pump.slope_pct at the window edges (own row) | ≤ 5 % per 100 mV | 1.5 | 2.4 | 1.6 | CI run |
| pump.charge_error_ps, 6 samples (own row) | ±20 ps | | −16.4 to +11.7 ps | | CI run |
| pump_switching.vbuf_ripple_mv, vrep_ripple_mv (own rows) | ≤ 5 mV, ≤ 1 mV | 3.93, 0.16 mV | 3.43, 0.19 mV | 4.61, 0.17 mV | CI run |
| pump_switching growth, vbuf and vrep (own rows) | ≤ 1.2 | 1.00, 0.91 | 1.00, 0.86 | 1.00, 0.97 | CI run |

The closed loop runs at 250 MHz from the preset code and a VCTRL that puts tap 32 about T/16 early, after three periods of clocking with pump_en low. The loop bench picks the code by the search rule (codes 4, 1 and 7 at tt, slow and fast) and runs until the start step has fallen to 1 % before its 20 averaged cycles. The fitted figures come from the settling of each run. The bandwidth row itself belongs to the model, which is not built yet, but note that the fast corner's fitted 12.6 MHz is above its limit. The lock transients are in `doc/plots/lock_transient_tt.png`, `_slow.png` and `_fast.png`, drawn by `doc/plots/lock_transient.py` from the CI run's loop folders.

A full loop run takes 36 to 41 CPU-minutes a corner (1,811 to 1,945 s for the closed-loop deck alone), more than the 30 minutes above which the specification asks for its two-run form. That form is not built yet, so each figure above comes from one full run. In the CI run the runs' wall times add up to 376 minutes (loop 117, matrix 151, range 63, phasegen 33, pump 12), each run on a core of its own, so CI's ngspice CPU time is about 376 core-minutes against an aim of 200, and the run took 52 minutes on 8 cores. The second run printed its CPU total as 376 minutes of user time.

The model rows (bandwidth, cold start, harmonic locks, jitter, model agreement), the logic and flow rows, the drawn column and the planted faults are not built. The one-time runs at the crossing corners (`make crossings`) and the tuning-curve plot were not made. The rows still open, with their reasons, are in `signoff/pending`, and `doc/design_review.rst` keeps the review findings with the run that covers each one.

## Running it

Two commands do all the set-up on a fresh machine of this kind and then the work:

```
make loop     # the closed loop at 250 MHz, typical corner, every analog block as transistors; prints its figures
make check    # the tests, then signoff run on every configuration in signoff/
```

`make loop` also draws `doc/plots/lock_transient_tt.png` from its run. `.ci/run` calls `make check` and prints `signoff/pending`, each bench's time and the CPU time of the signoff runs. `make crossings` runs each block's shortest bench once at the crossing corners of `benches/crossings.toml` (slow and cold, fast and hot at low supply, and passives against transistors), outside CI.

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
