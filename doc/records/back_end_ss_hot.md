# Back-end block two-tone at ss_hot

These runs look for a back end that meets `back_end_iip3` (at least +13 dBm referred to the input)
at ss_hot, where the model bench reads +7.99 dBm. None of them meets it, so the row stays open in
signoff/pending.

## Run

| item | value |
|---|---|
| base run | `signoff sim signoff/clovane.toml model --corner ss_hot --samples 0 --out /tmp/mss` |
| date | 2026-12-25, 06:05 to 06:30 UTC |
| deck | `be_tones.sp` from that run folder (core with its tails off, LO buffer running, loads and followers; 2.11 mA a side into XP and XN from current sources, two tones of 0.48 mA differential at 2.440 and 2.460 GHz, 130 ns, window 80 to 130 ns, 8 ps step limit) |
| how | one line of if_load in the run's cells.spice changed for each attempt, then `ngspice -b be_tones.sp` in a copy of the folder |
| view | extracted core (C only), every other block schematic |
| corner | ss_hot (ss, 1.71 V, 85 C, R and C high) |

The X current is the same in every run, so the product's level against the 40 MHz tone compares
the back ends directly. A product 1 dB lower raises the back-end IIP3 by 0.5 dB.

## Results

| attempt | change in if_load | IM3 (dBc) | change (dB) | back-end IIP3, estimated (dBm) | 40 MHz tone (V peak) |
|---|---|---|---|---|---|
| design | none | −58.25 | 0 | +7.99 (model bench) | 0.1008 |
| 1 | bleeds 84 → 110 units (0.7 → 0.92 mA a side), load nodes about 0.1 V higher | −61.77 | −3.5 | +9.8 | 0.1010 |
| 2 | R_L 15% lower (body 4.88 → 4.05 µm) | −63.30 | −5.0 | +10.5 | 0.0893 |
| 3 | followers at twice the current (sinks 16 → 32 units) | −58.19 | +0.1 | +8.0 | 0.1019 |
| 1 with more | bleeds 84 → 134 units (1.12 mA a side) | −62.18 | −3.9 | +10.0 | 0.1004 |
| 1 and 2 | bleeds 110 units and R_L 15% lower | −63.96 | −5.7 | +10.8 | 0.0889 |

The one-tone floor of the design's run stands at −124 dBc, so every product above is far clear of
it.

## Reading

The back end's product at ss_hot falls as the load nodes rise, and not with the followers'
current: the quad runs short of headroom under the loads at the slow, hot corner (load nodes at
1.13 V, X at 0.62 V with the LO phase high). Raising the load nodes by more bleed current gains at
most 3.9 dB, and a lower R_L costs the gain it buys back. The best combination tried reaches about
+10.8 dBm at 1.1 dB less conversion gain, short of +13 dBm, and the design is left as it was.
