# birch-taps

birch-taps is a 32-phase delay-locked loop on IHP SG13G2 that clocks an 8-way time-interleaved SAR ADC at 2 GS/s from a 200 to 320 MHz reference (250 MHz nominal), with a 64-code phase generator for the ADC's skew-calibration channel. It runs from 1.2 V ±5 % over −40 to 125 °C on sg13_lv transistors, rppd resistors and cap_cmim capacitors. Its delay line is a 4 × 8 matrix of current-starved cells tied by an rppd averaging string, launched a quarter cell apart and loaded by a 3-bit code, so that 32 taps come out T/32 apart with every fourth tap clocking one ADC channel. The bias generator turns VCTRL into the cells' current with a linear, amplifier-regulated V-to-I and a fixed share, and the charge pump takes its reference from the same current, so the loop is self-biased and its bandwidth stays within about two times over codes and references.

```
ref_in ─► refbuf ─┬─► launch ─iclk[3:0]─► 11 × column ─► tapbuf (every node) ─► ph[31:0] ─► ADC, ch k = ph[4k]
                  │     ▲ vcn vcp code[2:0]     ▲              │ ph0, ph32          └─► mux32 ─► phinterp ─► phout
                  │     └──── bias ◄── vctrl ◄──┴── loopcap     ▼                         ▲ phase_code[5:0], phgen_en
                  │            └─ ipump ─► cp (its reference)
                  │                     ▲   ▲            pfd (armed after a ph0 edge)
                  │                     │   └── cp ◄── up, dn ──┘   ▲ pump_en
                  │                     └────► vwin ─► under, over, vmid and vlow for cp
                  ├─► div8 ─► clk_div ─► dll_ctrl ─► code, preset, pump_en, phase_code, status
                  └─► refdet ─► ref_ok
           ph0 ─► 8 × sampler on taps 4, 8 … 32 ─► tap_q[7:0] ─► dll_ctrl
```

## Results

All figures are from the schematic, since no block is drawn yet, or from the phase-domain model where the run says "model". "CI run" is `.ci/run` in a clean clone of commit fa5d0ac with an empty HOME and a copy of the shared folder beside it. It ran the 511 tests and `signoff run signoff/birch_taps.toml` whole (every bench at tt, slow and fast, with mismatch samples where a row has them) in 1,572 s on 8 cores, and its verdict was SIGNOFF OPEN. Later commits change only documents, the sweep table script and its tests.

The loop bench uses the specification's two-run form (doc/loop_two_runs.rst). The settling run drives the transistor PFD, pump, loop capacitor and window comparators from a behavioural line fitted to open-loop transistor runs of the chosen code at the same corner. The transistor run is the whole DLL on transistors, started in lock with a T/256 phase step and run until the model says it has settled to a tenth. The model bench (doc/model.rst) measures the blocks at the corner, runs the phase-domain model over every code from 200 to 320 MHz, closes dll_ctrl (in Icarus, through cocotb) around it for the cold starts, and estimates the random jitter from `.noise` and charge kicks (doc/jitter.rst). The last column names the run.

| figure | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| loop.code (search rule at 250 MHz) | | 4 | 1 | 7 | CI, open-loop line runs |
| loop.locked_cycles | ≥ 20 cycles | 37 of 53 | 49 of 73 | 30 of 40 | CI, settling run |
| loop.static_error_ps | ±20 ps | 6.5 ps | 11.4 ps | −5.3 ps | CI, settling run |
| loop.tr_static_error_ps (own fit, R25) | | −0.4 ps | 1.2 ps | −8.4 ps | CI, transistor run |
| loop.tr_count_ok, tr_correction_ok | 1 and 1 | 1, 1 | 1, 1 | 1, 1 | CI, transistor run |
| loop.tr_tau_cycles, model_tau_cycles | | 3.62, 3.48 cycles | 6.96, 6.32 cycles | 1.63, 1.67 cycles | CI, transistor run and model |
| loop.model_error_pct | ≤ 20 % | 4.1 % | 9.1 % | 2.8 % | CI, transistor run and model |
| loop.power_mw | ≤ 7 mW (stretch 5 mW) | 3.07 mW | 2.44 mW | 3.86 mW | CI, transistor run |
| loop.first_pulse_dn | dn first | dn | dn | dn | CI, settling run |
| loop.reset_overlap_ns | 0.3 to 0.6 ns (plan) | 0.43 ns | 0.55 ns | 0.34 ns | CI, transistor run |
| loop.pump_mismatch_pct | ±1 % (plan), at the lock point | −0.008 % | 0.015 % | −0.011 % | CI, transistor run's lock point |
| model.bandwidth_max_mhz | ≤ 12 MHz | 23.4 MHz, not met | 12.4 MHz, not met | 34.2 MHz, not met | CI, model |
| model.lock_time_200_us, worst of 4 seeds | ≤ 3 µs | 1.28 µs | 1.38 µs | 1.23 µs | CI, model with dll_ctrl |
| model.lock_time_320_us, worst of 4 seeds | ≤ 3 µs | 0.85 µs | 1.10 µs | 0.82 µs | CI, model with dll_ctrl |
| model.harmonic_locks, over 10 starts (2 forced onto two periods) | 0 | 0 | 0 | 0 | CI, model with dll_ctrl |
| model.jitter_rms_ps, worst channel edge (tap 28) | ≤ 4 ps | 2.65 ps | 2.96 ps | 3.03 ps | CI, model (estimate) |
| logic.failures, cases, unknown_outputs | 0, ≥ 7, 0 | 0, 10, 0 | | | CI, dll_ctrl in Icarus around the model (tt parameters) |
| range.f_lo_mhz | ≤ 200 MHz | 128.6 MHz | 104.5 MHz | 171.7 MHz | CI |
| range.f_hi_mhz | ≥ 320 MHz | 459.5 MHz | 341.3 MHz | 612.5 MHz | CI |
| range.overlap_min_pct | ≥ 10 % | 78.0 % | 48.8 % | 93.8 % | CI |
| matrix.spacing_err_ps, 250 MHz, 6 samples | ±18 ps (stretch ±10 ps) | | −17.8 to +20.1 ps, not met | | CI |
| matrix.duty_pct, 250 and 320 MHz, 3 samples | 45 to 55 % | 48.1 to 52.5 % | 47.9 to 54.2 % | 48.1 to 51.8 % | CI |
| phasegen.dnl_ps, 3 samples | ±25 ps | −12.5 to +10.5 ps | −17.0 to +17.0 ps | −8.5 to +9.8 ps | CI |
| phasegen.nonmonotonic_steps, 3 samples | 0 | 0 | 0 | 0 | CI |
| pump.mismatch_pct over 0.29 to 0.71 VDD (own row) | ±1 % | −0.014 % | −0.027 %, and −0.44 to +0.35 % over 6 samples | −0.014 % | CI |
| pump.icp_min_ua, icp_max_ua (own rows) | 10 to 40 uA | 20.3 to 20.9 uA | 16.5 to 16.9 uA | 25.0 to 26.0 uA | CI |
| pump.slope_pct at the window edges (own row) | ≤ 5 % per 100 mV | 1.5 | 2.4 | 1.6 | CI |
| pump.charge_error_ps, 6 samples (own row) | ±20 ps | | −16.4 to +11.7 ps | | CI |
| pump_switching.vbuf_ripple_mv, vrep_ripple_mv (own rows) | ≤ 5 mV, ≤ 1 mV | 3.93, 0.16 mV | 3.43, 0.19 mV | 4.61, 0.17 mV | CI |
| pump_switching growth, vbuf and vrep (own rows) | ≤ 1.2 | 1.00, 0.91 | 1.00, 0.86 | 1.00, 0.97 | CI |

The loop's bandwidth is not met (doc/failures/loop-bandwidth.rst, R21): the loop gain follows the line's slope, which is steepest at the bottom of the window, and the model puts the worst point at a low code locked near the ``under`` trip point. The transistor run's own static error differs from the settling run's by 3 to 10 ps, both inside the limit (R25). The lock transients are in `doc/plots/lock_transient_tt.png`, `_slow.png` and `_fast.png`, drawn by `doc/plots/lock_transient.py` from the CI run's loop folders, with the model's answer to the same phase step. The phase noise by source is in `doc/plots/phase_noise_tt.png`. A cold start every 5 MHz from 200 to 320 MHz at every corner (`make sweep`) is in doc/sweep.rst.

CI's bench times (wall clock, each run on a core of its own) add up to 192 minutes: matrix 67.0 (21 runs), loop 41.4 (three runs of 13 to 16 CPU-minutes), model 33.3 (three runs of 10 to 12), phasegen 29.6, range 11.7, pump 4.0, pump_switching 4.4 and logic 0.4. The CPU time of the signoff runs, which counts the bench scripts, Icarus and signoff besides ngspice, was 189.6 minutes of user time and 1.5 of system time, under the 200 core-minutes that a 2-core CI machine allows, and the whole `.ci/run` took 26.2 minutes. The margin is thin. The run of 66a77f2 before the last cuts gave 199.3 minutes, and the model bench's line points and the jitter's kick run (4 to 6 and 4 CPU-minutes a corner) are the places left to look.

The tuning curves (`make tuning`, doc/tuning.rst) and the crossing-corner runs of every block bench (`make crossings`, doc/crossings.rst) were made once outside CI. At the crossings every row-level figure is met, and the PFD and window comparators draw more than their shares of the power plan (R22). The flow rows, the drawn column and the planted faults are not built. The rows still open, with their reasons, are in `signoff/pending`, and `doc/design_review.rst` keeps the review findings with the run that covers each one.

## Running it

Two commands do all the set-up on a fresh machine of this kind and then the work:

```
make loop     # the closed loop at 250 MHz, typical corner: settling run on a fitted line, then the whole DLL on transistors after a phase step, against the model
make check    # the tests, then signoff run on every configuration in signoff/
```

`make loop` also draws `doc/plots/lock_transient_tt.png` from its run. `.ci/run` calls `make check` and prints `signoff/pending`, each bench's time and the CPU time of the signoff runs. `make logic` runs the logic bench alone. `make crossings` runs each block's shortest bench once at the crossing corners of `benches/crossings.toml` (slow and cold, fast and hot at low supply, and passives against transistors), `make tuning` draws the tuning curves at tt, slow and fast, and `make sweep` runs the model's cold starts from 200 to 320 MHz at every corner, all outside CI.

The loop and model benches run at 250 MHz. To run one by hand at another reference in the window, set `BIRCH_FREF_MHZ` (for example `BIRCH_FREF_MHZ=200 signoff sim signoff/birch_taps.toml loop --corner tt`), as doc/loop_two_runs.rst describes.

The project needs these tools, all present on this kind of machine: ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog (installed from the system's packages by the set-up step when missing), Python 3 with NumPy (SciPy, cocotb, pytest and Matplotlib are installed by the set-up step), and `signoff`, the project's sign-off command (`signoff help`). The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Where things are

| folder | contents |
|---|---|
| cells/ | the fourteen leaf cells, one hand-written subcircuit a file |
| top/ | the matrix, the phase generator and the whole DLL, built only from leaves (and kit buffers as input-stage dummies) |
| benches/ | ngspice decks, the loop and model bench scripts, the block characterisation, the jitter estimate, the deck and run pieces they share, and the measurement code |
| model/ | the phase-domain model: parameters, line, cycle-by-cycle loop, linearised loop and bandwidth, search rule, jitter |
| rtl/, tb/ | dll_ctrl in SystemVerilog, and its cocotb bench around the model with the Icarus reset test |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of every measurement, with their inputs in tests/cases |
| doc/ | the design review table, the control logic, the model, characterisation and jitter notes, design-failure notes, plots |
| tools/ | set-up, bench times, and the scripts behind doc tables (bandwidth options, model sweep) |

The whole loop is also closed on behavioural blocks in `benches/loop_behavioural.sp` (`python3 benches/loop_behavioural.py`), which no row uses.
