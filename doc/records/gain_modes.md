# Gain modes: the low-gain mode's intercept

The low-gain mode (MODE = 10) runs half A of the main pair on R_L, so the load's drop is about
three quarters of the nominal mode's and the quad keeps more headroom. Its rows ask for a model
IIP3 2 dB above the nominal mode's at ss_hot (goal `low_gain_iip3_gain_db`) and a back end of
+13 dBm at tt and ss_hot (`back_end_iip3_low_gain`). Every figure here comes from the model bench
on the extracted core (`signoff sim signoff/clovane.toml model --corner C --samples 0 --at
mode=2`), run on 2026-12-25 on the branch that built the modes.

## The design as built

The auxiliary tails run at half their current in both half modes. The bleeds are off in the
low-gain mode (design notes, item 58).

| figure | tt | ss_hot |
|---|---|---|
| trimmed code (a3/b3) | 3 (2.78) | 3 (3.06) |
| model's IIP3-optimal code | 4 | 4 |
| model IIP3, trimmed code (dBm) | +5.94 | +5.50 |
| model IIP3, best code (dBm) | +6.48 | +6.94 |
| back end alone (dBm) | +13.10 | +12.10 |
| nominal mode's model IIP3 (dBm, CI run of d8a2343) | +7.72 | +5.91 |

At ss_hot the back end gains 4 dB over the nominal mode's +8.05 dBm, but the mode's best code
gives +6.94 dBm, 1 dB above the nominal mode's trimmed figure. The trimmed transconductor, not the
back end, sets the intercept there. Half the main pair with half the auxiliary current leaves
a3/b3 near 3 against 4 to 5 in the nominal mode, since the auxiliary units' cubic falls only as
about the square root of their current. Each code step is then a larger share of a3, and the
residue after rounding is larger.

## Attempt 1: the auxiliary tails at a quarter of their current

The HALF sink on the auxiliary line took three quarters of its reference (6 units instead of 4),
which brings a3/b3 back to 4.1 at tt and 4.5 at ss_hot.

| figure | tt | ss_hot |
|---|---|---|
| trimmed code (a3/b3) | 4 (4.06) | 4 (4.46) |
| model's IIP3-optimal code | 6 | 7 |
| model IIP3, trimmed code (dBm) | +4.59 | +4.41 |
| back end alone (dBm) | +12.35 | +11.53 |

Not kept. At a quarter of the current the units sit deeper in weak inversion and lose their cubic
at RF, so the RF null moves two to three codes above the DC null, as the noise work's second
attempt found. The low-power mode fell as well (+2.38 dBm at ss_hot, optimal code 7 against the
trimmed 5).

## Attempt 2: the auxiliary tails at full current in the low-gain mode

AUX_HALF only in the low-power mode (a copy of the logic and the bench's enables).

| figure | tt | ss_hot |
|---|---|---|
| trimmed code (a3/b3) | 2 (2.21) | 2 (2.44) |
| model's IIP3-optimal code | 2 | 3 |
| model IIP3, trimmed code (dBm) | +6.83 | +6.03 |
| model IIP3, best code (dBm) | +6.83 | +7.18 |
| back end alone (dBm) | +13.67 | +12.51 |

Not kept. It gains 0.5 to 0.9 dB but is still 1.9 dB short of the goal at ss_hot and 0.5 dB short
of the back end's row there. It also leaves the auxiliary line's current tied to one mode rather
than to the main halves.

## Open

Both rows stay in signoff/pending with the built design's figures. A third attempt needs the
transconductor's own peak to rise in the half modes, for example a finer code step (smaller
auxiliary units at the nominal density) rather than a lower current.
