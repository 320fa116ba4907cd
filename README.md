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

All figures are from the schematic, since no block is drawn yet, or from the phase-domain model where the run says "model". "CI run" is `.ci/run` in a clean clone of commit 3b79ed5 with an empty HOME and a copy of the shared folder beside it. It ran the @TESTS@ tests and `signoff run signoff/birch_taps.toml` whole (every bench at tt, slow and fast, with mismatch samples where a row has them) in @CI_S@ s on 8 cores, and its verdict was @VERDICT@. Later commits change only documents.

The loop bench uses the specification's two-run form (doc/loop_two_runs.rst). The settling run drives the transistor PFD, pump, bias generator, loop capacitor and window comparators from a behavioural line fitted to open-loop transistor runs of the chosen code at the same corner, until its averaged error moves by less than 0.02 ps a cycle. The transistor runs are the whole DLL on transistors, twice, started from the same lock with tap 32 early by T/1024 and by 3T/1024 and the pump's internal nodes where the settling run left them; the difference of the two is the phase step alone, and its time constant is held against the model's answer to the same two starts. The model charges the whole VCTRL node that the pump charges. The model bench (doc/model.rst) measures the blocks at the corner, runs the phase-domain model over every code from 200 to 320 MHz, closes dll_ctrl (in Icarus, through cocotb) around it for the cold starts, and estimates the random jitter from `.noise` and charge kicks (doc/jitter.rst). The last column names the run.

@TABLE@

The forced two-period starts of the model bench could not be made: the codes that lock at 200 and 320 MHz are shorter than two periods at every VCTRL on the self-biased line, so those starts ran on as cold starts, and dll_ctrl's harmonic check is shown only by the logic bench (doc/failures/harmonic-start-not-forceable.rst). The tuning curves' slope near the bottom of the window is 2.2 to 2.8 times that near the top, above the aim of two (doc/failures/tuning-slope-ratio.rst). The pump's replica follows a 30 mV step of VCTRL to 1 mV in 57 to 82 ns, not the 40 ns aimed at (doc/failures/cp-self-biased-follow.rst). At 200, 250 and 320 MHz at tt the model's time constant is within 10.66, 14.25 and 18.05 % of the whole DLL's, inside the 20 % that the model_agreement row sets at 250 MHz (doc/model.rst, `make agreement`). The settling run's static error is the whole loop's, settled, and the transistor runs' own static error differs from it by a few picoseconds (R25).

The lock transients are in `doc/plots/lock_transient_tt.png`, `_slow.png` and `_fast.png`, drawn by `doc/plots/lock_transient.py` from the CI run's loop folders, with the model's answer to the same phase step. The tuning curves (`make tuning`, doc/tuning.rst) were drawn again on these cells, and the range at slow with 2, 5 and 10 fF more wiring on every column node is in doc/wiring_sensitivity.rst (`make wiring`). The model sweep (`make sweep`, doc/sweep.rst) was run again on these cells and every cold start locked. The crossing-corner runs (doc/crossings.rst) and the phase-noise plot are from the earlier cells and were not run again. The flow rows, the drawn column and the planted faults are not built. The rows still open, with their reasons, are in `signoff/pending`, and `doc/design_review.rst` keeps the review findings with the run that covers each one.

@COSTS@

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
