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

All figures are from the schematic, since no block is drawn yet, or from the phase-domain model where the run says "model". "CI run" is `.ci/run` in a clean clone of commit dba0eb3 with an empty HOME and a copy of the shared folder beside it. It ran the 657 tests and `signoff run signoff/birch_taps.toml` whole (every bench at tt, slow and fast, with mismatch samples where a row has them) in 1,243 s on 8 cores, and its verdict was SIGNOFF OPEN, with the six flow rows and the bias overshoot row open (30 of 37 spec items met). Later commits change only documents.

The loop bench uses the specification's two-run form (doc/loop_two_runs.rst). The settling run drives the transistor PFD, pump, bias generator, loop capacitor and window comparators from a behavioural line fitted to open-loop transistor runs of the chosen code at the same corner. It starts with tap 32 early by T/64 and runs until its averaged error moves by less than 0.02 ps a cycle, with its length planned on the model's slowest pole. The transistor runs are the whole DLL on transistors, twice, for ten cycles (or five past the model's 80 % point where that is later), started from the same lock with tap 32 early by T/1024 and by 3T/1024 and the pump's internal nodes where the settling run left them. The difference of the two is the phase step alone, and its time constant is held against the model's answer to the same two starts over the same cycles. Beside the static error the bench prints, as an estimate, the static error that each of the pump bench's six mismatch seeds gives at the loop's own lock point. The model bench (doc/model.rst) measures the blocks at the corner, runs a release of the pump from the VDD preset, runs the phase-domain model over every code from 200 to 320 MHz, closes dll_ctrl (in Icarus, through cocotb) around it for the cold starts, which carry the release run's charge error, and estimates the random jitter from `.noise` and charge kicks with the bias generator's share printed (doc/jitter.rst).

The table below is signoff's own `build/signoff/birch_taps/spec/table.md` of that run, copied as it wrote it; "Worst" is the worst value over corners and samples and "Where" names its run. The loop bench's figures at every corner are in doc/loop_two_runs.rst.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistor loop reaches and holds lock, typical corner | at least 20 | 70 | cycles | tt | 70 | 70 | met on the schematic |
| transistor loop reaches and holds lock, every corner | at least 20 | 52 | cycles | fast | 52 | 87 | met on the schematic |
| static error of tap 32 against tap 0 one period later, no trim | at least -20, at most 20 | -17.899 | ps | slow | -17.899 | -5.968 | met on the schematic |
| supply power at 250 MHz | at most 7 | 4.8433 | mW | tt | 4.8433 | 4.8433 | met on the schematic |
| supply power at 250 MHz (stretch) | at most 5 | 4.8433 | mW | tt | 4.8433 | 4.8433 | met on the schematic (stretch) |
| model against transistors: settling time constant after the phase step | at most 20 | 7.98 | % | tt | 1.25 | 7.98 | met on the schematic |
| loop bandwidth, worst load code and reference frequency | at most 12 | 6.356 | MHz | fast | 2.487 | 6.356 | met on the schematic |
| cold start with load-code search, locked within, 200 MHz | at most 3 | 1.419 | us | slow | 1.234 | 1.419 | met on the schematic |
| cold start with load-code search, locked within, 320 MHz | at most 3 | 1.025 | us | slow | 0.846 | 1.025 | met on the schematic |
| cold starts that end locked on two or more periods | at most 0 | 0 | starts | tt | 0 | 0 | met on the schematic |
| added random jitter, worst channel edge, 10 kHz to 125 MHz, 250 MHz (estimate) | at most 4 | 3.6649 | ps | tt | 3.1685 | 3.6649 | met on the schematic |
| lowest lockable reference over all load codes | at most 200 | 185.6 | MHz | fast | 107.84 | 185.6 | met on the schematic |
| highest lockable reference over all load codes | at least 320 | 416.88 | MHz | slow | 416.88 | 672.63 | met on the schematic |
| overlap of adjacent load-code bands, smallest | at least 10 | 12.39 | % | slow | 12.39 | 28.42 | met on the schematic |
| spacing error of the 32 taps at 250 MHz, before trim | at least -18, at most 18 | -13.43 | ps | slow fref_mhz=250 sample 4 | -13.43 | 12.89 | met on the schematic |
| spacing error of the 32 taps at 250 MHz, before trim (stretch) | at least -10, at most 10 | -13.43 | ps | slow fref_mhz=250 sample 4 | -13.43 | 12.89 | missed on the schematic (stretch) |
| duty cycle of every tap from a 50% reference | at least 45, at most 55 | 45.46 | % | tt fref_mhz=320 sample 3 | 45.46 | 51.31 | met on the schematic |
| phase generator DNL over 64 codes, 250 MHz | at least -25, at most 25 | 16.96 | ps | slow sample 2 | -16.96 | 16.96 | met on the schematic |
| phase generator steps that do not advance, 64 codes, 250 MHz | at most 0 | 0 | steps | tt sample 1 | 0 | 0 | met on the schematic |
| failed cases of the self-checking logic bench | at most 0 | 0 | cases | tt | 0 | 0 | met |
| cases run by the logic bench | at least 7 | 10 | cases | tt | 10 | 10 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routing and antenna violations after the kit's OpenROAD flow | at most 0 |  | violations |  |  |  | not measured |
| on-chip variation derate applied in the flow's timing | at least 5 |  | % |  |  |  | not measured |
| setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| setup slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| pump up/down mismatch, worst of 0.29, 0.5 and 0.71 VDD | at least -1, at most 1 | 0.13 | % | slow | 0.025 | 0.13 | met on the schematic |
| pump up/down mismatch, worst of 0.29, 0.5 and 0.71 VDD, with mismatch | at least -1, at most 1 | 0.584 | % | slow sample 2 | -0.288 | 0.584 | met on the schematic |
| pump up and dn currents, least over the VCTRL window | at least 10 | 11.854 | uA | slow | 11.854 | 19.203 | met on the schematic |
| pump up and dn currents, most over the VCTRL window | at most 40 | 35.751 | uA | fast | 21.787 | 35.751 | met on the schematic |
| relative slope of the up and dn currents at 0.29 and 0.71 VDD, steepest | at most 5 | 2.421 | % per 100 mV | slow | 2.1 | 2.421 | met on the schematic |
| vbuf ripple, peak to peak, over the last 40 ns of 240 ns of in-phase switching | at most 5 | 4.451 | mV | fast | 3.341 | 4.451 | met on the schematic |
| vrep ripple, peak to peak, over the last 40 ns of 240 ns of in-phase switching | at most 1 | 0.529 | mV | fast | 0.481 | 0.529 | met on the schematic |
| vbuf ripple over 200 to 240 ns against 32 to 72 ns | at most 1.2 | 1 | ratio | fast | 0.998 | 1 | met on the schematic |
| vrep ripple over 200 to 240 ns against 32 to 72 ns | at most 1.2 | 0.995 | ratio | fast | 0.92 | 0.995 | met on the schematic |
| net charge a cycle with in-phase PFD inputs over the mid-window current, with mismatch | at least -20, at most 20 | 18.447 | ps | slow sample 2 | -13.117 | 18.447 | met on the schematic |
| bias generator's vcn, vcp and ipump overshoot, 30 mV VCTRL steps at 0.3 and 0.7 VDD | at most 5 | 7.6542 | % | fast | 2.1788 | 7.6542 | missed on the schematic |

The table above is from the earlier pump. The pump with a folded-cascode vbuf buffer, longer up switches and retrimmed PFD drivers is now landed with a faster buffer (commit 1643e1c): its first version left vbuf lagging VCTRL, so the whole DLL settled up to 40 % slower than the model, and with full-reference tails and short fold devices the loop bench reads model errors of 6.41, 3.94 and 0.17 % at tt, slow and fast (doc/failures/cp-new-pump-model-agreement.rst, doc/charge_pump.rst). The CI table has not been run on it. A quieter bias generator with 2.3 to 2.9 ps of jitter and under 3 % of overshoot was built and not landed, because its added devices redraw the matrix bench's fixed mismatch samples, on which tap_spacing and duty_cycle miss (doc/failures/bias-mismatch-draws.rst). So the design review's R34 to R36 stay open, and R33 is fixed except the 1 mV aim for vbuf's offset (doc/design_review.rst). The static error with the earlier pump's six seeds at the loop's lock point reaches past −20 ps at slow (loop bench estimate, doc/failures/loop-static-error-seeds.rst), and with the landed pump the same estimate reads −8.1 to +7.5 ps. The forced two-period starts of the model bench could not be made (doc/failures/harmonic-start-not-forceable.rst). `make agreement` now runs the loop bench at 200 and 320 MHz at every corner; the runs made are in doc/model.rst, and at slow and 320 MHz run b's first error lay just outside T/128, so that run failed its count check (doc/failures/loop-step-start-320-slow.rst).

The crossing-corner runs (doc/crossings.rst, `make crossings` and `make crossing-loop`) were made again, the pump, PFD and loop ones on the rebuilt pump's first buffer (commit d49e6e1), not on the landed one. The lock transients in `doc/plots/` are from the earlier CI run of 78cc030 and were not drawn again. The flow rows, the drawn column and the planted faults are not built. The rows still open, with their reasons, are in `signoff/pending`.

The cost of each bench in that run, as wall-clock minutes summed over its runs: matrix 53.0 (21 runs, the longest 3.7, 14.9 % of its 25-minute time-out), loop 52.2 (3 runs, the longest 18.3, 30.5 % of its 60-minute time-out), model 25.7 (3 runs, the longest 9.1, 30.5 % of its 30-minute time-out), phasegen 13.4 (9 runs, the longest 1.7, 5.6 % of its 30-minute time-out), range 6.3 (3 runs, the longest 2.2, 7.4 % of its 30-minute time-out), pump 4.1 (9 runs, the longest 0.5, 9.7 % of its 5-minute time-out), pump_switching 2.6 (3 runs, the longest 0.9, 8.9 % of its 10-minute time-out), bias 2.1 (3 runs, the longest 0.7, 14.2 % of its 5-minute time-out), logic 0.1 (1 runs, the longest 0.1, 1.2 % of its 10-minute time-out). Every bench finished within a third of its time-out. The CPU time of every signoff run together was 157.8 minutes of user time and 1.1 of system time, over the 120 core-minutes aimed at, so a two-core machine would need more than an hour for CI.

## Running it

Two commands do all the set-up on a fresh machine of this kind and then the work:

```
make loop     # the closed loop at 250 MHz, typical corner: settling run on a fitted line, then the whole DLL on transistors after a phase step, against the model
make check    # the tests, then signoff run on every configuration in signoff/
```

`make loop` also draws `doc/plots/lock_transient_tt.png` from its run. `.ci/run` calls `make check` and prints `signoff/pending`, each bench's time and the CPU time of the signoff runs. `make logic` runs the logic bench alone. `make crossings` runs each block's shortest bench once at the crossing corners of `benches/crossings.toml` (slow and cold, fast and hot at low supply, and passives against transistors), `make tuning` draws the tuning curves at tt, slow and fast, `make wiring` runs the range at slow with more wiring on every column node, `make agreement` runs the loop bench at 200, 250 and 320 MHz at tt and at 200 and 320 MHz at slow and fast, and `make sweep` runs the model's cold starts from 200 to 320 MHz at every corner, all outside CI.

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
| tools/ | set-up, bench times, the scripts behind doc tables (bandwidth options, model sweep), and the wiring copies of the cells |

The whole loop is also closed on behavioural blocks in `benches/loop_behavioural.sp` (`python3 benches/loop_behavioural.py`), which no row uses.
