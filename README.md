# birch-taps

birch-taps is a 32-phase delay-locked loop on IHP SG13G2 that clocks an 8-way time-interleaved SAR ADC at 2 GS/s from a 200 to 320 MHz reference (250 MHz nominal), with a 64-code phase generator for the ADC's skew-calibration channel. It runs from 1.2 V ±5 % over −40 to 125 °C on sg13_lv transistors, rppd resistors and cap_cmim capacitors. Its delay line is a 4 × 8 matrix of current-starved cells tied by an rppd averaging string, launched a quarter cell apart and loaded by a 3-bit code, so that 32 taps come out T/32 apart with every fourth tap clocking one ADC channel.

```
ref_in ─► refbuf ─┬─► launch ─iclk[3:0]─► 11 × column ─► tapbuf (every node) ─► ph[31:0] ─► ADC, ch k = ph[4k]
                  │     ▲ vcn vcp code[2:0]     ▲              │ ph0, ph32          └─► mux32 ─► phinterp ─► phout
                  │     └──── bias ◄── vctrl ◄──┴── loopcap     ▼                         ▲ phase_code[5:0], phgen_en
                  │                     ▲   ▲            pfd (armed after a ph0 edge)
                  │                     │   └── cp ◄── up, dn ──┘   ▲ pump_en
                  │                     └────► vwin ─► under, over, vmid and vlow for cp
                  ├─► div8 ─► clk_div ─► dll_ctrl ─► code, preset, pump_en, phase_code, status
                  └─► refdet ─► ref_ok
           ph0 ─► 8 × sampler on taps 4, 8 … 32 ─► tap_q[7:0] ─► dll_ctrl
```

## Results

All figures are from the schematic, since no block is drawn yet. "CI run" is `.ci/run` in a clean clone of commit 1910879 with an empty HOME and a copy of the shared folder beside it. It ran the 359 tests and `signoff run signoff/birch_taps.toml` whole (every bench at tt, slow and fast, with mismatch samples where a row has them) in 1,467 s on 8 cores, and its verdict was SIGNOFF OPEN. A clean-clone run of 8d15fd9, whose benches are those of the current code (it only merged two copies of the matrix search's Newton start and of the loop bench's reference source), gave the same figures, SIGNOFF OPEN, in 1,538 s. Later commits change only documents.

The loop bench uses the specification's two-run form (doc/loop_two_runs.rst). The settling run drives the transistor PFD, pump, loop capacitor and window comparators from a behavioural line fitted to open-loop transistor runs of the chosen code at the same corner. The transistor run is the whole DLL on transistors for ten cycles, started in lock. The last column names the run.

| figure | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| loop.code (search rule at 250 MHz) | | 4 | 1 | 7 | CI, open-loop line runs |
| loop.locked_cycles | ≥ 20 cycles | 37 of 53 | 49 of 73 | 30 of 40 | CI, settling run |
| loop.static_error_ps | ±20 ps | 6.5 ps | 11.4 ps | −5.3 ps | CI, settling run |
| loop.beta_fit, bandwidth_fit_mhz | bandwidth ≤ 12 MHz (model row) | 0.123, 4.9 MHz | 0.077, 3.1 MHz | 0.210, 8.3 MHz | CI, settling run (no bias lag, R24) |
| loop.tr_count_ok, tr_correction_ok | 1 and 1 | 1, 1 | 1, 1 | 1, 1 | CI, transistor run |
| loop.tr_locked_cycles | 10 of 10 | 10 | 10 | 10 | CI, transistor run |
| loop.tr_static_error_ps (agrees within 5 ps) | | 7.1 ps | 12.1 ps | −5.5 ps | CI, transistor run |
| loop.power_mw | ≤ 7 mW (stretch 5 mW) | 3.07 mW | 2.46 mW | 3.86 mW | CI, transistor run |
| loop.first_pulse_dn | dn first | dn | dn | dn | CI, settling run |
| loop.reset_overlap_ns | 0.3 to 0.6 ns (plan) | 0.43 ns | 0.55 ns | 0.35 ns | CI, transistor run |
| loop.pump_mismatch_pct | ±1 % (plan), at the lock point | −0.008 % | 0.015 % | −0.011 % | CI, transistor run's lock point |
| range.f_lo_mhz | ≤ 200 MHz | 128.4 MHz | 104.4 MHz | 171.8 MHz | CI |
| range.f_hi_mhz | ≥ 320 MHz | 460.5 MHz | 342.9 MHz | 613.8 MHz | CI |
| range.overlap_min_pct | ≥ 10 % | 77.4 % | 48.1 % | 93.5 % | CI |
| matrix.spacing_err_ps, 250 MHz, 6 samples | ±18 ps (stretch ±10 ps) | | −17.8 to +20.2 ps, not met | | CI |
| matrix.duty_pct, 250 and 320 MHz, 3 samples | 45 to 55 % | 48.1 to 52.5 % | 47.9 to 54.2 % | 48.1 to 51.8 % | CI |
| phasegen.dnl_ps, 3 samples | ±25 ps | −12.5 to +10.5 ps | −17.0 to +17.0 ps | −8.5 to +9.8 ps | CI |
| phasegen.nonmonotonic_steps, 3 samples | 0 | 0 | 0 | 0 | CI |
| pump.mismatch_pct over 0.29 to 0.71 VDD (own row) | ±1 % | −0.014 % | −0.027 %, and −0.44 to +0.35 % over 6 samples | −0.014 % | CI |
| pump.icp_min_ua, icp_max_ua (own rows) | 10 to 40 uA | 20.3 to 20.9 uA | 16.5 to 16.9 uA | 25.0 to 26.0 uA | CI |
| pump.slope_pct at the window edges (own row) | ≤ 5 % per 100 mV | 1.5 | 2.4 | 1.6 | CI |
| pump.charge_error_ps, 6 samples (own row) | ±20 ps | | −16.4 to +11.7 ps | | CI |
| pump_switching.vbuf_ripple_mv, vrep_ripple_mv (own rows) | ≤ 5 mV, ≤ 1 mV | 3.93, 0.16 mV | 3.43, 0.19 mV | 4.61, 0.17 mV | CI |
| pump_switching growth, vbuf and vrep (own rows) | ≤ 1.2 | 1.00, 0.91 | 1.00, 0.86 | 1.00, 0.97 | CI |

The loop bench picks the code by the search rule, fits the chosen code's line at three VCTRL points, and starts the settling run with tap 32 about T/16 early after three periods of clocking with pump_en low. The settling run goes on until the start step has fallen to 1 %, plus 20 averaged cycles. The transistor run starts at the settling run's lock point, offset by T/256 so that the sign of the correction can be read, and the bench fails if a count or a sign is wrong. The static error comes from the settling run, and the transistor run's own estimate agrees with it within 1 ps at every corner. The lock transients are in `doc/plots/lock_transient_tt.png`, `_slow.png` and `_fast.png`, drawn by `doc/plots/lock_transient.py` from the loop run folders of doc/loop_two_runs.rst. The settling run's line follows VCTRL without the bias generator's lag, so its fitted bandwidth is lower than the whole DLL's (12.6 MHz at fast in the earlier whole-DLL run, R21 and R24). The bandwidth row belongs to the model.

CI's bench times (wall clock, each run on a core of its own) add up to 181 minutes: loop 35.5 (three runs of 11 to 12 CPU-minutes), matrix 78.2 (21 runs), phasegen 28.9, range 29.6, pump 4.9 and pump_switching 4.9. The CPU time of the signoff runs was 178 minutes of user time and 1.2 of system time, under the 200 core-minutes that a 2-core CI machine allows, and the whole `.ci/run` took 24.5 minutes. The runs of dbd7da0 and 8d15fd9 gave the same figures with 189 and 188 minutes of user time and took 25.6 minutes each, so the margin under 200 core-minutes is only 5 to 10 %. Before this the whole-DLL loop runs and the single-transient matrix search made 376 core-minutes.

The tuning curves (`make tuning`, doc/tuning.rst) and the crossing-corner runs of every block bench (`make crossings`, doc/crossings.rst) were made once outside CI. At the crossings every row-level figure is met, and the PFD and window comparators draw more than their shares of the power plan (R22). The model rows (bandwidth, cold start, harmonic locks, jitter, model agreement), the logic and flow rows, the drawn column and the planted faults are not built. The rows still open, with their reasons, are in `signoff/pending`, and `doc/design_review.rst` keeps the review findings with the run that covers each one.

## Running it

Two commands do all the set-up on a fresh machine of this kind and then the work:

```
make loop     # the closed loop at 250 MHz, typical corner: settling run on a fitted line, then ten cycles of the whole DLL on transistors
make check    # the tests, then signoff run on every configuration in signoff/
```

`make loop` also draws `doc/plots/lock_transient_tt.png` from its run. `.ci/run` calls `make check` and prints `signoff/pending`, each bench's time and the CPU time of the signoff runs. `make crossings` runs each block's shortest bench once at the crossing corners of `benches/crossings.toml` (slow and cold, fast and hot at low supply, and passives against transistors), and `make tuning` draws the tuning curves at tt, slow and fast, both outside CI.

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
