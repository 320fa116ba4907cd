# birch-taps

birch-taps is a 32-phase delay-locked loop on IHP SG13G2 that clocks an 8-way time-interleaved SAR ADC at 2 GS/s from a 200 to 320 MHz reference (250 MHz nominal), with a 64-code phase generator for the ADC's skew-calibration channel. It runs from 1.2 V ±5 % over −40 to 125 °C on sg13_lv transistors, rppd resistors and cap_cmim capacitors. Its delay line is a 4 × 8 matrix of current-starved cells tied by an rppd averaging string, launched a quarter cell apart and loaded by a 3-bit code, so that 32 taps come out T/32 apart with every fourth tap clocking one ADC channel. A second rppd string ties the tap buffers' first stages on every node, so that their mismatch is shared along the line too. The bias generator turns VCTRL into the cells' current with a linear, amplifier-regulated V-to-I and a fixed share, and the charge pump takes its reference from the same current, so the loop is self-biased and its bandwidth stays within about two times over codes and references.

```
ref_in ─► refbuf ─┬─► launch ─iclk[3:0]─► 11 × column ─► tapbuf (every node) ─► ph[31:0] ─► ADC, ch k = ph[4k]
                  │     ▲ vcn vcp code[2:0]     ▲              │ ph0, ph32          └─► mux32 ─► phinterp ─► phout
                  │     └──── bias ◄── vctrl ◄──┴── loopcap     ▼                         ▲ phase_code[5:0], phgen_en
                  │            └─ ipump ─► cp (its reference)
                  │                     ▲   ▲            pfd (armed after a ph0 edge)
                  │                     │   └── cp ◄── up, dn ──┘   ▲ pump_en
                  │                     └────► vwin ─► under, over, vmid and vlow for cp
                  ├─► div8 ─► clk_div ─► dll_ctrl ─► code, preset, pump_en, phase_code, status
                  └─► refdet ─► ref_ok ─► dll_ctrl (resets its sequencer)
           ph0 ─► 8 × sampler on taps 4, 8 … 32 ─► tap_q[7:0] ─► dll_ctrl
```

## Results

All figures are from the schematic, since no block is drawn yet, or from the phase-domain model where the run says "model". "CI run" is `.ci/run` in a clean clone of commit c412636 with an empty HOME and a copy of the shared folder beside it. It ran the 677 tests and `signoff run signoff/birch_taps.toml` whole (every bench at tt, slow and fast, with mismatch samples where a row has them) in 1,467 s on 8 cores, and its verdict was SIGNOFF OPEN, with the six flow rows open (35 of 41 spec items met). Later commits change only documents and the README.

The loop bench uses the specification's two-run form (doc/loop_two_runs.rst). The settling run drives the transistor PFD, pump, bias generator, loop capacitor and window comparators from a behavioural line fitted to open-loop transistor runs of the chosen code at the same corner. It starts with tap 32 early by T/64 and runs until its averaged error moves by less than 0.02 ps a cycle, with its length planned on the model's slowest pole. The transistor runs are the whole DLL on transistors, twice, for ten cycles (or five past the model's 80 % point where that is later), started from the same lock with tap 32 early by T/1024 and by 3T/1024 and the pump's internal nodes where the settling run left them. The difference of the two is the phase step alone, and its time constant is held against the model's answer to the same two starts over the same cycles. Beside the static error the bench prints, as an estimate, the static error that each of the pump bench's six mismatch seeds gives at the loop's own lock point. The model bench (doc/model.rst) measures the blocks at the corner, runs a release of the pump from the VDD preset, runs the phase-domain model over every code from 200 to 320 MHz, closes dll_ctrl (in Icarus, through cocotb) around it for the cold starts, which carry the release run's charge error, and estimates the random jitter from `.noise` and charge kicks with the bias generator's share printed (doc/jitter.rst).

The table below is signoff's own `build/signoff/birch_taps/spec/table.md` of that run, copied as it wrote it; "Worst" is the worst value over corners and samples and "Where" names its run. The loop bench's figures at every corner are in doc/loop_two_runs.rst.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistor loop reaches and holds lock, typical corner | at least 20 | 103 | cycles | tt | 103 | 103 | met on the schematic |
| transistor loop reaches and holds lock, every corner | at least 20 | 76 | cycles | fast | 76 | 136 | met on the schematic |
| static error of tap 32 against tap 0 one period later, no trim | at least -20, at most 20 | -3.528 | ps | fast | -3.528 | 2.039 | met on the schematic |
| supply power at 250 MHz | at most 7 | 4.908 | mW | tt | 4.908 | 4.908 | met on the schematic |
| supply power at 250 MHz (stretch) | at most 5 | 4.908 | mW | tt | 4.908 | 4.908 | met on the schematic (stretch) |
| model against transistors: settling time constant after the phase step | at most 20 | 6.41 | % | tt | 0.17 | 6.41 | met on the schematic |
| loop bandwidth, worst load code and reference frequency | at most 12 | 5.224 | MHz | fast | 2.143 | 5.224 | met on the schematic |
| cold start with load-code search, locked within, 200 MHz | at most 3 | 1.459 | us | slow | 1.284 | 1.459 | met on the schematic |
| cold start with load-code search, locked within, 320 MHz | at most 3 | 1.069 | us | slow | 0.856 | 1.069 | met on the schematic |
| cold starts that end locked on two or more periods | at most 0 | 0 | starts | tt | 0 | 0 | met on the schematic |
| added random jitter, worst channel edge, 10 kHz to 125 MHz, 250 MHz (estimate) | at most 4 | 3.6303 | ps | tt | 3.1351 | 3.6303 | met on the schematic |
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
| pump up/down mismatch, worst of 0.29, 0.5 and 0.71 VDD | at least -1, at most 1 | 0.152 | % | slow | 0.026 | 0.152 | met on the schematic |
| pump up/down mismatch, worst of 0.29, 0.5 and 0.71 VDD, with mismatch | at least -1, at most 1 | 0.586 | % | slow sample 2 | -0.301 | 0.586 | met on the schematic |
| pump up and dn currents, least over the VCTRL window | at least 10 | 11.854 | uA | slow | 11.854 | 19.203 | met on the schematic |
| pump up and dn currents, most over the VCTRL window | at most 40 | 35.752 | uA | fast | 21.791 | 35.752 | met on the schematic |
| relative slope of the up and dn currents at 0.29 and 0.71 VDD, steepest | at most 5 | 2.423 | % per 100 mV | slow | 2.1 | 2.423 | met on the schematic |
| vbuf ripple, peak to peak, over the last 40 ns of 240 ns of in-phase switching | at most 5 | 3.575 | mV | fast | 2.511 | 3.575 | met on the schematic |
| vrep ripple, peak to peak, over the last 40 ns of 240 ns of in-phase switching | at most 1 | 0.464 | mV | tt | 0.434 | 0.464 | met on the schematic |
| vbuf ripple over 200 to 240 ns against 32 to 72 ns | at most 1.2 | 1 | ratio | fast | 0.999 | 1 | met on the schematic |
| vrep ripple over 200 to 240 ns against 32 to 72 ns | at most 1.2 | 0.982 | ratio | fast | 0.945 | 0.982 | met on the schematic |
| net charge a cycle with in-phase PFD inputs over the current at that VCTRL, worst of 0.29, 0.33, 0.5 and 0.71 VDD, with mismatch | at least -20, at most 20 | -13.449 | ps | slow sample 1 | -13.449 | 4.298 | met on the schematic |
| spread of the in-phase charge error at 0.29 VDD over the mismatch samples, one sigma | at most 6.7 | 6.2581 | ps | slow, sigma of 6 samples | 6.2581 | 6.2581 | met on the schematic |
| spread of the in-phase charge error at 0.33 VDD over the mismatch samples, one sigma | at most 6.7 | 5.8658 | ps | slow, sigma of 6 samples | 5.8658 | 5.8658 | met on the schematic |
| spread of the in-phase charge error at 0.5 VDD over the mismatch samples, one sigma | at most 6.7 | 3.1566 | ps | slow, sigma of 6 samples | 3.1566 | 3.1566 | met on the schematic |
| spread of the in-phase charge error at 0.71 VDD over the mismatch samples, one sigma | at most 6.7 | 4.5216 | ps | slow, sigma of 6 samples | 4.5216 | 4.5216 | met on the schematic |
| bias generator's vcn, vcp and ipump overshoot, 30 mV VCTRL steps at 0.3 and 0.7 VDD | at most 5 | 4.2351 | % | fast | 2.4019 | 4.2351 | met on the schematic |

The pump has a folded-cascode vbuf buffer with full-reference tails, 0.52 µm up switches and retrimmed PFD drivers (commit 1643e1c, doc/charge_pump.rst). Its rows judge 0.29, 0.33, 0.5 and 0.71 VDD, with σ rows for the in-phase charge error over the six seeds at slow. A first version of the buffer followed VCTRL in up to 285 ns, and the whole DLL then settled up to 40 % slower than the model. An ideal follower in its place showed that the lag was the cause (doc/failures/cp-new-pump-model-agreement.rst). With the pump's six seeds at its own lock point the loop bench estimates a static error within ±8.5 ps at every corner, where the earlier pump reached −39.4 ps at slow. vbuf − VCTRL is within 0.4 mV at 0.29 and 0.33 VDD but reaches −3.4 mV at 0.71 VDD at slow, so R33's 1 mV aim is not met over the whole window. The bias overshoot row is met with 4.24 % at fast on this pump, though the bias generator's vf stays 13 to 23 mV off VCTRL (R35). The jitter estimate of 3.63, 3.40 and 3.14 ps stays over the 3 ps aimed at (R36, doc/jitter.rst). A quieter bias generator was built but is not landed, because its added devices redraw the matrix bench's fixed mismatch samples, on which tap_spacing and duty_cycle miss (doc/failures/bias-mismatch-draws.rst). The forced two-period starts of the model bench could not be made (doc/failures/harmonic-start-not-forceable.rst). `make agreement` runs the loop bench at 200 and 320 MHz at every corner. It was last run on the earlier pump (doc/model.rst), and at slow and 320 MHz run b's first error lay just outside T/128, so that run failed its count check (doc/failures/loop-step-start-320-slow.rst).

The crossing-corner runs (doc/crossings.rst, `make crossings` and `make crossing-loop`) of the pump, PFD, bias generator and closed loop were made again on the landed pump, and the closed loop meets every row at both crossings. The lock transients and the phase-noise plot in `doc/plots/` are drawn from the CI run of commit 5fc9363, whose figures match those of c412636 to the last digit. The flow rows, the drawn column and the planted faults are not built. The rows still open, with their reasons, are in `signoff/pending`.

The cost of each bench in that run, as wall-clock minutes summed over its runs: matrix 55.9 (21 runs, the longest 4.1, 16.3 % of its 25-minute time-out), loop 60.5 (3 runs, the longest 22.1, 36.9 % of its 60-minute time-out), model 26.7 (3 runs, the longest 9.4, 31.5 % of its 30-minute time-out), phasegen 15.9 (9 runs, the longest 1.9, 6.2 % of its 30-minute time-out), pump 14.9 (9 runs, the longest 1.9, 23.4 % of its 8-minute time-out), range 7.2 (3 runs, the longest 2.7, 9.1 % of its 30-minute time-out), pump_switching 2.7 (3 runs, the longest 0.9, 9.4 % of its 10-minute time-out), bias 2.2 (3 runs, the longest 0.7, 14.8 % of its 5-minute time-out), logic 0.2 (1 run, 1.7 % of its 10-minute time-out). The loop bench at slow took 36.9 % of its time-out, over the third aimed at, and the CPU time of every signoff run together was 184.5 minutes of user time and 1.3 of system time, over the 120 core-minutes aimed at. The pump bench's four window points and the loop bench's longer settling run on the new pump added about 25 CPU-minutes, and the cuts tried on the loop, model, matrix and phase generator benches are recorded with the figures they moved in doc/failures/loop-bench-cost.rst and doc/failures/matrix-bench-cost.rst.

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
