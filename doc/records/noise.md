# Noise figure in the nominal mode

The stretch row asks for an SSB noise figure of at most 14 dB at every corner, from the model. The
model's noise figure is an estimate from .noise in test mode with the LO frozen: the termination,
the pairs and the tails count by their thermal part, folded with the mean square of the LO's
switching function, and the quad and every block after it count whole. Each attempt below is one
design change chosen from the contributor table, and it must keep the model's IIP3 at 0 dBm or
more at the worst corner and crossing, every locked and project row, the trimmed code inside 0 to
7 with a residue under 0.75 step, and the power at tt under 30 mW.

## Contributor table of the starting design

The model bench prints it at every corner. At tt (trimmed code 4, extracted core, `signoff sim
signoff/clovane.toml model --corner tt --samples 0`), referred to the source EMF in
10⁻¹⁸ V²/Hz:

| block | thermal | 1/f counted | share | 1/f left out |
|---|---|---|---|---|
| source | 1.60 | | 4.7% | |
| termination | 1.60 | | 4.7% | |
| main pair | 15.78 | | 46.6% | 57.81 |
| auxiliary units | 4.08 | | 12.1% | 2.14 |
| quad | 0.08 | 0.43 | 1.5% | |
| R_L | 1.93 | | 5.7% | |
| bleeds | 5.45 | 0.02 | 16.1% | |
| followers | 1.32 | | 3.9% | |
| sinks | 1.06 | 0.50 | 4.6% | |
| every other block | 0.03 | | 0.1% | |
| total | | | 33.88 | |

Tails, bias lines, the LO buffer, keepers, load switches and the logic read below 0.005. With the
source and termination fixed at 3.2, 14 dB at tt leaves about 13 for everything else, against
30.7 today: the main pair alone is over that.

## Starting design

Model bench, extracted core, the estimate above (`signoff sim signoff/clovane.toml model --corner
C --samples 0`); power from the power bench at tt (CODE = 7, LO running) in CI.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| NF, estimate (dB) | 17.18 | 15.36 | 18.59 | 18.77 |
| model IIP3 (dBm) | +7.63 | +6.72 | +5.67 | +8.47 |
| model CG (dB) | 8.50 | 9.85 | 8.17 | 6.72 |
| trimmed code (a3/b3) | 4 (3.92) | 4 (3.67) | 5 (4.94) | 4 (3.85) |
| power (mW) | 19.23 | | | |

The estimate before the per-device split (stage before the quad at its least density above
200 MHz) read 17.85, 16.12, 19.01 and 19.41 dB.

## Attempt 1: bleeds degenerated

Each PMOS bleed got a res_high_po source resistor of 46 Ω (w = 43.6 µm, l = 4.88 µm), and the
bleeds' bias diode 80 Ω at 4/7 of that width, so that the mirror keeps 0.7 mA a side. 46 Ω is
what the bleed margin row (at least 0.05 V at every corner) allows: ff_hot has the least margin.
Model, rf_gain and headroom at every corner, extracted core (headroom on the schematic core):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| NF, estimate (dB) | 16.99 | 15.10 | 18.40 | 18.62 |
| model IIP3 (dBm) | +7.61 | +6.69 | +5.64 | +8.45 |
| model CG (dB) | 8.58 | 9.95 | 8.25 | 6.78 |
| trimmed code (a3/b3) | 4 (3.95) | 4 (3.64) | 5 (4.98) | 4 (3.97) |
| bleed margin (V) | 0.062 | 0.064 | 0.101 | 0.052 |
| power (mW) | 19.22 | | | |

The bleeds' share at tt fell from 5.45 to 4.06. Every locked and project row held at the four
corners. At the crossings (headroom bench, `signoff sim crossings/crossings.toml headroom --corner
C`) it failed: the trim refused at ss, 1.71 V, low passives (a clipped main sweep at −40 C, a
composite residue of 1.64 steps at 85 C), and the bleed margin read 0.039 V at ff, 1.71 V, 85 C,
low passives. Not kept.

## Attempt 2: auxiliary units deeper in weak inversion

The 14 auxiliary devices went from 5 × 4 µm to 14 × 4 µm at L = 0.25 µm, and their tails from
0.125 mA to 0.05 mA a unit (gm/ID 22 in the tables, 23.1 in the circuit at tt), so that the null
takes about half the auxiliary gm. Runs on the schematic core (`--schematic`), beside the starting
design on the schematic core; the attempt's model figures come from a copy of the model bench whose
bleeds-off bias curve starts at 0.05 mA, since the bench then started at 0.2 mA (mended since).

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| NF, estimate (dB), start / attempt | 17.20 / 15.87 | 15.38 / 14.08 | 18.60 / 16.84 | 18.80 / 17.73 |
| model IIP3 (dBm) | +7.83 / +4.23 | +6.83 / +3.30 | +5.78 / +4.51 | +8.56 / +6.09 |
| model CG (dB) | 8.56 / 9.46 | 9.91 / 10.82 | 8.25 / 9.45 | 6.77 / 7.42 |
| model's optimal code / trimmed code | 4/4 / 7/4 | 4/4 / 7/4 | 6/5 / 7/5 | 4/4 / 7/5 |
| S11 (dB) | −17.9 / −13.0 | −16.7 / −12.1 | −16.0 / −11.8 | −17.7 / −13.2 |
| aux-alone load margin (V, at least 0.1) | 0.147 / 0.0995 | 0.144 / 0.0985 | 0.180 / 0.119 | 0.142 / 0.0964 |
| power at tt (mW) | 19.12 / 18.27 | | | |

The transistor two-tone at tt fell from +8.06 to +4.81 dBm at the trimmed code, so the IIP3 gain
of the trim fell to 3.34 dB. The model's code gap reads 3, 3, 2 and 2 steps (row at most 1),
aux_sweep_load_margin misses at three corners, and back_end_iip3 misses at tt and ff_hot as well.
Units of 20 × 4 µm (gm/ID 22.4) took S11 to −9.7 dB at ss_hot. Not kept (design notes, item 48).

## Attempt 3: main pair scaled in current

The main pair and its tail went to about 1.5 times the current at the same density, so that the
pairs' input-referred noise falls as 1/I and IIP3 in dBm stays. R_L went down by the same factor,
so that the load's drop and gm·R_L stay, and the bleeds went up with the current (their 35% share).
The rest followed to keep the rows: the auxiliary units and their tails to 7 fingers and
0.175 mA a unit (a3/b3 near 4 at tt), the quad to 13 fingers (at 9 fingers its Vgs took X down
by 60 mV and the trim refused at ss_hot), the keepers to 0.3 mA, the IF-pole capacitors to
18.4 µm, the tail's gate switch and the bleeds' gate switch to 12 µm, and the VCM_RF replica's
resistors to 9.3 µm so that the main tail keeps its margin through the LO crossings (design
notes, items 49 to 51). The LO buffer is unchanged. First judged on the schematic core with a
33-finger pair at 6 mA (`--schematic`, starting design beside it):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| NF, estimate (dB), start / attempt | 17.20 / 15.64 | 15.38 / 13.80 | 18.60 / 16.91 | 18.79 / 17.30 |
| model IIP3 (dBm) | +7.83 / +7.51 | +6.83 / +7.01 | +5.78 / +5.78 | +8.56 / +8.35 |
| model CG (dB) | 8.56 / 8.69 | 9.91 / 10.02 | 8.25 / 8.37 | 6.77 / 6.88 |
| trimmed code (a3/b3) | 4 (3.92) / 4 (4.14) | 4 (3.67) / 4 (3.89) | 5 (4.94) / 5 (5.28) | 4 (3.86) / 4 (4.04) |
| back end, referred to the input (dBm) | +13.46 / +13.32 | +11.83 / +10.94 | +8.00 / +8.48 | +13.97 / +13.44 |
| S11 (dB) | −17.9 / −15.1 | −16.7 / −14.0 | −16.0 / −13.7 | −17.7 / −15.3 |
| power at tt (mW) | 19.12 / 23.45 | | | |

At tt the transistor two-tone read +7.87 dBm at the trimmed code (+8.06 before), +1.85 dBm with
the auxiliary pair off, and P1dB −5.66 dBm. The start-up bench's least main-tail margin through
the LO crossings read 52.2 mV at tt and 54.8 mV at ss_hot (52.0 and 53.5 mV before).

The drawn core splits each main device into two rows of an odd finger count, so the pair has 34
fingers. Two more changes were needed on the extracted core (design notes, item 52). At the
33-finger density a3/b3 read 5.58 at ss, 1.71 V, 85 C with low passives, and the trim picked
code 6 and refused it, so the main tail carries 6.55 mA, 6% denser than the first cut. R_L went to
213 Ω, which keeps the load's drop and the back end's +13 dBm at tt, and the VCM_RF replica's
resistors to 9.6 µm, which give the main tail back its margin through the LO crossings (50.9,
51.4 and 25.7 mV at tt, ss_hot and ff_hot against 51.1, 50.2 and 26.0 mV before, startup bench).
The bleeds stay at 1.08 mA a side (33% of the pair's current). This is the kept design. CI run of
2026-12-25 (`signoff run signoff/clovane.toml`, commit c233db1), extracted core:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| SSB noise figure, estimate (dB) | 15.31 | 13.47 | 16.56 | 17.00 |
| model IIP3 (dBm) | +7.68 | +7.41 | +5.87 | +8.48 |
| model CG (dB) | 8.53 | 9.84 | 8.14 | 6.73 |
| rf_gain CG (dB) | 8.43 | 8.96 | 7.84 | 6.68 |
| trimmed code (a3/b3) | 4 (4.02) | 4 (3.80) | 5 (5.29) | 4 (3.88) |
| power, CODE = 7 (mW) | 24.51 | | | |

Against the starting design the NF falls by 1.8 to 2.0 dB and meets 14 dB at ss_cold alone, the
model's worst IIP3 is +5.87 dBm at ss_hot (+5.67 before), and the power rises by 5.28 mW.
Every locked and project row holds at the four corners, and the back end's own row keeps the
misses at ss_cold and ss_hot that it had. At the crossings (`make crossings`, doc/crossings.rst)
the trim's largest residue is 0.42 step and the model's IIP3 +5.48 dBm at the least, but two
rows miss that the 22-finger design met: the load nodes' margin with the auxiliary pair swept
alone at ss, 1.71 V, −40 C, low passives (0.0964 V against 0.1 V), and VCM_RF's distance from its
DC value in the start-up bench at three sf crossings (11.2 to 15.5 mV against 10 mV).

Both were mended afterwards: the keepers went from 12 to 14 units (0.35 mA a side), and VCM_RF's
decoupling from 1.8 to 4.6 pF, since the ripple was 2·f_LO from the larger pair's gates, not
settling. Single runs at those crossings read 0.1055 V (headroom bench) and 7.1, 5.2 and 5.6 mV
(start-up bench). In the clean-clone CI run of commit d8a2343 the NF, CG and codes read as above,
and the model's IIP3 +7.72, +7.46, +5.91 and +8.53 dBm at tt, ss_cold, ss_hot and ff_hot.

## Outcome

The stretch row stays missed at tt, ss_hot and ff_hot and stays printed in signoff/pending with
these figures. At tt the main pair is still the largest share (41.8% of the IF density as
the estimate counts it). Scaling it further cuts its share as 1/I, but 14 dB at tt needs the
whole density to fall to about 0.7 of the kept design's, which the 30 mW limit does not allow:
the kept design already spends 24.51 mW at tt with CODE = 7.
