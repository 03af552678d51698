# Gain modes: the low-gain mode's intercept

The low-gain mode (MODE = 10) runs half A of the main pair on R_L, so the load's drop is about
three quarters of the nominal mode's and the quad keeps more headroom. Its rows ask for a model
IIP3 2 dB above the nominal mode's at ss_hot (goal `low_gain_iip3_gain_db`) and a back end of
+13 dBm at tt and ss_hot (`back_end_iip3_low_gain`). Every figure here comes from the model bench
on the extracted core (`signoff sim signoff/clovane.toml model --corner C --samples 0 --at
mode=2`), run on 2026-12-25 on the branch that built the modes.

## The first design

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

## Attempt 3: quad sinks and R_C in the low-gain mode

The figures before and after the change come from `CLOVANE_NGSPICE=1 signoff sim
signoff/clovane.toml model --corner C --samples 0` and the same command with `rf_gain`, run on
2026-12-26 (extracted core, the other blocks schematic).

### What limits the back end

Scratch copies of the model run's block two-tone deck (`be_tones.sp`, mode 10, ss_hot, 1.63 mA a
side into X, 0.47 mA tones) were changed one thing at a time and run with `ngspice -b`, the
window from 80 to 130 ns. A product 1 dB lower raises the back end's intercept by 0.5 dB.

| run | IM3 at the IF (dBc) | change (dB) |
|---|---|---|
| as built (load nodes 1.30 V, X 0.72 V on average) | −54.33 | 0 |
| tones halved | −66.11 | −11.8 |
| 1.2 mA a side into X (load nodes 0.11 V higher) | −49.33 | +5.0 |
| 2.2 mA a side into X (load nodes 0.14 V lower) | −54.32 | 0.0 |
| bleeds of half A on (load nodes 0.13 V higher) | −48.87 | +5.5 |
| LO from ideal trapezoids with 35 ps edges (X 0.13 V higher) | −48.25 | +6.1 |
| 640 Ω more in parallel with R_L a side (load nodes 0.11 V higher) | −55.04 | −0.7 |
| 0.5 mA a side more into X from sinks, same R_L | −54.83 | −0.5 |
| the sinks and the 640 Ω together | −58.38 | −4.1 |

The product at OP less the followers is 0.4 dB lower, and it falls 11.8 dB for 6 dB less drive,
so the followers do not limit it and the model's cubic scaling holds. The LO swings from −0.08 to
1.85 V with 73 ps rising edges, and faster edges make the product worse. What is left is the
quad's own switching product, which rises as its current falls against the X current: with half A
alone the quad carries half the nominal current. More current alone costs the headroom it needs,
and more headroom alone buys little. Both together lower the product by 4.1 dB.

### What limits the trimmed transconductor

The model's arithmetic was rerun on the ss_hot run's tables with the code taken as a continuous
value. In the low-gain mode the IIP3 peaks at +6.9 dBm near code 4.0, and at +8.0 dBm with the
back end's product taken out. With the cubic's quadrature part also taken out it would reach
+14 dBm. That quadrature part comes from the auxiliary units' source nodes at 2 f_RF: at half
current the units' IM3 weight is 0.77 − 0.15j against the main pair's 0.93 − 0.11j, and the share
of a unit's cubic carried by its source node (0.023 V/V³) exceeds its whole DC cubic (0.016 V/V³).
The same loss at RF puts the RF null 0.9 step above the DC null (the composite cubic crosses zero
near code 2.9 at DC and 3.75 at RF), which is why the optimal code lies one above the trimmed one.

A finer auxiliary step does not help. The DC trim would still land about 0.9 step below the RF
null, and even the continuous optimum with no back-end product stays at +8.0 dBm, while the goal
asks for the nominal mode's +5.98 dBm plus 2 dB, about +8.0 dBm. The nominal mode's
transconductor alone peaks at +7.9 dBm at ss_hot in the same way. The goal needs faster auxiliary
units in the half modes (shorter or denser devices in the drawn core), which would move the
nominal mode's trim as well.

### The change

The change works on the back end. In the low-gain mode two NMOS sinks of 20 main-tail units
(0.5 mA a side, design/tails.spice) draw current from X through series switches of 8 µm, so the
quad carries 2.1 mA a side without any change to the transconductor. A third load resistor R_C
(three R_L units in series, about 640 Ω a side, design/if_load.spice) sits in parallel with R_L and
keeps the load nodes where they were. Both follow EN_RB and AUX_HALF together, which only the
low-gain mode asserts. They stay on in every test sweep of that mode, so the trim sees the main and
auxiliary sweeps through the same load (design notes, items 62 and 63). The logic is unchanged. The mode
draws 1 mA more, and R_C costs about 2.5 dB of gain.

| figure | mode | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|---|
| model IIP3, trimmed code (dBm) | 00 | +8.08 | +8.09 | +5.98 | +5.99 |
| back end alone (dBm) | 00 | +13.09 | +13.12 | +7.88 | +7.89 |
| model CG (dB) | 00 | 8.61 | 8.61 | 8.21 | 8.20 |
| rf_gain CG (dB) | 00 | 8.51 | 8.50 | 7.94 | 7.93 |
| model IIP3, trimmed code (dBm) | 01 | +5.25 | +5.27 | +2.49 | +2.52 |
| back end alone (dBm) | 01 | +9.95 | +10.01 | +5.12 | +5.17 |
| rf_gain CG (dB) | 01 | 8.63 | 8.61 | 8.79 | 8.76 |
| trimmed code (a3/b3) | 10 | 3 (2.78) | 3 (2.72) | 3 (3.06) | 3 (2.95) |
| model IIP3, trimmed code (dBm) | 10 | +5.95 | +6.33 | +5.52 | +5.96 |
| model IIP3, best code 4 (dBm) | 10 | +6.49 | +6.84 | +6.97 | +7.38 |
| back end alone (dBm) | 10 | +13.15 | +16.09 | +12.18 | +14.22 |
| rf_gain CG (dB) | 10 | 3.50 | 1.07 | 3.80 | 1.28 |
| SSB noise figure, estimate (dB) | 10 | 17.49 | 19.08 | 18.17 | 19.71 |
| load nodes below VDD, auxiliary pair swept alone (V) | 10 | 0.111 | 0.163 | 0.132 | 0.191 |
| goal: mode 10 less mode 00 at ss_hot (dB) | | | | −0.47 | −0.03 |

Kept. The back end of the low-gain mode meets its +13 dBm row at tt and ss_hot, and no nominal or
low-power figure moves the wrong way by more than 0.03 dB. The goal still misses by 2.0 dB, for the
reason above. The noise figure rises 1.5 dB in the mode, from the sinks and R_C. With the change
the mode change (00, 01, 10, 00) settles to 0.004 and 0.010 dB at ss_cold and ff_hot (row
`mode_change_settling`, at most 0.5 dB), and the low-gain mode's IF pole lies at 342 and 299 MHz at
tt and ss_hot (if_band), since R_C lowers the load. At ss_cold and ff_hot the mode trims to codes 2
and 3 as before, and the model bench reads a back end of +14.60 and +16.20 dBm (+11.65 and
+13.39 dBm in `make modes`) and a model IIP3 of +3.95 and +6.77 dBm (+3.63 and +6.44 dBm).

R_C's switches were then cut from 200 to 48 µm, since their drains lowered the other modes' IF
pole through R_C (design notes, item 64). With them the low-gain mode reads a back end of +14.19
dBm and a model IIP3 of +5.95 dBm at ss_hot. `make modes` then ran every mode at every corner and
crossing on that design (doc/records/modes.md). The low-gain mode trims everywhere, with a back
end of +14.19 to +16.21 dBm wherever the model gives a figure. At fs, 1.71 V, −40 C its block
two-tone stands 15.4 dB above the one-tone floor, short of the bench's 20 dB, so the model gives
no figure there, as in the nominal mode.

## Open

The back end's row in the low-gain mode is met. The goal of 2 dB over the nominal mode at ss_hot
stays open at −0.03 dB: the trimmed transconductor of the half modes peaks near +8.0 dBm there even
with no back-end product, and its RF null lies 0.9 step above the DC null. Closing it needs
auxiliary units that keep their cubic at 2 f_RF at half current (a change of the drawn core) or a
trim that carries the null's RF offset in the half modes.
