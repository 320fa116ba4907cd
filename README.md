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

Every tap from ph0 to ph32 must carry the same load. The figures below hold with the sampling-switch driver that the benches use, a kit sg13g2_inv_4 with 100 fF on its output, on its own supply, on every tap. A tap that clocks no ADC channel takes a dummy driver. With drivers on the eight channel taps alone, the tap spacing fails its ±18 ps limit at slow.

## Results

All figures are from the schematic, since no block is drawn yet, or from the phase-domain model where the run says "model". "CI run" is `.ci/run` in a clean clone of commit 1e64d9f with an empty HOME and a copy of the shared folder beside it. It ran the 690 tests and `signoff run signoff/birch_taps.toml` whole (every bench at tt, slow and fast, with mismatch samples where a row has them) in 1,316 s on 8 cores, and its verdict was SIGNOFF OPEN, with the six flow rows open (35 of 41 spec items met). Every row of the table below reads as in the CI run of commit 888bc7b, before the control logic's reset change.

The loop bench uses the specification's two-run form (doc/loop_two_runs.rst). The settling run drives the transistor PFD, pump, bias generator, loop capacitor and window comparators from a behavioural line fitted to open-loop transistor runs of the chosen code at the same corner. It starts with tap 32 early by T/64 and runs until its averaged error moves by less than 0.02 ps a cycle, with its length planned on the model's slowest pole. The transistor runs are the whole DLL on transistors, twice, for ten cycles (or five past the model's 80 % point where that is later), started from the same lock with tap 32 early by T/1024 and by 3T/1024, at least 12 ns with pump_en low, and the pump's internal nodes where the settling run left them. The settling and in-phase pump runs take at most 10 ps a step and the transistor runs 7 ps, each checked against a finer step (doc/failures/loop-bench-cost.rst). The difference of the two is the phase step alone, and its time constant is held against the model's answer to the same two starts over the same cycles. Beside the static error the bench prints, as an estimate, the static error that each of the pump bench's six mismatch seeds gives at the loop's own lock point. The model bench (doc/model.rst) measures the blocks at the corner, runs a release of the pump from the VDD preset, runs the phase-domain model over every code from 200 to 320 MHz, closes dll_ctrl (in Icarus, through cocotb) around it for the cold starts, which carry the release run's charge error, and estimates the random jitter from `.noise` and charge kicks with the bias generator's share printed (doc/jitter.rst).

The table below is signoff's own `build/signoff/birch_taps/spec/table.md` of that run, copied as it wrote it; "Worst" is the worst value over corners and samples and "Where" names its run. The loop bench's figures at every corner are in doc/loop_two_runs.rst.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistor loop reaches and holds lock, typical corner | at least 20 | 90 | cycles | tt | 90 | 90 | met on the schematic |
| transistor loop reaches and holds lock, every corner | at least 20 | 67 | cycles | fast | 67 | 123 | met on the schematic |
| static error of tap 32 against tap 0 one period later, no trim | at least -20, at most 20 | 9.159 | ps | slow | -3.635 | 9.159 | met on the schematic |
| supply power at 250 MHz | at most 7 | 5.2712 | mW | tt | 5.2712 | 5.2712 | met on the schematic |
| supply power at 250 MHz (stretch) | at most 5 | 5.2712 | mW | tt | 5.2712 | 5.2712 | missed on the schematic (stretch) |
| model against transistors: settling time constant after the phase step | at most 20 | 10.54 | % | slow | 4.61 | 10.54 | met on the schematic |
| loop bandwidth, worst load code and reference frequency | at most 12 | 5.198 | MHz | fast | 2.28 | 5.198 | met on the schematic |
| cold start with load-code search, locked within, 200 MHz | at most 3 | 1.534 | us | slow | 1.369 | 1.534 | met on the schematic |
| cold start with load-code search, locked within, 320 MHz | at most 3 | 1.085 | us | slow | 0.906 | 1.085 | met on the schematic |
| cold starts that end locked on two or more periods | at most 0 | 0 | starts | tt | 0 | 0 | met on the schematic |
| added random jitter, worst channel edge, 10 kHz to 125 MHz, 250 MHz (estimate) | at most 4 | 3.6423 | ps | tt | 2.906 | 3.6423 | met on the schematic |
| lowest lockable reference over all load codes | at most 200 | 188.47 | MHz | fast | 109.32 | 188.47 | met on the schematic |
| highest lockable reference over all load codes | at least 320 | 431.67 | MHz | slow | 431.67 | 699.51 | met on the schematic |
| overlap of adjacent load-code bands, smallest | at least 10 | 11.42 | % | slow | 11.42 | 26.82 | met on the schematic |
| spacing error of the 32 taps at 250 MHz, before trim | at least -18, at most 18 | 9.35 | ps | slow fref_mhz=250 sample 1 | -8.56 | 9.35 | met on the schematic |
| spacing error of the 32 taps at 250 MHz, before trim (stretch) | at least -10, at most 10 | 9.35 | ps | slow fref_mhz=250 sample 1 | -8.56 | 9.35 | met on the schematic (stretch) |
| duty cycle of every tap from a 50% reference | at least 45, at most 55 | 52.4 | % | slow fref_mhz=250 sample 2 | 49.62 | 52.4 | met on the schematic |
| phase generator DNL over 64 codes, 250 MHz | at least -25, at most 25 | 16.96 | ps | slow sample 2 | -16.96 | 16.96 | met on the schematic |
| phase generator steps that do not advance, 64 codes, 250 MHz | at most 0 | 0 | steps | tt sample 1 | 0 | 0 | met on the schematic |
| failed cases of the self-checking logic bench | at most 0 | 0 | cases | tt | 0 | 0 | met |
| cases run by the logic bench | at least 7 | 11 | cases | tt | 11 | 11 | met |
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

The pump has a folded-cascode vbuf buffer with full-reference tails, 0.52 µm up switches and retrimmed PFD drivers (commit 1643e1c, doc/charge_pump.rst). Its rows judge 0.29, 0.33, 0.5 and 0.71 VDD, with σ rows for the in-phase charge error over the six seeds at slow. With the pump's six seeds at its own lock point the loop bench estimates a static error from −8.4 to +10.2 ps over the corners. vbuf − VCTRL is within 0.4 mV at 0.29 and 0.33 VDD but reaches −3.4 mV at 0.71 VDD at slow, so R33's 1 mV aim is not met over the whole window. The bias overshoot row is met with 4.24 % at fast, though the bias generator's vf stays 13 to 23 mV off VCTRL (R35). The jitter estimate reads 3.64, 2.91 and 3.23 ps, so tt and fast stay over the 3 ps aimed at (R36, doc/jitter.rst). A quieter bias generator was built earlier but is not landed, because its added devices redrew the matrix bench's samples before the second string gave the spacing its margin (doc/failures/bias-mismatch-draws.rst). The forced two-period starts of the model bench could not be made (doc/failures/harmonic-start-not-forceable.rst).

The second averaging string ties the tap buffers' first stages on all 44 nodes, and each tap buffer's output stage has twice its earlier area. Over the six samples at slow the tap spacing's rms is 3.04 to 4.37 ps a sample, 3.83 ps pooled against the 4.6 ps that 32 spacings need at 3.9σ, and the worst spacing is 9.35 ps, inside the ±10 ps stretch (doc/matrix_spacing_split.rst). The first inverter of every cell has a narrower P switch, which puts every tap's duty cycle within 49.62 to 52.40 % at every corner, frequency and sample. The string and the larger output stage cost about 0.4 mW, so power at tt is 5.27 mW and misses the 5 mW stretch, which the design met before (doc/failures/power-stretch-second-string.rst). At slow the loop now locks on code 2 at mid-window, where the pump's in-phase charge sets a static error of +9.16 ps in the settling run, against −1.95 ps for the whole DLL's own. A retimed phase generator put no runt pulse on phout at a code step but widened the DNL spread under mismatch, so it is kept on its own branch and the retiming is open (doc/failures/phasegen-dnl-spread-retimed.rst). dll_ctrl now takes ref_ok as its own input, which resets only the sequencer and sets a sticky ref_lost bit, while the registers and the other flags keep their state (doc/control_logic.rst).

`make agreement` ran the loop bench at 200, 250 and 320 MHz at tt and at 200 and 320 MHz at slow and fast on commit 8bd09eb, and the three 320 MHz runs again on commit 6e37e1a, whose transistor runs rest four periods at 320 MHz. Every run passed, with the model within 3.8 to 11.5 % of the whole DLL (doc/model.rst). These runs were made before the second string.

The crossing-corner runs (doc/crossings.rst, `make crossings` and `make crossing-loop`) of the pump, PFD, bias generator and closed loop were made on the landed pump, before the second string, and the range, phase generator and closed loop were not run again at the crossings on the present matrix. The wiring sensitivity of the range (doc/wiring_sensitivity.rst) is also from the matrix before. The lock transients and the phase-noise plot in `doc/plots/` are drawn from the CI run of commit 888bc7b, whose figures the present CI run repeated. The flow rows, the drawn column and the planted faults are not built. The rows still open, with their reasons, are in `signoff/pending`.

The cost of each bench in that run, as wall-clock minutes summed over its runs: matrix 53.1 (21 runs, the longest 3.7, 14.9 % of its 25-minute time-out), loop 51.3 (3 runs, the longest 18.0, 30.0 % of its 60-minute time-out), model 29.5 (3 runs, the longest 10.2, 34.0 % of its 30-minute time-out), pump 14.0 (9 runs, the longest 1.7, 21.1 % of its 8-minute time-out), phasegen 13.7 (9 runs, the longest 1.6, 5.5 % of its 30-minute time-out), range 6.8 (3 runs, the longest 2.4, 8.0 % of its 30-minute time-out), pump_switching 2.8 (3 runs, the longest 1.0, 9.6 % of its 10-minute time-out), bias 2.3 (3 runs, the longest 0.8, 15.3 % of its 5-minute time-out), logic 0.2 (1 run, 2.0 % of its 10-minute time-out). The loop bench at slow takes 30.0 % of its time-out, under the third aimed at, but the model bench's longest run took 34.0 % of its time-out, over it. The CPU time of every signoff run together was 172.0 minutes of user time and 1.2 of system time, over the 120 core-minutes aimed at; the CI run of 888bc7b, with the same decks, took 163.9. The whole-DLL transistor runs, at the 7 ps step that their time constant needs, are about 45 of those minutes and the matrix bench's 21 locked runs about 50. The cuts tried are recorded with the figures they moved in doc/failures/loop-bench-cost.rst and doc/failures/matrix-bench-cost.rst.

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
| rtl/, tb/ | dll_ctrl in SystemVerilog, and its cocotb bench around the model with the two Icarus reset tests |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of every measurement, with their inputs in tests/cases |
| doc/ | the design review table, the control logic, the model, characterisation and jitter notes, design-failure notes, plots |
| tools/ | set-up, bench times, the scripts behind doc tables (bandwidth options, model sweep), and the wiring copies of the cells |

The whole loop is also closed on behavioural blocks in `benches/loop_behavioural.sp` (`python3 benches/loop_behavioural.py`), which no row uses.
