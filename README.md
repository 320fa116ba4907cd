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

All figures are from the schematic, since no block is drawn yet, or from the phase-domain model where the run says "model". "CI run" is `.ci/run` in a clean clone of commit 78cc030 with an empty HOME and a copy of the shared folder beside it. It ran the 590 tests and `signoff run signoff/birch_taps.toml` whole (every bench at tt, slow and fast, with mismatch samples where a row has them) in 1,675 s on 8 cores, and its verdict was SIGNOFF OPEN, with the six flow rows open (30 of 36 spec items met). Later commits change only documents and one code comment.

The loop bench uses the specification's two-run form (doc/loop_two_runs.rst). The settling run drives the transistor PFD, pump, bias generator, loop capacitor and window comparators from a behavioural line fitted to open-loop transistor runs of the chosen code at the same corner, until its averaged error moves by less than 0.02 ps a cycle. The transistor runs are the whole DLL on transistors, twice, started from the same lock with tap 32 early by T/1024 and by 3T/1024 and the pump's internal nodes where the settling run left them; the difference of the two is the phase step alone, and its time constant is held against the model's answer to the same two starts. The model charges the whole VCTRL node that the pump charges. The model bench (doc/model.rst) measures the blocks at the corner, runs the phase-domain model over every code from 200 to 320 MHz, closes dll_ctrl (in Icarus, through cocotb) around it for the cold starts, and estimates the random jitter from `.noise` and charge kicks (doc/jitter.rst). The last column names the run.

The table below is signoff's own `build/signoff/birch_taps/spec/table.md` of that run, copied as it wrote it; "Worst" is the worst value over corners and samples and "Where" names its run. The loop bench's figures at every corner are in doc/loop_two_runs.rst, and the model's bandwidth, least β and peaking at every corner in doc/failures/loop-bandwidth.rst.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistor loop reaches and holds lock, typical corner | at least 20 | 93 | cycles | tt | 93 | 93 | met on the schematic |
| transistor loop reaches and holds lock, every corner | at least 20 | 72 | cycles | fast | 72 | 113 | met on the schematic |
| static error of tap 32 against tap 0 one period later, no trim | at least -20, at most 20 | -17.812 | ps | slow | -17.812 | -5.843 | met on the schematic |
| supply power at 250 MHz | at most 7 | 4.8226 | mW | tt | 4.8226 | 4.8226 | met on the schematic |
| supply power at 250 MHz (stretch) | at most 5 | 4.8226 | mW | tt | 4.8226 | 4.8226 | met on the schematic (stretch) |
| model against transistors: settling time constant after the phase step | at most 20 | 14.25 | % | tt | 8.11 | 14.25 | met on the schematic |
| loop bandwidth, worst load code and reference frequency | at most 12 | 6.323 | MHz | fast | 2.459 | 6.323 | met on the schematic |
| cold start with load-code search, locked within, 200 MHz | at most 3 | 1.419 | us | slow | 1.259 | 1.419 | met on the schematic |
| cold start with load-code search, locked within, 320 MHz | at most 3 | 1.028 | us | slow | 0.834 | 1.028 | met on the schematic |
| cold starts that end locked on two or more periods | at most 0 | 0 | starts | tt | 0 | 0 | met on the schematic |
| added random jitter, worst channel edge, 10 kHz to 125 MHz, 250 MHz (estimate) | at most 4 | 3.6653 | ps | tt | 3.1689 | 3.6653 | met on the schematic |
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

The forced two-period starts of the model bench could not be made: the codes that lock at 200 and 320 MHz are shorter than two periods at every VCTRL on the self-biased line, so those starts ran on as cold starts, and dll_ctrl's harmonic check is shown only by the logic bench (doc/failures/harmonic-start-not-forceable.rst). The tuning curves' slope near the bottom of the window is 2.2 to 2.8 times that near the top, above the aim of two (doc/failures/tuning-slope-ratio.rst). The pump's replica follows a 30 mV step of VCTRL to 1 mV in 57 to 82 ns, not the 40 ns aimed at (doc/failures/cp-self-biased-follow.rst). At 200, 250 and 320 MHz at tt the model's time constant is within 10.66, 14.25 and 18.05 % of the whole DLL's, inside the 20 % that the model_agreement row sets at 250 MHz (doc/model.rst, `make agreement`). The settling run's static error is the whole loop's, settled; the transistor runs' own, read from runs that have not settled, lies 1.0 to 3.2 ps beyond it, and at slow outside ±20 ps (−20.99 ps, R25).

The lock transients are in `doc/plots/lock_transient_tt.png`, `_slow.png` and `_fast.png`, drawn by `doc/plots/lock_transient.py` from the CI run's loop folders, with the model's answer to the same phase step. The tuning curves (`make tuning`, doc/tuning.rst) were drawn again on these cells, and the range at slow with 2, 5 and 10 fF more wiring on every column node is in doc/wiring_sensitivity.rst (`make wiring`). The model sweep (`make sweep`, doc/sweep.rst) was run again on these cells and every cold start locked. The crossing-corner runs (doc/crossings.rst) and the phase-noise plot are from the earlier cells and were not run again. The flow rows, the drawn column and the planted faults are not built. The rows still open, with their reasons, are in `signoff/pending`, and `doc/design_review.rst` keeps the review findings with the run that covers each one.

The cost of each bench in that run, as wall-clock minutes summed over its runs, each on a core of its own: matrix 39.5 (21 runs, 2.7 the longest), loop 68.0 (three runs, 27.4 the longest, at slow; each loop run holds two ngspice runs at once in its transistor part), phasegen 15.7 (9 runs), model 13.9 (three runs), range 5.4 (three runs), pump 4.8 (9 runs), pump_switching 2.4 (three runs) and logic 0.2. The CPU time of every signoff run together was 167.0 minutes of user time and 1.0 of system time, under the 200 core-minutes that a two-core machine allows, and the whole `.ci/run` took 1,675 s on 8 cores. The loop bench costs most because its closed-loop runs take at most 7 ps a step, which the pump's charge a cycle needs (doc/loop_two_runs.rst).

## Running it

Two commands do all the set-up on a fresh machine of this kind and then the work:

```
make loop     # the closed loop at 250 MHz, typical corner: settling run on a fitted line, then the whole DLL on transistors after a phase step, against the model
make check    # the tests, then signoff run on every configuration in signoff/
```

`make loop` also draws `doc/plots/lock_transient_tt.png` from its run. `.ci/run` calls `make check` and prints `signoff/pending`, each bench's time and the CPU time of the signoff runs. `make logic` runs the logic bench alone. `make crossings` runs each block's shortest bench once at the crossing corners of `benches/crossings.toml` (slow and cold, fast and hot at low supply, and passives against transistors), `make tuning` draws the tuning curves at tt, slow and fast, `make wiring` runs the range at slow with more wiring on every column node, `make agreement` runs the loop bench at 200, 250 and 320 MHz at tt, and `make sweep` runs the model's cold starts from 200 to 320 MHz at every corner, all outside CI.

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
