Rows with mismatch samples moved when the bias generator grew
=============================================================

The bias generator of commit f2315a5 has nine more devices than that of commit 8582b0b, and
the present one (commit e2a1ae4) eight more. In the pump and matrix decks its instance comes
ahead of the PFD, the switching pump and the matrix. A fixed seed gives every device its
mismatch draws in netlist order, so every sample of those benches now takes other draws,
while the nominal figures do not move.

- Pump bench at slow with six samples (``signoff sim signoff/birch_taps.toml pump --corner
  slow --samples 6``). The in-phase charge error was −13.1, 18.4, −8.1, −5.1, −4.7 and
  13.2 ps on commit 8582b0b, −8.7, −4.6, −14.6, −22.6, 3.9 and 13.0 ps on commit f2315a5
  (one outside ±20 ps), and its worst is −17.4 ps on commit e2a1ae4. The nominal was
  −5.25 ps on both of the first two, and σ over the six seeds 12.7 and 12.8 ps.
- Matrix bench at tt with three samples (``signoff sim signoff/birch_taps.toml matrix
  --corner tt --samples 3``, commit e2a1ae4). The least duty cycle at 320 MHz was 45.85,
  43.96 and 44.02 % and at 250 MHz 46.85, 45.30 and 45.69 %, so the duty row (45 to 55 %)
  is missed. The CI run of 78cc030 gave 45.46 % at worst over its samples. Without
  mismatch, at tt and 320 MHz, the least duty is 45.04 % on commit e2a1ae4 and 45.06 % on
  commit 8582b0b (``--samples 0 --at fref_mhz=320``).

Cause
-----

Both rows had no margin for the population. The pump's charge error has about 13 ps of σ
against ±20 ps (R32, R33), and the duty at tt and 320 MHz sits 0.05 points inside its limit
before any mismatch, with about a point of spread over the samples. The fixed seeds passed
before by chance.

Fix
---

None in the bias generator. A bias cell padded to its old device count would only move the
draws back. The matrix bench's tap spacing missed as well on the new draws: at slow and
250 MHz with six samples (commit d487480, the merge of the new bias generator) sample 4 read
20.98 ps against ±18 ps, where the CI run of 78cc030 read 13.43 ps at worst (R31). Raising the
cells' P starve current through xnc centred the duty (46.54 to 50.97 % over every read sample)
but left sample 4 at 18.84 ps, see the note on centring the duty cycle.

Rows once met must stay met, so the landed design keeps the bias generator of commit 8582b0b
(restored in commit ceac5ac), and the new cell of e2a1ae4 waits for the tap spacing and the
duty cycle to have margin for the population (R31, R32). Its figures stay recorded in the
notes on the bias amplifier at the window's ends, vf tracking, the bias lag and the bias
noise. The bias bench, the model's bias lag from both window ends and the bias share of the
jitter estimate are kept and run on the restored cell. The pump's charge error is fixed at its
cause (note on the spread of the pump's charge error).
