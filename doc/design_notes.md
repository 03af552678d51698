# Clovane design notes

Each failure met while designing, with its cause and its fix. Each figure comes from the run
named beside it: items 1 to 21 from schematic runs (transistors, estimated wire loads), the later
ones from runs on the extracted core unless they say otherwise.

## Plan changes
- **gm_aux has a VDD port** (ports `RFP RFN XP XN VBN EN0 EN1 EN2 VDD VSS`). Each segment's tail
  gate is passed to VBN or clamped to VSS; the clamp needs the enable's complement, which a local
  inverter makes from VDD. A footer switch instead would have cost mirror accuracy (a 20 mV drop
  is ~18% of current at gm/ID ~ 9).
- **if_load has a bleed enable** (ports `OP ON IFP IFN VBN VBP EN ENBL VDD VSS`), driven by the
  logic's EN_BLEED, which follows the main tail. With the auxiliary pair swept alone
  (TSEL = 10, CODE = 7) its 0.7 mA a side would equal the bleeds' 0.7 mA, R_L would carry nothing,
  and OP/ON would be pushed to the rail with the bleeds in triode: the fitted cubic would be the
  bleeds'. Row `aux_sweep_load_margin` keeps it (rf_gain).
- **The trim refuses instead of clamping** a code outside 0…7, and refuses a composite cubic
  above 0.75 of one code step's b3 at the picked code (`clovane/trim.py`): a part whose auxiliary
  pair cannot null the main pair's cubic (wired straight, or too weak) is no trim. It also refuses
  an auxiliary sweep whose b1 has the wrong sign (a straight-wired pair).

## Failures and fixes
1. **The load's PMOS bleeds were the back end's main cubic.** First cut: bleed units 2 um / 0.5 um
   (gm/ID ~ 7.5). Scratch DC sweep at tt (pair replaced by ideal currents at X): the load's
   c3/c1 = −3678 /A², −1.0 /V² referred to the input, a quarter of the pair's own −3.9 /V². With
   ideal bleeds the load was linear to 1e-4, so the cause was the bleeds' output conductance,
   which rises from 0.08 to 0.2 mS as Vsd falls to 0.25 V at the sweep's high side. Fix: 4 um / 0.5 um
   units (gm/ID ~ 10, Vdsat ~ 0.15 V), which halved it.
2. **The test bus bent the auxiliary sweep.** With the auxiliary pair alone the IF levels sit near
   1.0 V, where standard-Vt transmission gates are nearly off (Vtn with body effect plus |Vtp| is
   more than the supply), and their resistance meets the 1 Mohm meter: the fitted b3 came out 13%
   low and moved the trim from the pair's own null (a3/b3 = 3.0) to 3.6. Fix: lvt transmission
   gates (L = 0.35 um). The follower itself was linear to 0.3% across 1.2–1.66 V.
3. **The follower sinks ran out of headroom at ss_cold.** IF level 0.39 V at DC, 0.19 V at the
   sweep's end (ATB window 0.25 V): the lvt follower's Vgs at −40 C was 0.74 V at 1 mA. Doubling its
   width alone did not move it. First fix: 0.5 mA followers of 144 um with 0.5 mA sinks (scratch
   sweep: least IF level 0.27 V). In the whole circuit (rf_gain at ss_cold, 0.125 mA auxiliary units)
   the both sweep still reached 0.2497 V. Raising the bleeds to 0.8 mA cured ss_cold but lifted OP
   at ff_hot (R_L lowest) until the bleeds neared triode, and the trim's composite residue grew to
   0.97 of a code step there (refused). Fix: bleeds back at 0.7 mA, followers of 192 um at 0.4 mA
   (gm/ID ~ 19) with 0.4 mA sinks: ss_cold passes the window with the sinks 0.11 V beyond Vdsat,
   ff_hot's residue is 0.15 step.
4. **The RF tone never reached the mixer, and the bench still printed a gain.** Two `sin()` specs on
   one source line: ngspice keeps the last, whose amplitude was 0. The conversion gain came out as
   1.9 dB, the ratio of two numerical floors. Fix: one source a tone, in series; the RF benches
   now fail when the pin amplitude is not within 0.5–1.5 of the expected value.
5. **The power bench grounded the RF pins.** 50 ohm to a grounded source a side overrode the
   VCM_RF replica (25 ohm against ~ 2 kohm): VCM_RF fell to 5 mV, the pair was off, 8 mW. Fix: the
   source reaches the pins through bench coupling capacitors (RF benches) or floats (test sweeps).
6. **The two-tone floor was the bias network's settling.** Window 15–65 ns: the one-tone run's 20 MHz
   bin read −67 dBc, the trimmed product −64 dBc (2.9 dB margin; the bench refuses < 20 dB). A window
   from 35 ns put the floor at −93 dBc (same run, tt). Fix: settle 35 ns, window 35–85 ns. With
   the final LO buffer the IF output rings down with ~ 9 ns and the floor from 35 ns was −70 dBc,
   9 dB under the trimmed product; the bench now waits 60 ns (window 60–110 ns, floor −85 dBc).
7. **The IF pole missed at ss_hot**: 195.6 MHz with 22 um x 22 um pole capacitors (R_L 407 ohm there,
   the load node ~ 1.3 pF; the follower's own output pole ~ 760 MHz costs 1.6 dB at 196 MHz). Fix:
   19 um x 19 um capacitors (227 MHz), then 17 um x 17 um once the followers ran at 0.4 mA (212 MHz
   with 19 um, 233 MHz with 17 um, if_band at ss_hot).
8. **The trim's code left its range at ss_hot.** With 0.1 mA auxiliary units the null sat at
   a3/b3 = 4.7 at tt and 7.5 at ss_hot (refused: the weak-inversion cubic falls with (n Ut)^2 when
   hot). The scratch sweeps that had chosen 0.1 mA ran without signoff's interpreter settings and
   read the ratio ~ 15% low. Fix: 0.125 mA units; rf_gain gives 4.0 (tt), 3.6 (ss_cold), 6.0 (ss_hot),
   4.2 (ff_hot). Sizing runs are now made through signoff's own runs.
9. **The test sweep lost its 41st point** to rounding of the stop value; the sweep now stops half a
   step past its end.
10. **Power-down leakage read as a missing prefix**: 0.0033 uA at tt is a real figure; the bench
   lists `idd_ua` under `as_printed`.
11. **PMOS gm/ID is not monotonic in Vgs** in the kit's model (a bump near |Vgs| = 0.66 V at
    L = 0.15 um, a plateau near 17 at L = 0.5 um). The gm/ID lookup takes the crossing at the highest
    Vgs. The tables also say where the sweep really ended (a step below VDD).
12. **The bleeds' gates floated in normal mode at ss_cold.** Their gate switch was a PMOS alone,
    passing VBP, which sits at 0.47 V there (1.24 V below VDD, beyond |Vtp|). The DC sweeps still
    found VBP on the gates (an operating point settles through a subthreshold device), but in the
    RF transient the gates drifted and OP fell to 0.7 V (1.07 V in test mode): CG 4.1 dB against a
    10.5 dB prediction. Fix: a transmission gate (rf_gain at ss_cold: the load back at test-mode level).
13. **The auxiliary pair ran in triode at ss_cold.** Its source sits above the main pair's by the
    difference of their overdrives, and the X nodes sit at LP − Vgs(switch): with the replica's
    0.33 V of tail voltage the aux pair had −0.08 V of headroom in the both sweep (+0.33 V swept
    alone, where X is higher), so the composite cubic left superposition (residue 0.75 of a step)
    and the RF gain fell short of the test-mode prediction. First step: 0.24 V of tail voltage
    (replica resistor 2.7 kohm): residue 0.72, CG at ss_cold 7.5 dB, still −3.2 dB from the
    prediction. The printed aux headroom (−0.08 V) then turned out to be a disabled segment's (at
    code 4 segment 0 is off and its source floats up to X); the conducting units had +0.22 V in the
    sweeps. The real loss was in normal mode: X dips to 0.33 V through the LO crossings at ss_cold,
    level with the aux pair's source (0.33 V) and 0.1 V above the main pair's. And lowering the tail
    voltage alone put the main tail in triode at ff_hot (Vdsat 0.21 V), where the trim was refused
    (a3/b3 = 7.5 with 0.2 V, residue 0.84 with 0.24 V). Fix, in three parts: NMOS mirror units of
    4 um / 0.5 um (Vdsat of the tail 0.11–0.16 V over the corners, from 0.15–0.22 V); the replica at
    0.20 V of tail voltage (2.3 kohm); PMOS mirror units of 8 um / 0.5 um, so that the bleeds keep
    saturation at ff_hot's high side (|Vdsat| 0.13 V from 0.19 V: their compression had inflated the
    main cubic by ~ 15% there). rf_gain: residue 0.24 (tt), 0.24 (ss_cold), 0.48 (ss_hot), 0.03
    (ff_hot); CG less the test-mode prediction −0.51, −0.46, −0.77, −0.53 dB. The headroom print
    now watches only enabled segments. Tried and rejected on the way: the quad's body on its
    source (ss_cold CG 6.3 dB, and the isolated p-well's capacitance is not modelled).
14. **The doubled mirror gates slowed the bias lines' settling** into the two-tone window again
    (one-tone floor −58 dBc from 35 ns). Fix: 250 ohm from the reference diode to VBN (from 1 kohm)
    and an 8 um main tail-gate switch (from 2 um): −83 dBc (tt, 35 ns); IF-pole capacitors 15 um x
    15 um to make up for the wider bleeds' drain capacitance (if_band, ss_hot: 236 MHz).

## LO buffer
The buffer takes LOP/LON (a 2.4 GHz sine, 0.3 V peak a side from 50 ohm, 0 V DC) to LP/LN, the
quad's gates, rail to rail. Each phase passes a MIM coupling capacitor C_c, a self-biased
NAND2(IN, RUN) stage S1 with a res_high_po feedback resistor R_f and a switch across it, a copy S2
without feedback, a NAND2 S3 for hold gating, and a taper S4 to S7. LP is driven from the LON
path and LN from the LOP path (7 inversions). With RUN high, LP and LN are the LO's two phases,
both high near each crossing. With RUN low, LP = HOLD_P, LN = 0, and no static current flows from
VDD.

The overlap comes from skew in the output path. The edge that ends as an LP (LN) rise passes S3's
PMOS, S4's NMOS, S5's PMOS, S6's NMOS and S7's PMOS, which are sized strong against their partners
(S3's NMOS are stacked, S5's and S7's PMOS are 4x and 6x their NMOS). The rise runs 20 to 30 ps
ahead of the fall, each phase is high for 54 to 58% of the period, and LP and LN cross at 0.73 to
0.85 of VDD over the four corners (startup). Since the skew is a ratio of P to N strength, ss at
85 C has the most overlap and ss at -40 C the least. Both phases pass through the same gates (S3
of LN has its gate input tied high), so their delays are equal.

In power-down S1 and S2 are held by their RUN footer and a small PMOS pull-up. The switch across
R_f stays closed while RUN is low and for a few ns after it rises (EQ = NAND(RUN, RUN delayed by
an RC and two kit inverters)), so IN sits at VDD in power-down with no class-A current, and at release S1 is
diode-connected and pulls C_c's inner plate to its trip point in a few ns instead of R_f·C_c. PMOS
that stand off the full supply in power-down (S3, S5, S7) have L = 0.18 um, since at ff and 85 C an
L = 0.15 um pfet_01v8 leaks about 40 nA/um against 0.15 nA/um at 0.18 um.

15. **A cross-coupled NAND2 pair for the overlap regenerated like a latch**: overlap 50–65 ps and
    high time 65–75% (the start-up bench counts a cycle outside 40–60% as 0). Replaced by skew in the
    output path: the gates towards each rising output are sized strong against their partners.
16. **The first input stage, with a PMOS header and standard devices, barely switched at ss_cold**:
    0.53 V of output for a 0.59 V input, high time 0.78. Fix: lvt input NMOS, NAND2 gating through an
    NMOS footer.
17. **Output-stage leakage in power-down**: L = 0.15 um PMOS off across the full supply drew 4.2 uA at
    ff_hot (38 nA/um there, against 0.14 nA/um at L = 0.18 um). Fix: L = 0.18 um for those PMOS.
18. **dlygate4sd3_1 delay cells drew 3.7 uA at ss_hot in power-down** (their L = 0.5 um hvt PMOS
    in these models); replaced by dlymetal6s6s_1.
19. **The coupling capacitor's inner plate still charged tens of uA at 30 ns** after the supply ramp
    with 2 um pull-ups: 3 um pull-up and switch PMOS.
20. **The switch across R_f opened too early**: with R_f = 50 kohm and 8 delay cells it released after
    1.3 ns, 0.12 V from the final bias. Fix: R_f ~ 21 kohm and 16 delay cells (2–3.4 ns of hold).
21. **Bench traps**: a node named `eq` breaks ngspice expressions (an operator); a 10–90% fall
    measured from a fixed start can split two edges (now measured from the first crossing).

## Core split and corners
22. **The auxiliary-alone sweep pushed the loads to within 0.07 V of VDD.** With the main tail and
    the bleeds off, the auxiliary pair at code 7 (0.875 mA) steers most of its current to one side
    at the sweep's ends (gm/ID ~ 18), so R_L on the other side carried ~ 0.2 mA: the row
    `aux_sweep_load_margin` read 0.072 V at tt and 0.068 V at ff_hot against its 0.1 V. Fix: a
    keeper of 0.15 mA a side (6 NMOS mirror units) in if_load, on only with the loads on and the
    bleeds off, which is the main tail's off state. It is common mode, so b1 and b3 keep their
    values (code ratio 3.87 to 3.89 at tt). rf_gain: 0.129 V at tt, 0.119 V at ff_hot.

23. **Full contact strips on every drain doubled the X nodes' wiring.** The first drawing gave each
    source/drain column licons, li and a met1 strip along the whole 4 um finger: the X nodes came
    to about 80 fF each, against the 30 fF budget, mostly met1 beside the main pair's S straps.
    Fix: the X nodes and the quad's drains are contacted only within 0.6 um of their met2 track;
    only S keeps full met1 straps, and the auxiliary sources keep full li. Extracted: XP 25.5 fF,
    XN 26.5 fF (`signoff extract signoff/core.toml core`). The cost is spreading resistance in
    those columns, which a C-only extraction cannot show. A scratch RC extraction of the same GDS,
    in a DC bench at tt with 2 mA a side and the quad static, put 45 mV more across the quad and
    28 mV less between X and S than the C-only netlist; contacting X along the whole finger (li
    strips, 43 fF on X) recovered only 8 mV of that. The headroom rows keep more margin than this
    at every corner (least pair headroom 0.19 V, quad 0.16 V, ss_hot).

24. **The bias lines took ~ 110 ns to settle after power-down release**, so the whole-circuit
    start-up bench found VCM_RF 0.5 to 1.0 V short of its DC value at 100 ns, the pairs unbiased
    and the quad unloaded, at every corner and at every crossing. The 100 uA reference alone
    charged VBN's ~ 3.3 pF of mirror gates and filter capacitor (30 mV/ns, 30 ns), the PMOS line
    followed only once VBN passed threshold and then charged the bleeds' ~ 6 pF of gates through
    a 2 um transmission gate, and the 92 uA replica charged VCM_RF last (scratch run at tt: VBN
    within 5 mV at 129 ns, VBP at 132 ns, VCM_RF within 10 mV at 153 ns, PD released at 40 ns).
    Fix: the reference diode feeds three lines of 0.4 mA each, in parallel (VBPI for the replica
    and the VBN diode, VBN from a 16-unit diode, and VBP for the bleeds alone), the replica runs at
    0.37 mA into four pair fingers, and the bleeds' gate switch is 8 um. Same run: every line
    settled by 62 ns, 22 ns after release; startup at tt prints VCM_RF 5.1 mV from its DC value
    (LO ripple) and a swing ratio of 1.12. The cost is 1.3 mA of supply current (power 19.2 mW at
    tt, from 16.8). The tails now reach IREF through two mirrors whose drains sit at other
    voltages than their diodes', which is the likely cause of a shift at ss_cold (the currents
    were not measured apart): a3/b3 went from 3.47 to 3.67 there, the code from 3 to 4, CG from 10.69 to 9.23 dB and CG less
    the prediction from -0.46 to -1.06 dB (rf_gain, schematic core). Every row still holds, and
    the spread of CG less the prediction is 0.59 dB against 1 dB.
25. **The keepers left 0.0994 V at the slow, cold, low-resistance crossing** (ss, 1.71 V, -40 C,
    R and C low), against the 0.1 V of `aux_sweep_load_margin`. Fix: 0.2 mA a side (8 units).
26. **The two-tone floor was VCM_RF relaxing against the bench capacitor.** With the 100 pF from
    the floating RF sources' common node to ground, VCM_RF (about 3 kohm from the old replica)
    relaxed with ~ 1 us after the LO started, and later windows or a finer time step lowered the
    one-tone floor only to -91 dBc (window from 100 ns; 1 ps steps and reltol = 1e-4 moved it by
    less than 0.1 dB). The tones are differential, so the capacitor carries only common-mode
    current; two_tone uses 1 pF, which a balun's common-mode capacitance resembles: floor -102 dBc,
    product -66.5 dBc, margin 35 dB (tt, schematic core, old bias). The trimmed product moved by
    0.07 dB.
27. **The LO loop bench had no operating point with the LO at rest**: both phases rest low, so X
    and S fell to -0.66 V with the tails as bench sources. The bench puts a 0.3 V offset into the
    LON path's feedback, outside the loop under test, so that LP rests high.
28. **The start-up transient ran twice as long as it needed** with 2.08 ps steps. On the same grid
    of 200 points a period, steps of at most 5 ps halve the run and move the edges by 0.5 ps and
    the crossing by 0.003 of VDD (startup at tt), so the bench takes them.

## Model
29. **The back end's DC sweep could not be fitted over ±0.9 of its bias.** At the main sweep's
    bias (1.79 mA a side, tt) a sweep of ±1.6 mA a side took one quad side near cut-off; fits of
    order 5, 7 and 9 left 2.6, 1.3 and 0.4 mV rms and disagreed on the sign of the cubic, and the
    model's a3/b3 read 2.95 against the trim's 3.92. Fix: each back-end sweep spans 1.6 times the
    current of its own test sweep (the sweep's ATB excursion over the load's slope); the order-7
    fit then leaves 6 µV rms, a3/b3 reads 3.51 and the model's code is the trim's.
30. **Static .noise at the IF reads the pairs' flicker noise.** With the LO frozen, the main pair
    alone at tt gives 7.5 nV/√Hz at 40 MHz referred to the EMF, falling to 5.1 nV/√Hz above
    250 MHz; a switching mixer moves that flicker to the LO's harmonics. Fix: the stage before
    the quad is taken at its least density at or above 200 MHz, and only that level folds; the
    back end's density is taken at the IF.
31. **The X node's impedance ratio is not the current that reaches the quad.** |Z_X(2.44 GHz)| /
    |Z_X(1 MHz)| = 0.72 at tt, which would have cost 2.8 dB of gain in the model; most of it is
    the quad's drain feedback through R_L at DC, gone at RF where the IF capacitors ground OP and
    ON. Fix: the share that enters the quad is Re(Y_X)/Y_X at 2.44 GHz (0.97). The model's CG then
    reads 8.50 dB against 8.35 dB from rf_gain on the extracted core.
32. **The back-end block two-tone read its own settling.** With the window from 10 ns the one-tone
    floor stood at −76 dBc at tt: the IF's differential level still moved 20 µV between 10 and
    17 ns. A window from 20 ns brought it to −94 dBc at tt, but at ss_cold and ss_hot the floor
    still stood at −63 and −76.5 dBc, 3.6 dB above and 18.4 dB below the product, and the bench
    refused both corners. A 130 ns run at ss_cold showed the floor falling to −81 dBc from 50 ns
    and −91 dBc from 80 ns. Fix: window 80–130 ns at every corner, the tones 5 dB above the
    transistor two-tone's X current (at ss_cold the product then stands 26 dB above its floor).
    An 8 ps step limit moved the product by 0.2 dB from 4 ps at tt and costs 0.6 of the CPU time;
    16 ps moved it by 0.5 dB at ss_cold and was not taken.
33. **Bench traps in the model's decks**: .noise needs an AC value on its input source (alter
    acmag before it); a `save` list leaves .noise nothing to write, so it runs first; `ac lin 2`
    between two frequencies gave one point; each .noise with several points leaves a spectrum
    plot and a totals plot, so the spectra are noise1, noise3, and so on.

34. **Fault B: a capacitor on the main pair's source node moves no row.** A 30 × 30 µm MIM
    capacitor (about 1.9 pF) from S to VSS in tails.spice leaves every DC sweep as it was (trim
    at code 4, a3/b3 3.92) and takes the source node's response at 2f from −1.8 dB at −20° to
    −6.1 dB at −56° (model bench at tt, patched copy). It shrinks the main pair's RF cubic, but
    the model's IIP3-optimal code stays 4 and its IIP3 at code 4 rises from +7.58 to +9.01 dBm,
    so no row fails. The auxiliary segments carry a larger share of their cubic through their
    source nodes (1.27 of it, against 0.68 for the main pair, at tt): capacitors of about 0.2,
    0.4 and 0.8 pF on SA0, SA1 and SA2 move the model's optimal code from 4 to 6 with the trim
    still at 4 (IIP3 at code 4 +5.06 dBm). That is the planted fault B.

35. **The back end misses +13 dBm at the slow corners.** The model bench's block two-tone reads
    +13.03, +11.57, +7.99 and +14.09 dBm at tt, ss_cold, ss_hot and ff_hot (referred to the
    input). At ss_hot the load nodes sit at 1.13 V and X at 0.62 V with the LO phase high, so the
    quad has little headroom under the loads. More bleed current, a lower R_L and stronger
    followers were tried on the block (doc/records/back_end_ss_hot.md): the best reached about
    +10.8 dBm at 1.1 dB less gain. The trimmed mixer's IIP3 from the model is still +5.67 dBm at
    ss_hot against the specification's −3 dBm, and the row `back_end_iip3` stays open with its
    figures in signoff/pending.

## Records
36. **The RF null sits 0.54 step above the DC null at tt.** The code sweep on the extracted core
    (`make code_sweep`, -25 dBm a tone, doc/records/code_sweep.md) puts the least two-tone
    product between codes at 4.46, where the DC trim reads a3/b3 = 3.92. The product also keeps a
    part in quadrature that grows with code (0.15e-3 of the fundamental at code 0, 0.53e-3 at
    code 5), so the deepest product is only -66.5 dBc. Cause: the source nodes' shunting at 2f,
    which the DC sweeps cannot see (review R4). The trimmed code 4 is still the RF-optimal code
    (IIP3 +7.63 dBm, +7.45 dBm at code 5), with 0.035 step to spare, and the aim of half a step
    between the nulls is missed. Smaller auxiliary source nodes would shrink both the shift and
    the quadrature part; the design keeps them, since the trimmed code is the RF-optimal one.

37. **The transistor two-tone read no figure at ss_cold.** `make two_tone_corners` ran CI's
    two_tone at every corner: at ss_cold the trimmed product stood 14.4 dB above its one-tone floor
    in the 100–150 ns window, and the bench refused. Cause: the circuit was still settling. A 300
    ns run at ss_cold (code 4, the tones and the one-tone floor, 2 ps steps, scratch copy of the
    bench) read the floor at −76.8, −89.4, −97.6 and −104.0 dBc in windows from 100, 125, 150 and
    200 ns, while the product held at −65.0 dBc (±0.3 dB) from 125 ns on. The IF's differential DC
    level fell by a decade in about 35 ns (−17.5 µV at 100 ns, −21.7 µV at the end) and the load
    nodes' common mode moved with it. At ss_hot the floor is at −157 dBc in the 100 ns window, so
    the slow tail belongs to the cold corner. The node that sets it was not isolated, and a finer
    step was not tried since the floor fell with the window start at a fixed step. Fix: two_tone
    opens its window at 150 ns below 0 C (a 200 ns run) and keeps 100 ns at the warm corners, so
    CI's tt run is no longer. ss_cold then reads +7.43 dBm with the product 32.7 dB above its floor
    (doc/records/two_tone_corners.md).

## Simulation cost
38. **The LO hold's delay chain took a third of every transient.** Sixteen dlymetal6s6s_1 cells
    (192 devices, all static after release) cost about 37% of the CPU time of every whole-circuit
    transient (rf_gain's one-tone run at tt: 148 s with them, 94 s without), and made ngspice
    step gmin at each point of a DC sweep (17 to 22 s a sweep, against about 4 s). Fix: R_D =
    21 kohm (res_high_po) into a 9 x 9 um MIM capacitor, squared by two inverters. The hold reads
    3.3, 4.5, 4.6 and 2.6 ns after RUN at tt, ss_cold, ss_hot and ff_hot, and startup and
    power_down print the same swing ratio, VCM_RF, crossing and power-down current as before
    (`signoff sim signoff/clovane.toml startup power_down --corner tt,ss_cold,ss_hot,ff_hot
    --samples 0`, schematic lo_buffer).

39. **The block two-tone waited 80 ns at every corner.** The 80–130 ns window of item 32 was
    set by ss_cold, where the one-tone floor's 20 MHz residue still decays with a time constant
    of about 19 ns (margin 16.9 dB from 50 ns, 26.2 dB from 80 ns). At tt the product read from
    any window starting between 20 and 80 ns agrees within 0.3 dB and 3° (floor margin 33 dB
    from 30 ns), at ss_hot within 0.8% from 40 ns and at ff_hot within 0.2% from 20 ns (model
    bench, each corner's 130 ns runs read in 50 ns windows). A 16 ps step was tried as well: it
    costs 0.4 s a simulated ns against 0.58 s, but it moved the product at tt by 1.9 dB and 20°
    and showed a slow settling of its own, so it was not taken. At the crossings (runs of the
    trim-rule record, read the same way) the supply matters too: at sf, 1.71 V, 85 C the product
    from 40 ns lies 9% from the one from 80 ns while its floor margin still reads 21.5 dB, so the
    margin alone does not show the settling. Fix: the window starts at 40 ns at 1.8 V and above
    from 0 C up, and at 80 ns otherwise, so that every tt run (the corner, the mismatch samples
    and the fault) and ff_hot save 40 ns of each block two-tone. The model bench at tt then took 127 CPU
    seconds against 198, one ngspice at a time, and read IIP3 +7.63 dBm against +7.59 dBm and
    the back end +13.18 dBm against +13.03 dBm (floor margin 35.0 dB).

## Trim rule
40. **The composite-null rule's first pair missed the null at ss_cold and ss_hot.** With the
    pair at k0 = floor(a3/b3 + 0.3 + 0.2), the model bench's rule refused both corners: at
    ss_cold a3/b3 = 3.67 put the pair at 4 and 5 and k_DC at 3.40, and at ss_hot a3/b3 = 4.94 put
    it at 5 and 6 and k_DC at 4.49, each more than 0.25 step outside the swept codes. Cause: the
    composite null lies below a3/b3 at every locked corner (k_DC − a3/b3 = −0.15, −0.25, −0.43
    and −0.05 at tt, ss_cold, ss_hot and ff_hot), where the bracket assumed +0.3. Fix: d = −0.2,
    so that the pair is floor(a3/b3) and the code above it. It then brackets k_DC at the four
    corners and at every crossing where the model bench ran, whose departures reach −0.42
    (ss, 1.71 V, −40 C, low passives) and +0.32 (ff, 1.89 V, 85 C, high passives). Runs: the
    model bench at each corner and crossing (`make trim_rule`, doc/records/trim_rule.md).

41. **The rule does not track the model's optimum at ss_hot.** In the model, the rule's code is
    the trim's at the four locked corners. At ss_hot both pick 5 where the model's chains over
    the codes peak at 6 (+6.05 against +5.30 dBm, 0.74 dB), and at fs, 1.89 V, 85 C both pick 4
    where the model peaks at 5 (0.78 dB). The rule gains where round(a3/b3) falls a step low:
    2.18 dB at ff, 1.89 V, 85 C with high passives, 1.23 and 0.67 dB at sf, −40 C. Cause: at
    ss_hot the composite null lies at k_DC = 4.51, and round(k_DC + δ) reaches 6 only with an RF
    offset of 0.99 step or more, far beyond the 0.13 to 0.25 allowed.
    Note that the model's chains over the codes add the TSEL=01 and TSEL=10 fits, and so carry
    none of the composite departure. Chains built from the rule's own TSEL=11 sweeps read +4.05
    and +5.67 dBm at codes 4 and 5 at ss_hot (+3.70 and +5.30 by superposition), and at ff,
    1.89 V, −40 C they put code 4 1.14 dB above code 3, where superposition prefers 3 (item 43
    carries the departure into the model's chains). With it, the model's loss at ss_hot falls to
    0.44 dB, but it reads 1.14 dB at ff, 1.89 V, −40 C and 0.95 dB at fs, 1.89 V, 85 C (model
    bench at the corners and `make crossings`, doc/records/trim_rule.md). The transistor code
    sweep at ss_hot settles it: code 6 reads +8.39 dBm against +7.32 dBm at the rule's and the
    trim's code 5, 1.07 dB below the best, beyond the 0.5 dB that keeping the rule needs. The
    rule is not kept. The
    trim stays round(a3/b3), the model bench prints the rule beside it, and the row on the
    model's code gap stays at one step.

42. **The model bench gives no figure at four crossings.** Its back-end block two-tone stood
    14.5, 15.8, 15.2 and 18.7 dB above the one-tone floor at ss, 1.71 V, 85 C with low passives,
    and at fs with 1.71 V and −40 C, 1.71 V and 85 C, and 1.89 V and −40 C, short of the 20 dB
    that the bench requires, so it stopped before the model. The window (80 to 130 ns, item 32)
    was not moved here, and these crossings are listed with their figures in doc/crossings.rst.

## Records, second round
43. **The model's code sweep ignored the composite sweep's departure.** The model's IIP3 at the
    trimmed code comes from the composite (TSEL=11) polynomial, but its sweep over codes used plain
    superposition, main + code/7 · aux7, so the two disagreed at the trimmed code itself (+5.30
    against +5.67 dBm at ss_hot). Against the transistor code sweeps the superposed chains read an
    in-phase product slope per code about 20% steeper than the transistors' at tt and ss_hot. Fix:
    each code's polynomial carries the composite's departure at the trimmed code, scaled with the
    code. A scratch replay of the model bench on the files of its runs at tt and ss_hot puts the
    rms distance of the complex product from the transistor code sweep at 1.77e-4 instead of
    2.97e-4 of the fundamental at tt (codes 0 to 7) and at 3.34e-4 instead of 3.74e-4 at ss_hot
    (codes 4 to 6), and the model's optimal code stays 4 and 6. In the two_tone_corners record the
    model then reads +6.76, +8.47, +7.47 and +5.18 dBm at codes 3 to 6 at ff_hot, against +6.55,
    +8.63, +8.72 and +6.21 dBm on transistors.
44. **At ss_hot the model's optimal code is right and its level is low.** The transistor two-tone
    at ss_hot (`make code_sweep CORNER=ss_hot`, doc/records/code_sweep.md) reads +1.08, +5.12,
    +7.32, +8.39 and +5.62 dBm at codes 0 and 4 to 7, so code 6, the model's optimum, beats the
    trim's code 5 by 1.07 dB, and the null between codes lies at 5.74, 0.81 step above a3/b3 =
    4.94. The model reads +0.14, +3.93, +5.67, +6.11 and +3.94 dBm at those codes (model bench at
    ss_hot in doc/records/two_tone_corners.md). Its product holds about 3e-4 of the fundamental
    more in quadrature at codes 4 to 7 (its imaginary part −6.41e-4 against −3.38e-4 at code 5),
    which only the source-node re-weighting can supply: the composite cubic is real and the back
    end's quadrature is 0.8e-4. At code 0 the model's in-phase product is also 5.9e-4 too large
    (−30.5e-4 against −24.6e-4). That excess lies in the back end's share (−9.5e-4) or in the main
    pair's RF cubic, which a code sweep cannot separate, while at tt the model is within 0.7e-4 at
    code 0. The back end's block two-tone was rerun at ss_hot (a scratch copy of its deck) at the X
    current that the model estimates for the transistor two-tone instead of 5 dB above it, and its
    ratio (4.07e-4) follows the cubic scaling of the +5 dB run (3.87e-4), so the raised drive is
    not the cause. Neither term was changed. The model stays pessimistic there (+5.67 against +7.32
    dBm at the trimmed code).

## Integrator's figures
45. **The IIP2 floor was the IF output's settling.** With two tones of −15 dBm read in a 25–75 ns
    window, the one-tone floor at 40 MHz stood at −86 to −87 dBc in four of the first five tt
    mismatch samples (−122 dBc in the fifth), and fell as the window moved later (−81, −85 and
    −87 dBc from 15, 20 and 25 ns in sample 2). Only one sample's product stood 20 dB above it, so
    the others gave bounds near +51 dBm. Fix: the window from 100 ns, as in the IIP3 bench (150 ns
    transients, about twice the cost of a sample).

## Noise
46. **The noise estimate still counted part of the pairs' flicker.** The stage before the quad was
    taken at its least EMF-referred density at or above 200 MHz (item 30), but ngspice's
    per-device split of the static run at tt shows the main pair's 1/f at 78% of its own density
    at 40 MHz and still about a fifth at 640 MHz. A switching function with no DC part moves all
    of it away from the IF. Fix: .noise runs with a summary count, and the model takes the
    termination's, the pairs' and the tails' thermal parts device by device (the core's devices
    grouped by their nets, so that the renumbered extraction reads the same), while the quad and
    every block after it keep their whole density at the IF. The estimate at tt fell from 17.85 to
    17.18 dB (model bench, extracted core).
47. **The bleeds' margin allows 46 Ω of source degeneration, not 100 Ω, and the crossings allow
    none.** The estimate of 100 Ω came from the margin at ss_cold and ss_hot, but undegenerated
    bleeds have least margin at ff_hot among the locked corners, 0.084 V beyond abs(Vdsat) at the
    main sweep's ends (0.099, 0.105 and 0.143 V at tt, ss_cold and ss_hot; headroom bench,
    schematic core). R_S of 46 Ω (with 80 Ω at 4/7 of its width under the bias diode, so that the
    mirror keeps 0.7 mA) left 0.062, 0.064, 0.101 and 0.052 V and took the model's NF at tt from
    17.18 to 16.99 dB. At the crossings it failed: the trim refused at ss, 1.71 V with low
    passives (a clipped main sweep at −40 C, a composite residue of 1.64 steps at 85 C), and the
    margin read 0.039 V at ff, 1.71 V, 85 C, low passives. The undegenerated bleeds read 0.042,
    0.054 and 0.070 V at those three crossings. Fix: no degeneration, and the crossings carry the
    bleed margin as a row, so that the miss at ss, 1.71 V, −40 C, low passives is listed.
48. **Auxiliary units deep in weak inversion lose their cubic at RF.** Units of 14 × 4 µm at
    L = 0.25 µm on 0.05 mA tails (gm/ID 22 in the tables, 23.1 in the circuit at tt) in place of
    5 × 4 µm units on 0.125 mA (gm/ID 18) still trim to code 4 at tt and halve the auxiliary gm at
    the null, and the model's NF at tt falls from 17.20 to 15.87 dB. But the model's IIP3-optimal
    code moves to 7 at every corner, and the model's IIP3 at the trimmed code falls from +7.83 to
    +4.23 dBm at tt (two-tone +8.06 to +4.81 dBm). A pair in weak inversion carries more of its
    cubic through its source node, and a unit's small gm lets its own capacitance shunt SA at
    2f, so at RF the units give less than 0.6 of their DC b3, which the DC sweeps cannot see.
    Units of 20 × 4 µm also took S11 to −9.7 dB at ss_hot. Not kept (doc/records/noise.md,
    attempt 2); units this deep would need a trim rule that carries the null's RF offset. Figures
    from the schematic core.
49. **The quad ran short once the main pair carried 3 mA a side.** With the main pair and its tail
    at 1.5 times the current (33 fingers, 6 mA), R_L at 228 ohm and the bleeds at 1.05 mA a side,
    the 9-finger quad's Vgs took X down by about 60 mV. At ss_hot the main pair's cubic grew
    until a3/b3 read 5.84 and the composite at code 6 stood 0.81 of a step from its null, so the
    trim refused, and at ss_cold CG fell 0.57 dB (rf_gain, schematic core). Fix: the quad at 13
    fingers, which puts it back at its first density (ss_hot code 5, residue 0.17 step).
50. **A stronger LO buffer lowered the back end's intercept.** With the 13-finger quad, S6 and S7
    at 1.5 times kept the LO edges as they were but raised the phases' crossing from 1.34 to 1.41 V
    at tt, and the back end's intercept fell from +13.32 to +13.00 dBm at tt and from +13.44 to
    +12.98 dBm at ff_hot (model bench, schematic core); S7 alone at 1.5 times gave +12.62 and
    +12.50 dBm. Fix: the LO buffer as it was, with the edges about 6 ps slower at tt (38.6 ps) and
    7 ps at ss_hot (47.5 ps) in the startup bench.
51. **The main tail lost 5 mV through the LO crossings at 6 mA.** With the quad at 13 fingers and
    the LO buffer as it was, its least Vds − Vdsat read 47.3 mV at tt against 52.0 mV before
    (startup bench, schematic core). Fix: the VCM_RF replica's resistors at 9.3 um instead of
    9 um, which raise VCM_RF by 6 mV: 52.2 mV at tt and 54.8 mV at ss_hot (53.5 mV before).
52. **The drawn pair's finger count moved the trim across its rounding edges.** The layout splits
    each main device into two rows of an odd finger count, so the 33-finger schematic became 34
    fingers. At 6 mA that lowered the density by 3% and raised a3/b3 at ss_hot from 5.28 to 5.51
    on the extracted core, and the trim picked code 6 and refused it (composite residue 0.93
    step). With the tail at 6.18 mA (the 33-finger density) ss_hot read 5.43 and trimmed, but at
    ss, 1.71 V, 85 C, low passives a3/b3 read 5.58 while the composite null lay at 4.67, so the
    trim refused there (1.33 steps). Eight tail units an auxiliary unit instead of seven moved
    a3/b3 by 2% only and took the spread of CG less its prediction to 1.03 dB; auxiliary devices
    at L = 0.24 µm refused as well. Fix: the main tail at 6.55 mA, 6% denser than the first cut
    (a3/b3 5.25 there, residue 0.41 step). That raised the load's drop and the back end's own
    product reached +12.72 dBm at tt against its +13 dBm row, so R_L went to 213 Ω, which keeps
    the first cut's drop (rf_gain and model bench, extracted core). The denser pair's Vgs also
    took 5 mV from the main tail's least margin through the LO crossings at tt, so the VCM_RF
    replica's resistors went to 9.6 µm: 50.9, 51.4 and 25.7 mV at tt, ss_hot and ff_hot against
    51.1, 50.2 and 26.0 mV on the 22-finger design (startup bench, extracted core).
53. **The keepers left 0.0964 V at the slow, cold, low-passive crossing again.** With R_L at 213 Ω
    the 0.3 mA keepers drop less, and with the auxiliary pair swept alone the load nodes came within
    0.0964 V of VDD at ss, 1.71 V, −40 C, R and C low (`make crossings`). Fix: 14 keeper units
    (0.35 mA a side), 0.1055 V there (headroom bench).
54. **VCM_RF's ripple read as unsettled.** After the main pair grew to 34 fingers, the start-up
    bench found VCM_RF 11.2 to 15.5 mV from its DC value at three sf crossings, so it printed no
    swing ratio there. The average over the last ten LO cycles sat on the DC value: the deviation
    was ripple at 2·f_LO that the pair's gates feed into the centre tap. Fix: VCM_RF's decoupling
    from 1.8 to 4.6 pF (48 µm MIM), 7.1, 5.2 and 5.6 mV at those crossings and 3.4 mV at tt.

## Gain modes
55. **VBA's first switch could not pass the line.** The auxiliary tails' own bias line first
    halved its reference by NMOS switches in the drains of two PMOS groups. At ss_cold a 1.71 V
    gate could not pass VBA (0.81 V): an auxiliary unit fell to 0.053 mA and the half-to-full
    ratio read 0.667 (block deck). Fix: the PMOS side is never switched; with HALF high a 4-unit
    sink switched onto the diode's node takes half of its current. Ratio 0.513 to 0.517 at the
    four corners.
56. **The auxiliary tails followed HALF slowly at ss_cold.** With 1 µm gate switches segment 2
    took 37 ns to follow a HALF change and 89 ns after power-down release. Fix: switches of 1, 2
    and 4 µm, scaled with the segments: 5 ns and 20 ns.
57. **Half the IF-pole capacitor was not enough in the low-power mode.** The capacitor is only
    about half of OP's 1.4 pF, so with R_L doubled and half of it switched out the pole read
    173 MHz at ss_hot (if_band, mode 01, extracted core), and R_B's switch loads OP through R_B
    with its drain. Fix: the whole capacitor goes out with R_B, and the R_B switch is 400 µm
    rather than 600 µm: 231 MHz at ss_hot in mode 01, 238 MHz in mode 00.
58. **The low-gain mode's trim refused.** With the load's drop halved, the main sweep's high side
    left the bleeds about 0.13 V of Vsd at tt, under their Vdsat, and their triode cubic doubled
    the main pair's c3 (23.8 against about 12 expected): the composite cubic stood 2.02 code
    steps from the null (rf_gain, MODE = 10, tt). Fix: the bleeds stay off in the low-gain mode,
    and the keepers get their own enable from the logic (EN_KEEP, on only while the main pair is
    off), since the old one, the bleed enable's complement, would have turned them on there.
    The trim then picks code 3 at tt (a3/b3 2.78, residue 0.30 step).
59. **The stock flow left a driver without parasitics.** With EN_KEEP and the low-gain term beside
    the mode's XOR, the flow's synthesis mapped MODE1 and not MODE0 onto a half adder whose SUM
    output drove nothing, so it was never routed and the timing report found one unannotated
    driver (flow bench). Fix: no adder extraction in the flow's configuration
    (ADDER_MAP_FILE empty), since the decode holds no arithmetic.
60. **The IF-pole capacitors' switches cost the back end its +13 dBm at tt.** With 24 µm
    bottom-plate switches (about 45 Ω in series with each capacitor) the nominal mode's back end
    read +12.95 dBm at tt (CI run of 1ac81fc), against +13.11 dBm with the capacitors wired
    straight to ground (model bench, tt, a patched copy); an 800 µm R_B switch changed nothing
    (+12.97 dBm). Fix: 72 µm switches, +13.09 dBm at tt, and the low-power mode's pole at ss_hot
    at 226 MHz (if_band, from 231 MHz).
61. **CI ran 1285 s once the gain modes had their rows.** Magic's extraction of the core holds
    one instance a finger, 268 in all with 50 dummies, and every bench simulated them one by one:
    rf_gain's one-tone deck at tt (the CI run of 1ac81fc) took 55.6 s against 23.9 s with its
    parallel fingers merged (ngspice, one thread), and its waveforms differed by at most 0.6 uV.
    Fix: make writes Magic's netlist (`signoff extract`) and scripts/merge_fingers.py merges
    fingers with the same nets and size into one instance with m = mult = N (mean junction areas;
    mult keeps the kit's mismatch sigma as for N fingers) and drops the dummies; core.toml and
    clovane.toml sign off on it (`extracted`), and core.toml's pex check matches it against the
    schematic with Magic's 154.7 fF of wiring.
62. **The low-gain mode's back end read +12.18 dBm at ss_hot.** With half A alone the quad
    carries half the nominal current, and its switching product against the X current rose with
    it. In the block two-tone 2.2 mA a side instead of 1.63 mA changed nothing, because the load
    nodes fell 0.14 V, and 640 Ω more in parallel with R_L alone gained 0.7 dB of product. Both
    together gained 4.1 dB. Fix: in the low-gain mode two sinks of 0.5 mA a side draw from X
    through 8 µm switches, and R_C (about 640 Ω a side) sits in parallel with R_L, both on with EN_RB
    and AUX_HALF. The back end reads +16.09 and +14.22 dBm at tt and ss_hot, at 2.4 dB less CG
    (model bench, extracted core; doc/records/gain_modes.md, attempt 3). Wired straight to X, the
    sinks' 80 µm drains took 0.14 dB from the nominal mode's back end at ss_hot, and the series
    switches avoid that.
63. **R_C on with the main tail alone moved the low-gain trim.** In a first version R_C and the
    sinks followed the main tail, so the main sweep saw R_L ∥ R_C and the auxiliary sweep R_L alone.
    a3/b3 read 2.26 instead of 3.0 at ss_hot, the trim picked code 2, and the model's IIP3 fell
    to +4.28 dBm. With R_C on in every sweep of the mode and the sinks off in the auxiliary sweep,
    the keepers' drop on the lower load left the load nodes 0.083 V below VDD at tt. Fix: both
    follow the mode alone, so the sinks also pull the load down while the auxiliary pair is swept
    alone (0.163 V at tt, rf_gain in mode 10).
64. **R_C's switches lowered the IF pole in the other modes.** With 200 µm PMOS switches at R_C's
    VDD end, their drain capacitance hung on OP and ON through R_C while it was off: the IF pole
    at ss_hot read 211 MHz in the low-power mode and 234 MHz in the nominal mode (CI run of
    20101bf), against 225 and 242 MHz with R_C left out (if_band). Fix: 48 µm switches, about
    80 Ω against R_C's 640 Ω: 220 and 240 MHz, and the low-gain mode's back end at ss_hot
    +14.19 dBm against +14.22 (model bench, extracted core).

## Known limits of the first cut
- The kit's standard cells (the control logic, and the gating cells and inverters inside lo_buffer)
  come from the kit's own SPICE, whose transistors carry no junction areas; signoff supplies them
  as they are. Their junction capacitance is missing from the schematic runs.
- lo_loop rebuilds the LO buffer's top-level wiring around its inner subcircuits (signoff supplies
  only listed cells, so the inner ones come from the deck's own include): it must follow any change
  to lo_buffer's wiring, and an extracted lo_buffer would not reach it.
