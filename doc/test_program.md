# Clovane test program

The cancelling code is found on the tester from DC sweeps alone, with no RF source. You put the
part in test mode (TM = 1), which holds the LO static (LP high, LN low) and routes IFP/IFN to the
test bus ATBP/ATBN. The quad then passes the pairs' currents straight to the loads, and the
differential bus voltage y = V(ATBP) − V(ATBN) is a DC image of the transconductors.

## Sweep conditions

Drive RFP/RFN from a floating differential DC source, 50 Ω a side, with no common-mode current,
so that the termination's centre tap keeps VCM_RF. Sweep the pins over ±60 mV in 41 points and
read y with a meter of 1 MΩ or more. Fit each sweep to fifth order (`clovane/trim.py`).

| step | pins | result |
|---|---|---|
| 1 | TSEL = 01 | a1 = c1, a3 = c3 of the main pair |
| 2 | TSEL = 10, CODE = 7 | b1 = −c1/7, b3 = −c3/7, the auxiliary pair per code step |
| 3 | none | code = round(a3/b3) |
| 4 | TSEL = 11 at the code | G_T = c1, predicted gain CG_pred = 20·log10(G_T·2/π) |

## Gain modes

Run the four steps once in each gain mode that the system will use, with MODE held at that mode
throughout: test mode runs in the selected mode, so the sweeps see the halves, auxiliary current
and load of that mode. Store one code for each mode (three codes in all), and have the system set
MODE and CODE together. A part that refuses in any mode it will use is refused.

## Refusals

The trim gives no code, and the part fails, when any of these holds:

| reason | rule |
|---|---|
| atb_window | a single-ended bus level leaves 0.25 V … VDD − 0.45 V |
| vcm_moved | VCM_RF moves more than 5 mV over a sweep |
| fit_disagree | fits over ±60 mV and over ±42 mV disagree on c3 by more than 5% (main and auxiliary sweeps) |
| aux_straight | b1 and a1 differ in sign: the auxiliary pair adds to the main pair |
| code_range | round(a3/b3) falls outside 0 … 7 |
| no_null | the composite cubic at the code exceeds 0.75 of one code step's b3 |
| points, span, input | fewer than 21 points, a sweep that does not span ±60 mV to 10%, or a missing or garbled file |

## Composite-null rule, not used

`python3 -m clovane.trim rule` also implements a rule that sweeps TSEL = 11 at two codes
bracketing a3/b3, takes the code where the composite cubic crosses zero, and adds a fixed RF
offset of 0.2 step. It was tried against the RF-optimal code and is not part of this program:
at ss_hot it picks code 5, as round(a3/b3) does, where the transistor two-tone reads code 6
1.07 dB better (doc/records/code_sweep.md, doc/records/trim_rule.md). You should store
round(a3/b3) as above.

## Command line

    python3 -m clovane.trim pick --main MAIN.dat --aux AUX.dat [--vdd 1.8]
    python3 -m clovane.trim gain --both BOTH.dat --b3 B3 [--code N --vdd 1.8]

Each sweep file is an ngspice `wrdata` table (written with `wr_singlescale` and `wr_vecnames`)
with the columns vin, atbp, atbn and vcm. The command prints one `name = value` a line. It exits
with 1 on a refusal, with the reason on standard error, and with 2 on bad input.
