Random jitter estimate
======================

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the random jitter of the taps is an estimate. We take the noise
current of every noisy node from ``.noise`` at the bias points that the node
passes through in a launch, and the node's sensitivity from small charge kicks
in a transient. Both are from the schematic. The equations are in
``model/jitter.py`` and the decks in ``benches/jitter.py``, whose
``estimate(run, corner, loop_transfer)`` the model bench calls at each corner.
The specification's row is ``model.jitter_rms_ps``: at most 4 ps rms of added
random jitter on the worst channel edge, from 10 kHz to 125 MHz, at 250 MHz.

From node noise to edge jitter
------------------------------

A kick of charge q into node X at time τ moves the rising edge of tap k by
h_k(τ)·q. The 20 kicks of a kind are spread from 1.5 edge times before the
node's own crossing to 1 edge time after it, which covers the node's ramp and
the next stage's crossing. At the same 20 times the node's noise current is
taken as W(τ) + F(τ)/f, fitted to the ``.noise`` density at five bias points
of the window.

White noise is independent from one kick time to the next, and flicker is slow
against an edge. Tap k's one-sided edge-time density is then

    S_k(f) = (1/f_ref) ∫ |R_k(τ, f)|² W(τ) dτ + |∫ R_k(τ, f) √F(τ) dτ|² / f

and the rms jitter is the root of its integral from 10 kHz to 125 MHz. For a
single inverter charging C with a constant current I, h is −1/I up to the
crossing and zero after it, which gives σ² = kTγ·g_m·C·V_DD / I³ by hand. The
test ``test_inverter_thermal_jitter_matches_hand_figure`` checks the code
against that figure (0.63 ps for 50 µA into 20 fF at 1.2 V).

The loop
--------

The PFD compares tap 32 of one launch with tap 0 of the next,
e = t32[n] − t0[n+1], and a correction of VCTRL moves tap k by g_k = k/32 + r
of the line's correction. Here r is the starved delay from the launch clock to
tap 0 as a fraction of T (``jitter_replica_share``, 0.55 to 0.58 in the runs
under Results), because the launch, column 0 and column 1 run on the same
``vcn`` and ``vcp`` as the line. With the loop's
correction L(f), which is 1 well below the bandwidth and 0 well above it, tap k
keeps

    R_k = h_k − g_k·L(f)·(h_32 − z·h_0),  z = exp(j2πf/f_ref)

For example, noise of tap 32's own buffer lands on tap k as (k/32 + r) of it
below the bandwidth, and noise common to every tap (the reference buffer and
the launch) cancels in e and passes to every tap unchanged. With r = 0 this is
the rule of the loop budgets in birch-taps architecture, that tap k keeps
n_k − (k/32)·n_32 of the line's noise. That form is printed as
``jitter_tap0_held_ps`` for comparison. The pump enters as
loop error, so tap k keeps −g_k·L(f) of its charge over I_cp. The model bench
passes L(f). Run on its own, the bench uses the first-order sampled loop
β/(z − 1 + β) with β = I_cp·|dD/dVCTRL|/C from the corner's own pump,
capacitor and line.

The section and its kicks
-------------------------

A full line costs about 14 CPU-seconds a period at 200 steps a period, so the
kicks run on a short section: the reference buffer with its loads, the bias
generator at the lock point's VCTRL, the launch, columns 0 to 7 with the tap
buffer's input stage on every node, and two real tap buffers with their loads
on column 7 (taps 24 and 25 of the section). The section has no second
averaging string, so a kick on a tap buffer's first stage is not shared with
its neighbours there, which makes that share of the estimate high. The section
counts from its sixth launch, because its edges still move by 4.5, 1.4 and 0.3
ps in launches 3 to 5 while the bias and the floating plates of the unused
loads settle. Every eighth launch is clean, and a parabola through the clean
launches is the baseline for the kicked ones.

Each kicked launch carries one kick of every kind. Each kind is read where no
later kick of the launch has arrived yet, less what the earlier kicks brought:

.. list-table:: Kicked kinds
   :header-rows: 1

   * - kind
     - node
     - charge
     - read at
   * - refbuf
     - clk (falling)
     - 2 fC
     - the launch's first starved node ``e``
   * - entry
     - launch ``early`` (rising)
     - 0.6 fC
     - mean of iclk0 to iclk3, less the shift at ``e``
   * - cell_inner
     - inner node of column 1, row 1
     - 0.6 fC
     - every matrix node before the next kick, less the mean iclk shift
   * - cell_output
     - n1_4 (phase 17)
     - 0.6 fC
     - every matrix node before the tap buffer kicks, less the same row's
       last node read for cell_inner
   * - tapbuf_input
     - first stage output of tap 24's buffer
     - 1 fC
     - tap 24 less its matrix node
   * - tapbuf_output
     - tap 25
     - 1 fC
     - tap 25 less its matrix node

The reference and tap buffers drive about ten times a cell's current, and
kicks of 0.6 fC there were lost in the 0.3 ps of numerical noise on an edge.
The cell kinds give a node's shift by its distance in phases from the kicked
cell. Every cell of the line is taken to be alike, so a node at phase p moves
tap k by the value at distance k + 4 − p. Beyond the last distance read, the
shift has spread over the rows and each tap takes the last value of its own row
offset. The interpolator outputs iclk0 to iclk3 are the string's first four
nodes, a column ahead of column 0, and take the cell output's values.

The other launch and reference buffer nodes are not kicked. Each takes the
sensitivity of a kicked kind of the same stage type, stretched to its own edge
time, with the share of it that reaches the taps:

.. list-table:: Nodes with a borrowed sensitivity
   :header-rows: 1

   * - node
     - from
     - share
   * - refbuf ``a``, launch ``clkb``
     - refbuf
     - 1
   * - launch ``e``
     - cell_inner, summed over the four rows
     - 1
   * - launch ``r``
     - cell_inner, summed over the four rows
     - 3/8
   * - launch ``late``, ``lb``
     - entry
     - 3/8
   * - launch ``eb``
     - entry
     - 5/8

The replica path reaches the interpolator through ``lb`` alone, whose weights
over iclk0 to iclk3 average 3/8, and ``eb``'s average 5/8.

Noise
-----

Each node's noise is read with its own block alone (refbuf, launch, one column
or one tap buffer), with the node, its stage's inputs and the block's ports held
at their voltages in a clean launch through 1 Ω noiseless resistors, and the
starve gates held by sources. The density that ``.noise`` refers to a current
probe at the node is then the node's own noise current. KLU breaks ``.noise``,
so these decks use the default solver.

The bias generator is read with 0.95 pF on ``vcn`` and 2.6 pF on ``vcp``, the
starve gates of the whole matrix, and with the pump's reference diode on its
``ipump`` output, so its output noise keeps the roll-off of those nodes, which
the line sees. A cell's delay is about half set by its N starve (the inner
node falling) and half by its P starve (the output rising), and the estimate
takes the two shares from the section's clean crossings. So ``vcn`` moves the N
share as the same change of VCTRL through its gain G_n would, and ``vcp`` the
P share through G_p. The VCTRL noise is then

    S_v = (s_n/G_n)²·S_vcn + (s_p/G_p)²·S_vcp + 2·(s_n/G_n)·(s_p/G_p)·Re S_np

with the cross term from the density of ``vcn`` − ``vcp``, and it moves tap k
by (k/32 + r)·|dD/dVCTRL|, which the loop removes below its bandwidth. As an
upper bound, the larger of the two outputs over its own gain is also taken as
moving every starved delay. That is printed as ``jitter_bias_bound_ps`` and
``jitter_rms_bias_bound_ps``.

The pump is read with up and dn both on, as in the reset overlap, and its
charge over the overlap counts as loop error. The overlap is 0.6 ns, the upper
end of the range that birch-taps architecture budgets, unless the caller gives
a measured one.

Results
-------

The figures below are estimates from the schematic, made by the model bench in the
clean-clone CI run named in the README (``signoff run signoff/birch_taps.toml``), so the lock
point at 250 MHz and the loop transfer are the model's own. The channel taps are 0, 4 … 28,
and every figure is the rms at the worst of them, in ps. The bias column is
``jitter_source_bias_ps``, the bias generator's share, and the pump column
``jitter_source_pump_ps``. Each column is the printed figure of the same name.

.. list-table:: Random jitter at 250 MHz, 10 kHz to 125 MHz (schematic, estimate, CI run)
   :header-rows: 1

   * - corner
     - code, VCTRL
     - jitter_rms_ps
     - worst tap
     - refbuf
     - launch
     - matrix
     - tapbuf
     - pump and bias
     - bias
     - pump
     - with the bias bound
     - tap 0 held
   * - tt
     - 3, 0.475 V
     - 3.64
     - 28
     - 0.05
     - 0.60
     - 0.82
     - 0.18
     - 3.49
     - 3.38
     - 0.89
     - 4.15
     - 3.53
   * - slow
     - 2, 0.563 V
     - 2.91
     - 28
     - 0.09
     - 0.66
     - 0.94
     - 0.25
     - 2.66
     - 2.52
     - 0.84
     - 3.29
     - 2.81
   * - fast
     - 6, 0.566 V
     - 3.23
     - 28
     - 0.04
     - 0.48
     - 0.67
     - 0.15
     - 3.12
     - 3.04
     - 0.71
     - 3.59
     - 3.12

Every corner is under the specification's 4 ps, and slow is under the 3 ps aimed at in
the design review (R36), while tt and fast are over it. With the bias bound, the upper
estimate of the bias noise, tt reads 4.15 ps, so the margin rests on the estimate's own
assumptions. The jitter grows along the line, so tap 28 is the worst channel edge. The bias
generator is the largest source at every corner (3.38, 2.52 and 3.04 ps at tt, slow and
fast), about three times the 1 ps that the loop budgets of birch-taps architecture give the
pump and bias together. Bias noise between the loop bandwidth and 125 MHz reaches every tap.
At slow the loop now locks on code 2 at mid-window, where the bias generator is quieter than
at code 1 near the bottom of the window. The tap-buffer share is read without the second
averaging string, so it reads high.

A quieter bias generator, with the V-to-I resistor halved at twice the current
and its device at a lower gm/I, gave 2.86, 2.30 and 2.42 ps with 2.50, 1.78 and
2.15 ps from the bias generator (model bench on commit e2a1ae4). It is not
landed, because its added devices redraw the matrix bench's fixed mismatch
samples (note "Rows with mismatch samples moved when the bias generator grew"). Those
draws were made before the second averaging string, which now leaves the tap spacing within
±9.35 ps on the six samples at slow, so the cell has not been tried on the present matrix.

The phase noise plot ``doc/plots/phase_noise_tt.png`` is drawn by
``doc/plots/phase_noise.py`` from the CI run's model folder at tt.

The section against the whole line
----------------------------------

The cell output's kicks were run once on the loop bench's whole line at tt
(``python3 benches/jitter.py check``, node n1_4 read at the tap buffer outputs
of taps 13 to 32) and compared with the section at code 4 and 0.557 V, on the
cells of commit 435cc00, before the self-biased loop. Summed over those taps,
the integral of h² agrees within 5 % (ratio 0.949) and the integral of h
within 3 % (0.975). Tap by tap the two agree within 16 %, except the kicked
node's own tap, where the section reads the matrix node and the line the tap
buffer output (section 43 % higher). Both runs used rectangular kicks 20 ps
long. The check was not run again on the present cells.

What is not modelled
--------------------

- Timing noise of the PFD's flip-flops and of the samplers, and the noise of
  the supply and of the reference itself.
- Falling tap edges, since the ADC samples on the rising ones.
- The part of a tap buffer's kick that couples back into its matrix node.
- Correlation between nodes that share a noisy device or resistor. Each node's
  noise current is taken as independent of its neighbours'.
- The end columns of the matrix, which are taken to behave as the middle of the
  section does, and the nodes of the launch and reference buffer that borrow a
  sensitivity.
- The line's own filtering of bias noise above a few tens of MHz. A bias
  change is taken to move every starved delay at once, which overstates it.
- Mismatch. Every figure is from the nominal schematic at its corner.

Cost
----

In the model bench runs above the estimate took about 140, 135 and 120
CPU-seconds at tt, slow and fast: the kick run 114, 113 and 100 s (31 periods
of the section at 200 steps a period), the timing run 10 to 12 s, the
``.noise`` decks about 15 s and the pump and bias decks under 2 s. The model
bench needs no lock point search of its own, since the model gives the lock
point.

The kick run is set by its length. Six periods settle the section, four are
clean, and the 20 kicks of every kind share the other 20. The section has
eight columns so that the two cell kicks are three columns apart and their
effects can be told apart. We kept 20 kicks, the least the method uses, and
200 steps a period, since the numerical noise on an edge is already 0.3 ps
there.
