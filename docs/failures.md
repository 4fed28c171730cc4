# appraise-rc: design failures

Each failure met while building the first cut: what failed, why, and the fix. A figure names
the run that gave it; "block bench" means `signoff sim signoff/appraise_rc.toml BENCH --corner
...` on the schematic. Runs before 2026-12-22 are first-cut block runs whose logs were not
kept; their figures are the ones quoted beside the devices in the cells.

## Blocks

### bias: the start-up pull-up drew 0.5 uA
One pfet_01v8 of W = 0.42, L = 20 as the weak pull-up of the start-up node drew about 0.5 uA,
a third of the block's budget, for good. Fix: four L = 20 pieces in series (L = 80 in all), about
0.1 uA (bias block bench, first cut).

### bias: the start-up pull-up outside its model bin (review R1)
The four pfet_01v8 pieces of W = 0.42, L = 20 sat at the top edge of their model bin: at ss
BSIM4's parameter check stops ngspice ("Pclm = -0.00102 is not positive"), so `make sim
CORNER=ss TEMP=-40 VDD=1.62 CODE=4` and `make sim CORNER=ss_cold` failed; signoff's runs passed
only because its start-up file sets `ng_nomodcheck`. Fix: the drivers start ngspice with
signoff's own settings, and the pull-up was resized inside a bin that passes the check at every
locked corner; `tests/test_models_check.py` runs the whole circuit at the five locked corners
with the check on (with L = 20 it fails at ss_cold and ss_cold_lowrc, run on 2026-12-22).
Attempts at the pull-up, each on the bias block bench (2026-12-22):
1. Eight pieces of L = 10 (L = 80 um, as before), gates on vss: the check passes, about 0.1 uA
   as before, and the block still drew 1.54 uA at tt against its 1.5 uA budget.
2. Eight pieces of L = 10, gates on vbn: 1.418 uA at tt, but bias settled only after 1.95 us at
   ss_cold (the pull-up too weak to start the core quickly). Rejected.
3. Four pieces of L = 10, gates on vbn (kept): at power-up vbn is at vss and the chain pulls the
   start node up with the full VSG; once the core runs, vbn rises and the chain all but turns
   off. 1.431 uA at tt (budget met), settled by 0.56 us at ss_cold; 1.003 uA ss_cold, 2.02 uA
   ff_hot, 1.40 uA ss_cold_lowrc, 1.50 uA ff_hot_highrc.

### bias: Rb = 2 R_u gave 0.73 uA a unit
The beta multiplier's unit current is n UT ln(K)/Rb; with Rb = 2 R_u it was 0.73 uA at tt, for a
0.5 uA target. Fix: Rb = 3 R_u, 0.46 uA at tt with R_u at L = 93 um (bias block bench, first
cut); 0.48 uA with R_u at L = 89.4 um (bias block bench, tt, 2026-12-22).

### vtoi: the OTA had too little gain and left the follower's loop in triode
A plain W = 2, L = 4 mirror load gave the OTA 18 to 39 dB across the corners, and a wide input
pair sat too low for its tail to saturate under the follower's gate. Fix: a narrow, long LVT
input pair (W = 1, L = 8), an LVT follower of W/L = 80 (deep weak inversion, low VGS) and a
self-biased cascode NMOS load (vtoi block bench, first cut). The gain was still 27 to 28 dB at
ff_hot and ff_hot_highrc against the architecture's 46 dB (vtoi block bench, all five corners,
2026-12-22): the output side of the pair had VSD 0.36 V against a Vdsat of 0.32 V at ff_hot,
because the LVT pair's |Vt| is hardly above the LVT follower's VGS (0.39 V there, with its body
at vss). Fix: the follower in its own p-well over deep n-well, body on its source, which drops
its VGS by about 0.08 V; the gain is now 45.9 dB tt, 52.0 ss_cold, 37.2 ff_hot, 51.1
ss_cold_lowrc, 39.0 ff_hot_highrc, and the loop's tracking error at most 1.1 mV (vtoi block
bench, all five corners, 2026-12-22). Still under 46 dB at tt and the ff corners: open
(signoff/pending).

### vtoi and bias: the mirror's output device near triode (Rc)
The steering cascodes' sources sit I3·Rc below VDD. With Rc = 20 R_u at half a unit (0.14 V)
the mirror's output device was near triode and ichg moved 2.9 % from va = VSS to vth + 50 mV
(vtoi block bench, first cut). Fix then: Rc = 14 R_u at a full unit, 0.28 V at tt.
With the input cascode below (2026-12-22) both mirror devices sit at that VSD, and 14 R_u
(0.18 to 0.27 V) left them in triode at ff_hot: compliance 0.84 % (ff_hot) and 1.13 %
(ff_hot_highrc). First fix: Rc = 18 R_u, VSD 0.24 to 0.35 V; compliance 0.10 % tt, 0.16 %
ss_cold, 0.17 % ss_cold_lowrc, 0.40 % ff_hot, 0.59 % ff_hot_highrc (vtoi block bench, all five
corners, 2026-12-22), still over 0.3 % at the ff corners, where the W = 4, L = 4 mirror devices'
Vdsat (0.24 V) was about their VSD. Second fix: W = 8, L = 4; compliance 0.06 % tt, 0.09 %
ss_cold and ss_cold_lowrc, 0.17 % ff_hot, 0.28 % ff_hot_highrc (vtoi block bench, all five
corners, 2026-12-22).

### vtoi: ichg 4.6 % to 13.7 % low, the first cause of the corner spread
The input mirror device was diode-connected (VSD = VSG, 0.5 to 0.85 V) while the output device
sat at the cascodes' source (VSD 0.2 to 0.28 V). The mirror ratio fell with that VSD difference:
ichg was 4.6 % (tt), 6.9 % (ss_cold), 11.1 % (ff_hot), 7.1 % (ss_cold_lowrc) and 13.7 %
(ff_hot_highrc) below VDD/(32 R_u) (vtoi and units block benches, all five corners, 2026-12-22).
The whole `signoff run` of 2026-12-22 (before the fix) gave T/RC of 598.6 (tt) to 651.8
(ff_hot_highrc), a spread of 8.89 % against 3 %, and a mismatch sigma/mean of 0.021 (40 samples,
osc bench at tt, gear 2 ns): the VSD difference also multiplied the mirror's mismatch.
Fix: an input cascode of the steering cascodes' size on vcas (a wide-swing cascode mirror), so
both mirror devices see one VSD. ichg is now 0.12 % below to 0.50 % above VDD/(32 R_u) across
the five corners (vtoi block bench, 2026-12-22, with Rc = 18 R_u); T/RC 569.2 (tt) to 556.0
(ff_hot_highrc), a spread of 2.33 % (osc bench, all five corners, no samples, 2026-12-22, at
R_u L = 93 um); mismatch sigma/mean 0.0032 (osc bench at tt, 40 samples, 2026-12-22).

### vtoi: the chopper tied the OTA's output to its diode node at every swap
phi and phib overlap at each swap (review O3). The OTA's diode switches and output switches ran
on phi and phib, so in the overlap both drains were on the diode node and on the output: the
output (1 pF) fell by about 27 mV at every swap and took about 1 us of a 1.9 us half period to
recover; ichg was low early in each ramp. The period then depended on the simulator's time step:
3.781 us (gear, 0.5 ns) against 3.824 us (gear, 0.25 ns) at ff_hot, code 1 (codes deck rerun by
hand, 2026-12-22). Fix: the output switches run on phases without the overlap, pho = phi AND NOT
phib and phbo = phib AND NOT phi (two NOR2 and two inverters in vtoi); the output holds on its
1 pF through the overlap. After the fix the same case gives 3.779 us (0.25 ns), 3.782 us
(0.5 ns), 3.779 us (1 ns) and 3.775 to 3.778 us (2 ns).

### comparator: the stage-1 clamp leaked at ff, 85 C
The anti-parallel PMOS-LVT clamps from o1 to g at L = 0.35 leaked enough at ff, 85 C to kill the
first stage's gain. Fix: L = 0.5 (comparator block bench, first cut).

### comparator: stage 2 tripped at the wrong point
The stage-2 PMOS input at L = 2 tripped late; at L = 4 the comparator failed at ff_hot. Fix:
L = 3 with W/L 2.7 times the replica's, so it equals the sink near balance (comparator block
bench, first cut). The delay share 2·t_d/T is 2.53 % at tt against the 2.5 % budget and moves
to 1.09 % at ff_hot_highrc, 1.44 % (absolute) from tt against a 1 % budget (comparator block
bench with the bias cell, all five corners, 2026-12-22). Open (signoff/pending).

### capbank: reset and leakage
A reset switch of W = 1 cleared C(code 7) too slowly; the reset switches are W = 1.5 now and a
reset clears the bank in 13 ns at tt (capbank block bench, tt, 2026-12-22). nfet_01v8_lvt switches
leaked 7 times more than nfet_01v8 of the same size at ff_hot; standard-Vt switches are used
(0.1 nA on the ramp node at ff_hot, first cut).

### srlatch: dlygate4sd3_1 cannot be simulated at ss
The first delay cell, sky130_fd_sc_hd__dlygate4sd3_1, has a pfet_01v8_hvt of W = 0.42, L = 0.5
that stops BSIM4 on a negative Dsub at the ss corner. Fix: three clkdlybuf4s50_1 in series
(two were too short for the 0.5 ns overlap); overlap 0.86 and 0.95 ns at tt (srlatch block
bench, tt, 2026-12-22).

### srlatch: phib rose before the latch loop had closed
phib was taken from qb; at a reset it rose (and bank A's reset began) before q had fallen.
The ramp's drop released r within 0.5 ns and the latch fell back: a double osc edge in one
mismatch sample at tt (osc bench, first cut). Fix: phib rises from NOT q, the loop's last node.

## Benches and simulation

### Trapezoidal steps and long steps gave false edges; gear at 2 ns held a metastable latch
The whole-circuit benches first ran `tran 2n T 0 10n` (trapezoidal, steps up to 10 ns). At
ff_hot code 0 that gave occasional double osc edges (the latch set and at once reset, the
partly reset bank restarting from 0.3 to 0.4 V) and trapezoidal ringing of ±0.1 V on q, osc and
phib; gear at 5 or 10 ns gave periods of 1.04 and 1.39 us for 3.52 us. Gear at 2 ns crossed
one set edge in a single 1.1 ns step and landed on the latch's metastable point (q = 0.857 V,
qb = 0.895 V), which gear's damping then held for 8 us: the oscillation stopped at ff_hot,
code 1 (codes bench, 2026-12-22, "fewer than four rising edges"). Fix: gear with at most 1 ns
a step in every whole-circuit bench (osc, codes, psrr, startup, testmode). At ff_hot, code 1
that agrees with 0.25 ns within 0.01 % (see the chopper failure above).

### psrr could pass on an aborted 1.98 V run (review R6)
The psrr bench ran 1.62 V and then 1.98 V in one deck with no preset measures and no `destroy`:
a 1.98 V run that aborted left the 1.62 V plot current, and period_shift_pct printed about 0, a
pass. Fix: one `foreach` over the two supplies, each measure preset to -1 and checked (an error
ends the run), `destroy all` between the runs. A deliberate test bug
(`tests/faults/psrr_198_cut.patch`, a `[[fault]]` of the sign-off configuration) cuts the 1.98 V
run to 3 us: the bench then stops with "fewer than two rising edges at 1.98 V" and supply_shift
is not measured (a patched copy, 2026-12-22).

### A failed measure in the codes loop
At ff_hot the codes bench stopped with "tprev equals what?": a period's meas had failed and kept
no value for the step. Fix: each code's measures are preset to -1 in that run's plot and checked;
a code with too few edges prints an error and ends the run.

### The jitter bench's noise analyses aborted
`noise v(ni) vdd ...` named an input source with no AC value, and ngspice aborted every noise
analysis ("no such plot named noise1"). Fix: the input source is the 0 V source in front of the
comparator's input, with ac 1; each analysis' result is read from the plot it leaves current
(integrated noise) or the one before it (the spectrum).

### The comparator bench's bias did not follow R_u
The comparator bench first fed the comparator from ideal 0.5 uA sources at every corner, while
the bias cell's unit current follows 1/R_u (review B2): its delay share was then not the
product's (2.41 % tt, 0.99 % ff_hot_highrc). Fix: the bench instantiates the bias cell.

### An operating point without .ic is not a start state
A plain `op` of the whole circuit has no latch state; the first unit-RC measure from it fell back
to a transient operating point. Fix: R_u and C_u are measured in a short transient from the
bench's own start state (osc, codes and startup benches).

### Counter library and testmode measures
ngspice's vlnggen names its library after the first *.v argument and wrote ".so" for *.sv
sources: `make cosim` renames it. `>` inside a `let` in a .control block is taken as output
redirection: the testmode bench uses `gt`. A meas that looked for an osc edge after the last
one failed the run (a failed measure voids a signoff run): the bench counts rising edges only up
to the run's last one, and t5 is the last before sdo_valid rises.

## Layout: capbank

### capbank: the off bits' floating plates pull C(4)/C(0) low
The extracted bank A misses the committed row ratio_code4 (17/13 = 1.3077 within 1.3046 to
1.3108). An off bit's bottom plates float and load the ramp through the bit's C_u in series,
about their own capacitance to ground: each plate (met3, 10.3 x 10.8 um) has about 1.4 fF of
area and up to 1.7 fF of fringe to the substrate in the kit's extraction rules, and its line
to the switch adds about 0.09 fF/um. The row needs bit 2's off load x2 <= 6.3 - 0.235 r fF,
r being the bank's other load at code 4: four floating plates alone exceed it, so no floor
plan with bottom-plate switches meets it. Attempts (capbank bench on the extracted bank,
2026-12-22; extra = C - (13 + code) C_u at tt; ratio at tt, ss_cold, ff_hot):
- a 0.42/0.15 switch under each bit unit, no lines: extra 37.7 fF at code 0, 26.2 at code 4,
  16.1 at code 7; ratio 1.2992, 1.3001, 1.2981.
- one switch a bit in a column beside the array (the first drawn core's floor plan), each bit's plates on
  one met1 line in each band of lines, lines 0.46 um apart: 74.5, 57.9, 16.5 fF; 1.2933,
  1.2949, 1.2914. An on bit's line coupled to its off neighbours (code 1 carried 83.9 fF).
- the lines 0.96 um apart: 72.3, 50.9, 16.5 fF; 1.2918 (tt).
- the bits of band 3-4 led down the gaps between plate columns to band 1-2, one line a bit
  (6 lines instead of 10), the switches beside that band: 65.9, 43.5, 16.6 fF; 1.2922,
  1.2939, 1.2901. Kept. Bank B carries 16 to 23 fF more (two straps and a spine):
  ratio_b_4_0 1.2876 (tt).
Not met: the row stays pending with 1.2901 (ff_hot) as its worst figure. The column floor
plan costs 28 fF at code 0 against switches under the units, and the bank alone now exceeds
the 54 fF (2 % of C(code 0)) that the architecture allows all non-C_u capacitance on a ramp
node at codes 0 and 1 (65.9 and 68.3 fF, tt). The least code step of the bank alone is 6 to 7:
4.86 % (tt; 5.26 % for bare units).

## Comparator redesign

### comparator: delay share across corners (review R2)
The first cut's delay share 2·t_d/T moved from 2.74 % (ss_cold_lowrc) to 1.09 %
(ff_hot_highrc), 1.65 % against the 1 % budget (architecture, section 2): stage 1 integrates
on o1 over dV, o1's idle distance from stage 2's trip point, and that step was one PMOS VSG
of the clamp diodes, which follows MOS thresholds, not R·C. Fix: o1 idles high on a PMOS
follower clamp whose gate comes from a replica of the trip device and of the clamp (two
current-density ratios, 8 and 16, at bias-unit currents), so dV no longer follows a
threshold, and the tail is two bias units. Runs: comparator block bench with the bias cell,
2026-12-22; shares at tt, ss_cold, ff_hot, ss_cold_lowrc, ff_hot_highrc; offset sigma from a
DC trip sweep of the cell with the bias cell, tt, kit mismatch on, one deck per seed (seeds
1 to 30 or 40), outside signoff.
- First cut (committed): 2.53, 2.47, 1.42, 2.74, 1.09 (1.65 swing). cin 28.4 fF, offset
  sigma 2.6 mV (30 seeds).
- Clamp and replica chain, single devices (tail W=4 L=4, mirror W=4 L=3): 1.33, 1.26, 1.43,
  1.66, 0.99 (0.67). idd 2.81 uA at ff_hot, over the 2.5 uA a comparator: a W=4 tail draws
  more than two W=2 units. Dropped.
- The same in multiples of one size (tail two units, pair and mirror W=2 L=3 m=2, replicas
  m=4): 1.62, 1.53, 1.73, 1.96, 1.29 (0.67); idd 1.37 to 2.40 uA. 5 fF added on o1: 2.27
  (ss_cold_lowrc), 1.50 (ff_hot_highrc), swing 0.77. Offset sigma 4.5 mV, but the kit scales
  Vt mismatch by 1/sqrt(W·L·mult), and m alone leaves mult = 1 (each multiple drew one
  finger's mismatch); with mult = m: 3.2 mV, over the architecture's 3 mV.
- dV one n·UT·ln 4 smaller (replicas m=2): 1.33, 1.28, 1.43, 1.69, 0.99 (0.69), but idd
  2.69 uA at ff_hot: M5 conducts at idle. Dropped.
- Mirror W=2 L=6 m=2: offset sigma 2.72 mV; 2.05, 1.81, 2.30, 2.41, 1.64 (0.77); with 5 fF
  on o1, 0.88. Its gate area slows g.
- Mirror W=1 L=6 m=2: 2.74 mV; 1.75, 1.59, 1.83, 2.12, 1.30 (0.82); with 5 fF on o1, 0.95.
- The same with the clamp follower W=2 (and its replica): 1.68, 1.52, 1.77, 2.05, 1.25
  (0.80); offset sigma 2.61 mV, mean -1.50 mV (40 seeds); with 5 fF on o1: 1.97 (tt),
  2.39 (ss_cold_lowrc), 1.46 (ff_hot_highrc), swing 0.93. Kept.
- Its clamp replica m=2 (dV smaller): 1.58, 1.43, 1.68, 1.95, 1.16 (0.79), idd 2.31 uA and
  offset -2.8 mV at ff_hot: the swing keeps its ratio (about 1.6 between ss_cold_lowrc and
  ff_hot_highrc) while M5 conducts more at idle. Dropped.
Whole circuit with the kept comparator (osc bench, --samples 0, 2026-12-22): T/RC 561.66
tt, 559.82 ss_cold, 561.71 ff_hot, 565.29 ss_cold_lowrc, 555.50 ff_hot_highrc (1.74 % of
tt from least to greatest); idd 9.78 uA tt. Mismatch (osc bench, tt, 40 samples): sigma of
T/RC 0.258 %. Startup bench, ss_cold: first good period at 15.90 us (15.87 and 15.90 with
the earlier versions above: the case with both capacitors near VDD sets it).
Still open: the swing is met on the schematic with 0.2 % to spare; 5 fF of wiring on o1
takes it to 0.93, so the drawn comparator must keep o1 short, and the row is judged on the
extracted cell. The small-signal cin at balance rose
from 28 fF to 137 to 164 fF: the inp device now drives the high-impedance o1, and its
gate-drain capacitance is multiplied by stage 1's gain there. The charge the ramp draws up
to the threshold (cramp) stayed 26 to 28 fF, since o1 sits on the clamp until the crossing;
the Miller charge flows after the crossing, inside the measured t_d, and the threshold tap
shared by both comparators now faces the low-impedance side. Offset sigma 2.6 mV is above
the 2 mV aim and within the architecture's 3 mV.

## vtoi: the ramp's slope, the OTA's gain and margins, start-up, jitter

### The ramp's slope within a ramp (review R3)
The osc bench prints each tenth's slope against the ramp's mean (slope_dev_pct, the largest
of twenty). Attempts (osc bench, --samples 0, 2026-12-22):
- vcas decoupling 0.4 -> 1.2 pF (bias) with vq 2 pF and vth 3 pF (vtoi): 0.297 % tt, 0.467 %
  ss_cold, 0.627 % ss_cold_lowrc, 0.382 % ff_hot_highrc. vth at 3 pF breaks the architecture
  (section 2: 0.5 to 2 pF a tap; section 3: tap tau <= 0.8 us at ss_cold, 1.30 us there).
- vq and vth at 9 C_u each (1.85 pF at tt, tau 0.78 us at ss_cold): 0.662 % ss_cold_lowrc.
- the OTA redesign below (gain, margins): 0.305 % tt, 0.520 % ss_cold, 0.448 % ff_hot,
  0.694 % ss_cold_lowrc, 0.367 % ff_hot_highrc; with its tail doubled and o on 0.6 pF (for
  start-up): 0.334 % tt, 0.536 % ss_cold, 0.486 % ff_hot, 0.721 % ss_cold_lowrc, 0.400 %
  ff_hot_highrc (kept; T/RC 567.6 tt, 568.4 ss_cold, 558.4 ff_hot, 572.9 ss_cold_lowrc, 553.7
  ff_hot_highrc, spread 2.46 %).
Cause of most of what is left: the comparator's input. A copy of the osc deck at ss_cold_lowrc (taps at 9 C_u,
before the OTA redesign) with 0 V probes in front of the comparator's input and the bank:
the steering cascode's channel current stays within 1453.3 to 1456.1 nA over the ramp's tenths
(+-0.1 %), while the comparator's input draws 8 nA at the ramp's start and end and 22 nA as va
passes 0.35 to 0.5 V (its input device turns on while its tail is held from vth, then the tail
follows the ramp): an input capacitance of 17 to 47 fF against C(code 4) of about 3.1 pF, the
-0.66 % dip and the +0.41 % end. The vtoi bench (MIM ramps, comparators on them) prints ichg
itself in tenths (ichg_dev_pct, kept design, 2026-12-22): 0.166 % tt, 0.258 % ss_cold,
0.169 % ff_hot, 0.470 % ss_cold_lowrc, 0.173 % ff_hot_highrc, largest in the first tenth (the
swap) and the last (the comparator's crossing kicks vth and, through the ladder, vq); at tt
within 0.03 % between. At ss_cold_lowrc the OTA's second unit of tail (kept for start-up)
costs ichg's flatness: 0.242 % with one unit and o on 1 pF, 0.460 % with two units and o on
1 pF (copies of the vtoi deck). Not met at the ramp node: the comparator's input capacitance must be held constant over
the ramp (for example a cascoded or bootstrapped input device); a finding for the comparator.

### vtoi: the OTA's gain at the ff corners (architecture: 46 dB at every corner)
The gain rests on the output side of the LVT pair; its VSD - Vdsat is about the pair's |Vt|
less the follower's VGS, 0.125 V at ff_hot (W = 1, L = 8, strong inversion), where ro is still
low. Attempts (the vtoi block bench's DC and AC part on a copy of the cells, 2026-12-22; gain
at ff_hot / ff_hot_highrc / ss_cold):
- pair W = 3, L = 16 and load cascodes W = 8: 36.0 / 37.4 / 47.6 dB (worse: VSD fell).
- a standard-Vt pair (W = 1, L = 8): 61.2 dB at ff_hot, but the tail in triode at ss_cold
  (VSD 29 mV) and 34 mV of VDS - Vdsat at ff_hot: rejected.
- pair W = 8, L = 8: 40.4 / 42.7 / 50.9; W = 16, L = 8: 41.3 at ff_hot_highrc; W = 16,
  L = 16: 41.8 / 42.8 / 50.9 (near weak inversion, gm/Id twice).
- W = 16, L = 16 with the follower at W = 80: 44.8 / 45.6 / 51.3; at W = 160 (VGS about 60 mV
  lower than at W = 40, so the pair's VSD 60 mV higher): 47.1 / 47.7 / 51.7. Kept, with the
  tail doubled and o on 0.6 pF (start-up): vtoi block bench, five corners, 2026-12-22: 50.5
  dB tt, 52.3 ss_cold, 47.1 ff_hot, 52.4 ss_cold_lowrc, 47.9 ff_hot_highrc. Met.

### vtoi: least VDS - Vdsat under 50 mV at ff_hot_highrc
The mirror device xma (W = 8, L = 4) sat 44.5 mV above Vdsat at ff_hot_highrc, where Rc sets
its VSD to about 0.25 V (the figure first noted on the OTA load's bottom device, 44.7 mV).
Attempts (the vtoi block bench's DC part on a copy, ff_hot_highrc, 2026-12-22): load
cascodes W = 8 (the bottom devices' VDS up 27 mV): 44.8 mV, still on xma; Rc = 19 R_u (bias):
56.6 mV, compliance 0.23 %; the mirror at W = 12, L = 4 with Rc at 18 R_u: 68.7 mV, compliance
0.20 % (0.28 % before). Kept; with the kept OTA the vtoi block bench (five corners, 2026-12-22) gives 99 mV tt,
110 mV ss_cold, 87 mV ff_hot, 104 mV ss_cold_lowrc (the OTA load's bottom device) and 68.7 mV
ff_hot_highrc (xma). Met.

### Start-up by 15 us (architecture, section 3)
From a 1 us supply ramp the first ramp ends about 7.1 us in at ss_cold against a half period
of 3.1 us: the OTA's output o rises about 0.85 V on 1 pF from one unit of tail current.
Attempts (startup bench, ss_cold, t_start_us, 2026-12-22):
- taps at 9 C_u (before the OTA redesign): 16.45 us (16.23 us with 1 pF taps).
- the OTA redesign (pair W = 16, L = 16, follower W = 160): 16.18 us (signoff sim).
- the OTA's tail at two units: 15.10 us (a copy of the startup deck with the cells swapped).
- and o on 0.6 pF instead of 1 pF: 14.73 us (copy; 14.73 us on signoff sim). Kept.
At ff_hot_highrc (T = 6.60 us) the first ramp still ends 5.35 us in, 2.05 us later than a half
period from power-up (startup bench, 2026-12-22): 16.01 us with the first cut's OTA, 15.29 us
with the kept OTA, 15.22 us with three units of tail (a copy; not kept: 0.46 uA more for
0.07 us, and 46.9 dB at ff_hot). Not met there; best kept figure 15.29 us. What is left is
the ladder taps' lag behind the supply ramp (tau up to 0.78 us) and the bias's settling;
smaller taps would give back the ramp's slope (review R3).

### Jitter: ichg's share per crossing (architecture, section 3: 0.25 mV)
Jitter block bench at tt (an estimate from .noise, as review R4 rebuilt it), 2026-12-22:
- the rebuilt bench on the first cut (taps 1 pF): ichg 0.36 mV per crossing.
- vq 2 pF, vth 3 pF, vcas 1.2 pF: ichg 0.335, vth tap 0.039, comparator 0.250, the taps
  together 0.336, sum 0.419 mV; jitter 0.0465 %.
- taps at 9 C_u, the OTA redesign (pair W = L = 16, two units of tail, follower W = 160) and
  the mirror at W = 12: ichg 0.254, vth tap 0.051, comparator 0.248, taps together 0.257,
  sum 0.357 mV (budget 0.36); jitter 0.0397 % (stretch row 0.05 %).
Not met by 0.004 mV. By hand, what is left is mostly the mirror's two devices' white drain
noise (about 2qI each near weak inversion), which the swap does not chop; the string's 8 R_u
give about a tenth of it. The lever left is source degeneration of the mirror (its headroom
then needs a larger Rc in bias); not tried. The comparator's part (0.248 against 0.2 mV) is
the comparator's. Other corners (jitter block bench, kept design, 2026-12-22; the row is
judged at tt only): ichg 0.214 / 0.290 / 0.255 mV, comparator 0.223 / 0.474 / 0.546 mV,
jitter 0.038 / 0.056 / 0.061 % at ss_cold / ff_hot / ff_hot_highrc.

## Layout: comparator

### comparator: dummy gates left floating, and a dummy's gate strap too near its drain
First drawing (`signoff run signoff/comparator.toml --only drc,lvs`, 2026-12-22): LVS found
one nfet_01v8 too many and a net with one gate on it. The strap that ties a dummy's gate to
its source and drain started at half the row's largest W, above the gate pad of a dummy only
0.42 um wide, so it never reached the dummy's source. Magic and KLayout also found met1
spacing 0.135 um (met1.2) between that strap and the dummy's other source/drain at L = 0.5.
Fix: the strap starts 0.2 um above the diffusion's lower edge and covers both of the dummy's
source/drain columns (all of a dummy's terminals are on its body net). DRC clean, LVS match.

### comparator: rows shifted by an off-grid amount
Lining up the rows' o1 pins moved rows by fractions of the 5 nm grid: KLayout's x.1b
(OFFGRID) on every layer of the moved rows. Fix: the spine's x and each row's shift are
rounded to 10 nm.

### comparator: o1's wiring on the first cut, and the delay share on the extracted cell
Delay share 2 t_d/T at code 4 (comparator bench on the extracted comparator, tt,
`signoff run signoff/comparator.toml`, 2026-12-22); the first cut gives 2.53 % on its
schematic (signoff/pending, comparator-share):
- o1's tracks led, like every other net, to a met1 column in the channel left of the rows:
  o1 carried about 14 fF of wiring (5.1 fF of it to g), all nets 97 fF; share 4.32 %.
- o1's rows shifted so that their o1 pins line up, joined by one met3 spine, its tracks
  next to the diffusion: o1 about 7.6 fF (3.6 fF of it to vss, most through the n-well of
  the clamp whose body is o1); share 3.92 %.
The first cut's stage 1 integrates on o1 (design review, R2), so o1's few fF of wiring move
its delay by the square root of the load: the row needs the redesigned comparator.

### comparator: the redesigned comparator's delay share grows by a third once drawn
The redesigned comparator (review R2) gives 1.62 % at tt on its schematic (its first
commit; 1.68 % with its W = 1, L = 6 mirror), comparator bench `signoff sim
signoff/comparator.toml comparator --corner tt --schematic`, 2026-12-22. Drawn, every fF on
o1 and o2 lengthens t_d. Attempts (delay share on the extracted comparator, tt,
`signoff run signoff/comparator.toml`, 2026-12-22):
- rows in a stack, every net but o1 on a met1 column in a channel left of the rows, o1 on a
  met3 spine: o1 5.7 fF, o2 12.1 fF, g 14.4 fF of wiring; share 2.437 %, cin 338 fF (0.72 fF
  from inp to o1, multiplied by stage 1's gain at 1 MHz).
- the pair and m5's row flipped (their o1 tracks face the mirror's), the output stage's
  rows next to m5's: share 2.437 % (o1 5.6 fF), cin 186 fF.
- the channel replaced by one met3 line a net near its pins, kept 2 um from o1's: o1 6.0,
  o2 5.9, g 12.2 fF; share 2.246 %, cin 165 fF. Trials on that
  netlist with one node's wiring taken out (`signoff sim` on a copy, not a layout): without
  o1's (6.0 fF) 1.843 %, without o2's (6.0 fF) 1.967 %, without g's (12.2 fF) 2.120 %; o1
  and o2 carry most of the rise.
- o2's line kept 1.6 um from the others (o2 5.6 fF), then the comparator's latest devices
  (mirror W = 1 L = 6, clamp W = 2): 2.286 %.
- every row centred on the spine, so that o2's tracks are short: o1 4.8, o2 4.3 fF;
  share 2.202 %, t_d 53.8 ns, cin 150 fF.
- islands 1 um apart (not 0.27) beside an o1 contact: o1 4.65 fF; share 2.193 %, t_d
  53.6 ns, cin 151 fF; then dummies 1 um long at most (area 1610 to 1205 um2): 2.194 %.
  Kept: the row (at most 2.5 % at tt) is met. The kept cell at the five locked corners
  (`signoff sim` of the comparator bench on the extracted cell, with the two rc corners
  added in a copy of signoff/comparator.toml, 2026-12-22): tt 2.194, ss_cold 2.035, ff_hot
  2.313, ss_cold_lowrc 2.665, ff_hot_highrc 1.699 %, a swing of 0.97 % against the 1 % budget
  (1.68, 1.52, 1.77, 2.05, 1.25 on the schematic); t_d 53.6, 61.4, 44.2, 46.6, 56.1 ns.

## The counter's bench and flow

### counter flow: the RTL's clock gate came out as a latch and an AND gate
Synthesis read through Yosys's slang frontend names the gate's module after its instance
(`tm_clkgate$tm_counter.u_cg`), so a techmap keyed on `tm_clkgate` matched nothing and the
gate became sky130_fd_sc_hd__dlxtn_1 and an and2 (first synthesis of flow/config.mk,
2026-12-22). Fix: flow/clkgate_icg.tcl gives the gate's instances the plain type
`tm_clkgate` first and then maps them onto sky130_fd_sc_hd__dlclkp_1, and stops the
synthesis if an instance is left unmapped; flow/run_flow.sh and flow/report.tcl refuse a
netlist without exactly one dlclkp or with a latch cell.

### counter bench: the random measurements all had the same period
The random loop declared its period with an initialiser inside a static initial block; such
an initialiser runs once, so all 30 "random" measurements had one period (first build of
tb/tm_counter_tb.sv, Verilator 5.046, 2026-12-22; Verilator's IMPLICITSTATIC warning named
the line). Fix: the loop's variables are declared, then assigned in each pass.

### counter bench: a counter that arms early passed every L3 case
Run against a copy of the RTL that arms after 2 gated cycles instead of 4 (a copy in /tmp,
not a change of the product), the bench of review L3's cases and 30 random periods found no
fault: no first rise fell in the two cycles between. Fix: the case first_rise_near_arming
puts the first osc rise 2 to 9 edges after the start, with a first period 20 cycles longer
than the rest, so that counting from the wrong rise shows; it fails that copy (counts 660
and 661 against 641, first rise 2 and 4 edges after the start) and passes the RTL. Two other
copies also fail the bench: the fourth edge taken as the third (37 of 40 cases), and busy
set by the level of start rather than its edge (start_held_high). These copies were run by
hand on 2026-12-22 and are not kept as faults of the configuration.

### counter flow: counting current 51.1 uA, the clock tree more than half of it
Review O1 expects about 0.7 uA a flop. The first routed counter drew 51.12 uA while counting
(tt, 1.80 V, 32 MHz, osc at 200 kHz; OpenROAD's power report: clock 49.6 uW, flops 34.7 uW,
logic 7.7 uW; counter_flow by `signoff sim signoff/appraise_rc.toml counter_flow --corner
tt`, 2026-12-22). Cause: the flow's clock tree of clkbuf_8, four delay buffers that balance
clk_ref's four flops against the gated domain, and a dummy load. Attempts (flow/report.tcl
on the routed block, 2026-12-22):
- clock tree of clkbuf_2 only (CTS_BUF_LIST): 37.86 uA (clock 26.2 uW), setup 5.92 ns, hold
  0.101 ns, DRC 0 (router).
- clkbuf_2 only, sink clusters of up to 30, no dummy load, no latency balancing across the
  gate (CTS_ARGS): 32.96 uA (clock 17.4 uW, flops 34.7 uW), setup 6.00 ns, hold 0.103 ns,
  DRC 0 (router). Kept in flow/config.mk then. The 25 flops' own 34.7 uW (19.3 uA) was the
  floor of that RTL, with every flop on one gated clock; review R11 (below) splits the flops
  over three gates, and while counting they now draw 17.7 uW.

## Model and trim procedure

Row model_match (at most 1 %, aim 0.3 %) on the first kept model, model bench at the five
locked corners (make trimproc's runs, build/model_CORNER, 2026-12-22): tt 0.002 %, ss_cold
0.033 %, ff_hot 0.012 %, ss_cold_lowrc 0.052 %, ff_hot_highrc 0.033 %; the same bench under
`signoff sim signoff/appraise_rc.toml model`: tt 0.00156 %, ss_cold_lowrc 0.05154 %. Two
failures of the bench on the way, both runs that stopped (no figure was taken from them):
- The decks' control blocks were Python format strings: ngspice's own `{$side}` broke the
  fill (KeyError). Fix: the bench fills `@name@` fields and refuses a deck with one left.
- The offset's trip points were taken against a vector `vth` of the first transient's plot;
  after the second `tran` it no longer exists ("vector vth is not available"), and the
  offset figure came out empty: the bench stopped on the missing figure. Fix: the value is
  written into the deck as a number.
- A false swap at 1 ns steps: `make model CORNER=ss TEMP=-40 VDD=1.62` (typical RC,
  2026-12-22) gave T_model 7.25 us against 4.21 us, because the whole-circuit deck made a
  false swap 36 ns after its third swap (the latch set again with vb at 11 mV): periods 2.43,
  then 4.81 us, and the third ramps it measured spanned two halves. The same deck at 0.25 ns steps gives
  regular periods of 4.808 us, and `make sim` at that corner (osc bench) 4.8071 us: the step,
  not the circuit, as in "Trapezoidal steps and long steps". Fix: the model bench fails a run
  whose four periods disagree by more than 0.5 % or whose halves are not within 5 % of T/2,
  and says so (now: "the whole circuit's four periods disagree by 97.47 %").
- The false swap, fixed by the step (three steps tried, model bench, 2026-12-22):
  1 ns (the osc bench's step): the false swap above at ss, -40 C, 1.62 V, typical RC, and the
  bench stopped. 0.25 ns: regular periods of 4.808 us at that corner (the deck alone, not the
  whole bench). 0.5 ns, kept (the whole-circuit deck's largest and print step, OSC_STEP_S in
  the model bench): `make model CORNER=ss TEMP=-40 VDD=1.62` gives four periods within
  0.008 % (4.80776 us; `make sim` 4.8071 us), T_model 4.80542 us, period_err_pct 0.049 %,
  107 s for the bench (84 s of it the whole circuit). At the locked corners, the model bench
  under `signoff sim signoff/appraise_rc.toml model` at 0.5 ns: tt 0.05529 % (T 5.01562 us;
  110 s), ff_hot_highrc 0.03956 % (T 6.71567 us; 146 s, the longest period, a little over
  the 2 min aimed at). At 1 ns tt had given 0.00156 %: the finer step moves the transistors'
  T by about 0.05 %, well inside the row's 1 % and the 0.3 % aimed at. The other locked
  corners, same command and date: ss_cold 0.04917 % (126 s), ff_hot 0.07808 % (101 s),
  ss_cold_lowrc 0.07393 % (91 s); the four periods agreed within 0.035 % at every corner.
- Mismatch and jitter from the model, first figures, model bench,
  2026-12-22: sigma_model_pct (σ of T/(R_u·C_u) from its terms) 0.221 % at tt, against
  0.29 % of the transistors (the mismatch row of the whole sign-off run of 2026-12-22, tt,
  40 fixed seeds; not a run of the model bench). The model's terms at tt: the comparators'
  offsets from their input pairs alone, on the kit's Pelgrom coefficient (2.23 mV each),
  ladder and string (R_u σ 0.27 %), banks (C_u σ 0.047 %), the chopped OTA (second order,
  0.001 %), the unit-RC replica. The model sits 0.07 % below the transistors: it leaves out
  the comparator's mirror and stage 2 (the comparator's own DC trip runs gave σ 2.6 mV
  against the pair's 2.23 mV, comparator cell notes), the OTA's loads, the mirror and the
  bias. jitter_model_pct 0.0395 % at tt against the jitter bench's 0.040 % (extracted core,
  tt, 2026-12-22), from that bench's per-crossing noise voltages taken as named inputs.


## The predicting model, benches that prove, the counter's current (review R8 to R15)

### model: model_match could not fail (review R8)
The model bench took ichg = Q/t_ramp, C_p = Q/swing − C(4) and V_0 from the same whole-circuit
run that it was compared with, so it replayed the transistors' own ramps (0.055 % at tt, `make
model CORNER=tt`, 2026-12-23, before the change). Fix: every input from block runs at the
corner (model/bench.py: the unit-RC replica; vtoi with the bias cell, DC sweeps of the held
ramp pin in each phase, for ichg; the extracted capbank with the latch for C_bank(code) and
V_0; the comparator's input charge; the steering cascode's drain alone; the top netlist's route
capacitors read as text; the comparators with the bias cell and the latch on ideal ramps of the
predicted slope for t_d, and a slow ramp for V_os); the whole circuit is run only for the
transistors' T. With 5 MOhm from va and from vb to vss in the top netlist alone
(tests/faults/top_leak.patch, a deliberate test bug applied to a copy), the transistors' T rose
7.41 % (5.01562 to 5.38736 us) and the model's did not move (5.010523 us both;
tests/test_model_leak.py, 125 s, 2026-12-23). model_match on the predicting model, `signoff sim
signoff/appraise_rc.toml model` at the five locked corners, 2026-12-23: tt 0.102 %, ss_cold
0.099 %, ff_hot 0.184 %, ss_cold_lowrc 0.110 %, ff_hot_highrc 0.154 %, the model short of the
transistors at every corner.

### model: V_0 from the first ramp after the operating point
The capbank block's first cut measured bank A's ramp 350 ns after its first reset: V_0 of A
+0.474 mV against B's −0.553 mV, A's line curving (its intercept drifted +0.6 mV over 100 ns),
T_model 5.00612 us, 0.19 % short of the transistors (tt, the bench run by hand, 2026-12-23).
Cause: the off bits' floating bottom plates settle over microseconds after the operating point
(A held in reset 2 us or 5 us first gave −0.37 or −0.84 mV). Fix: set and reset pulses on the
latch drive three ramps of each bank and the third is measured, as in the running oscillator:
V_0 of A −0.525 mV, B −0.550 mV, T_model 5.01052 us (0.10 % short).

### model: ichg from DC sweeps, against the swap's dynamics (a note, kept)
The model's ichg is the DC sweep's: it meets the row at every corner. A vtoi-block transient at
tt (ideal 3.58 and 3.60 pF loads, ideal phases overlapping 1.4 ns, switch resets; a deck by
hand, not kept) gave a mean ramp current 0.060 % below the DC figure (1.31905 against 1.31984
uA): the swap's recovery (review R3), most of the model's 0.10 % at tt. The rest is likely the
threshold tap, which the comparators' charge leaves about 0.6 mV above VDD/2 at the crossing
(read once from an old whole-circuit run for this diagnosis only; no model input).

### startup: starts 1 and 2 were one waveform (review R9)
An .ic on the latch under uic at 0 V supply sets nothing: starts 1 and 2 came up B first, edge
for edge. First fix tried: a 50 ns pulse on the latch's s (start 1) or r (start 2) at 1.0 us;
both starts still began with B (tt and ss_cold, 2026-12-23). Cause: until the bias is up both
comparators' outputs follow the supply (s = r = 1 until 1.13 us at tt, 1.31 us at ss_cold), and
the dominant reset holds q low whatever s is. Fix: a 100 Ohm switch from the copy's own supply
forces s (start 1), r (start 2) or both ramp nodes (start 3) from 1 to 2 us, across the
comparators' release, and the post script checks that the release falls inside that window,
prints which bank ramps first and fails when starts 1 and 2 begin alike. Starts 1 and 2 now
begin with A and B at all five locked corners (startup bench, signoff sim, 2026-12-23).

### Whole-circuit benches: the step and the period checks (review R10)
osc at tt, three steps (signoff sim, 2026-12-23): 1 ns 5.01557 us, ramp_lag_a 2.90 ns, va_start
−0.340 mV, c_other 84.65 fF, 47.8 s; 0.5 ns 5.01562 us, 1.07 ns, −0.591 mV, 83.28 fF, 87.5 s;
0.25 ns 5.01661 us, 1.42 ns, −0.600 mV, 83.41 fF, 176.8 s. 1 ns is not equal to the finer steps
in the ramp's start and charge, so every whole-circuit bench (osc, codes, psrr, startup,
testmode) steps at 0.5 ns, and each checks that its four periods agree within 0.5 % and that each
half lies within 5 % of T/2, else it stops with an error and no figure (the false swap is
planted by tests/faults/osc_false_swap.patch, a fault of the configuration). The
specification's example `make sim CORNER=ss TEMP=-40 VDD=1.62 CODE=4` at 0.5 ns: 4.8078 us,
spread 0.0094 %, 75 s; at 1 ns with the new checks it also ran clean (4.80714 us): the osc deck
did not repeat the model bench's false swap there. A false start on the way: psrr's "no such
vector i(vru)", its `save v(osc)` placed before the unit-RC transient; moved after it.

### The whole run over 30 minutes at 0.5 ns steps
`.ci/run` on a clean clone of 8116a8c (2026-12-23, 04:21 UTC, 8 cores), every whole-circuit
bench at 0.5 ns: SIGNOFF PASS, but 30 min 42 s in all (spec check 1607 s, faults 224 s), over the
architecture's 30 minutes. The run's simulation by bench (from its run folders): osc 45 runs,
66 min; codes 5 runs, 55 min (the longest job, 14 min at ff_hot_highrc); startup 48 min; testmode
19 min. Fixes: osc and codes measure the four periods from the first rising edge to the fifth
(the first period, from the set state, still skipped) on a transient of 5.6 instead of 6.5 times
36 (13 + code) unit RC (osc at tt: 5.01565 against 5.01562 us, signoff sim, 2026-12-23); and the
codes bench steps at 1 ns, shown equal to 0.25 ns at each locked corner (its deck with only the
step changed, signoff sim, 2026-12-23): the eight periods within 0.026 % tt, 0.046 % ss_cold,
0.040 % ff_hot, 0.054 % ss_cold_lowrc, 0.026 % ff_hot_highrc; least step 4.7296 against 4.7263 %
tt, 4.6632 against 4.6507 % ss_cold_lowrc; largest step within 0.022 points; the four periods at
each code within 0.040 % of each other at 1 ns (0.015 % at 0.25 ns), no false swap; 250 to 395 s
a corner at 1 ns against 740 to 1000 s at 0.25 ns on a loaded machine. osc, psrr, startup and
testmode stay at 0.5 ns, where the ramp's start and charge (osc) differ at 1 ns. The run with
both: Run A of the README, 29 min 43 s (spec check 1513 s, faults 256 s). With the psrr fault
moved to ss_cold_lowrc (the shortest period; its clean run 131 s against about 180 s at tt),
`.ci/run` on a clean clone of dc17640 took 31 min 29 s (spec check 1671 s, faults 205 s): every
bench's runs were 10 to 28 % slower on that pass of the same machine (startup 4355 against
3412 core-seconds), so the budget is met on one run and missed on the other; pending as
ci-time. The start-up bench at 1 ns came later, with trtol = 1 ("Whole-circuit benches at 1 ns:
an error-control effect, not a latch race").

### counter flow: three clock gates still drew 23.6 uA, the clock buffers 12.5 uW of it (review R11)
With the flops split over three integrated gates (u_cg_run: busy, the osc synchroniser and
count[2:0]; u_cg_hi: count[11:3] on a carry, an osc rise or the shift; u_cg_ctl: aux and the
phase bits on an osc rise, the shift or 4095), only 10 flops see every clk_ref edge while
counting. The routed block drew 23.58 uA (42.45 uW: flops 18.4, clock 16.6, logic 7.4 uW; tt,
1.80 V, osc 200 kHz; flow/run_flow.sh by hand, 2026-12-23). Cause: the tree builder gives
every clock net a root and two leaf clkbuf_2, even nets of 6 to 9 sinks within 40 um: 12
buffers, 12.5 uW. No CTS option tried changed that (-wire_unit, -distance_between_buffers,
-sink_clustering_levels 0 or 1, -num_static_layers 0), and set_dont_touch on the clock nets
stops CTS (ODB-0372). Fix: flow/cts_post.tcl (POST_CTS_TCL) keeps clk_ref's root and removes
the other 11 clock buffers, then repairs timing again: 19.81 uA by the power engine's own
propagation, setup 5.82 ns, hold 0.127 ns, DRC 0.

### counter report: the power engine counts a gate's enable toggles as clock edges
OpenSTA in OpenROAD 26Q2 propagates a gated clock as the AND of clock and enable: clk_ref's
transitions times the enable's duty plus the enable's transitions times 0.5, which gave
u_cg_hi 12.6 M transitions/s instead of 8.4 M (counter_flow, 2026-12-23). The integrated gate
latches its enable and passes only whole clk_ref pulses. Fix: flow/report.tcl annotates each
gated clock with clk_ref's transitions times the enable's duty, checks that the annotation
took, and prints both figures, 19.23 uA (judged, row counter_counting_current) and 19.81 uA
(the engine's); it also sets each enable's duty at the gate's GATE pin (propagated,
osc_s2 & ~osc_s3 would count as a quarter of the cycles, not one in 160). Both are under the
architecture's 20 uA, by 4 % and 1 %.

### vtoi: the input cascode out of saturation at ff (review R14)
Found once the vtoi bench's margins took in the mirror's input cascode xci and both ends of the
ramp's range: −46.6 mV at ff_hot and −5.0 mV at ff_hot_highrc (vtoi bench, R_u 84.25 um,
2026-12-23), against the architecture's 50 mV. Cause: xma's VSD + switch drop + xci's VSD = the
mirror's VSG, so the two margins share VSG_m − Vdsat_m − Vdsat_ci − V_switch: 0.443 − 0.179 −
0.206 − 0.007 = 51 mV at ff_hot. I3·Rc (0.337 V) gave 96/121 mV to the mirror and −46.6 mV to xci.
Moving xci's gate only moves that sum between the two devices; xci's Vdsat had to fall.
Fix: cascodes xci, xca, xcb W = 12 L = 1.2 (W/L 10; xci's Vdsat 0.114 V at ff_hot) on vcas, so
that pi = po still holds; bias Rc 16 R_u (I3·Rc 0.24 to 0.33 V) and its replica W = 4.32 L = 1.2;
mirror W = 20 L = 8 for the compliance. Least margin 69.2 mV (xma, ff_hot_highrc), xci 75.0 mV
(ff_hot); compliance ≤ 0.246 % (vtoi bench, five corners, signoff sim on 45758d4, 2026-12-23).
Cost: +2.6 fF on the ramp node (osc c_other_ff 300.2 against 297.8 fF at tt, the bottom-plate
exact bank); the vtoi bench's ichg_dev_pct rose (0.312 % tt, 0.510 % ff_hot) while the osc
bench's slope_dev_pct was 0.127 to 0.188 % at tt, ff_hot, ff_hot_highrc and ss_cold.
Attempts (the bench's DC part or the bench deck on a copy, with signoff's corner headers,
2026-12-23):
- xci W = 20 L = 1 with its gate 4 R_u below the mirror's gate (a resistor carrying ichg between
  pg and the follower's drain): xci 23 mV ff_hot, 11 mV ff_hot_highrc. With 3 R_u and a mirror of
  24/8: all ≥ 60 mV, but the two mirror sides' VSD apart by −28 to +95 mV over the corners, the
  mirror's error +0.75 % tt to −0.37 % ff_hot_highrc; the drop goes as VDD, so ichg moved 0.31 %
  from 1.62 to 1.98 V at tt (0.015 % before). Not kept.
- Cascodes W = 5 L = 0.5, Rc 14 R_u: compliance 0.9 % at ff_hot (short-channel cascode). Not kept.
- Cascodes W = 10 L = 1, Rc 15: xci 42 mV ff_hot (mirror 12/4); with mirror 24/8, margins ≥ 63 mV
  and compliance 0.33 % ff_hot_highrc. Rc 16 with mirror 24/8: margins ≥ 61 mV, compliance 0.25 %;
  with mirror 12/4: compliance 0.44 %. Not kept.
- Cascodes 12/1.2, mirror 16/6: least 63 mV, compliance 0.284 % ff_hot_highrc. Cascodes 14/1.4,
  mirror 16/6: least 58 mV, compliance 0.238 %. Not kept (thinner margins).
Before this change, the bias cell's Rc was 18 R_u (0.35 V at tt, 0.24 V at ff_hot_highrc); 14 R_u
(0.18 to 0.27 V) had left the mirror (then W = 4) in triode at ff_hot and ichg 0.9 % compliant;
20 R_u at half a unit, 0.14 V, 3 %.

### vtoi: its current over its 5.0 uA budget
vtoi draws 5.088 uA at tt (the ladder 1.39, the string 1.39, ichg 1.39 and the OTA's tail
0.905 uA; an operating point of vtoi alone on its own supply source, phi high, va at vss,
2026-12-23), 5.089 uA before the cascode change: over the architecture's 5.0 uA since R_u went
to 84.25 um (ichg, and with it the ladder's and the string's currents, rise as 1/R_u). The IP's
total stays within its 12 uA. With R_u at 87.25 um for the sensed bank (below) ichg and the
ladder's and string's currents fell by 3.4 %: vtoi draws 4.910 uA at tt, within its budget
(vtoi alone on its own supply source, bias on another, phi high, the mean of a transient from 20
to 30 us, a probe deck on the netlists of 66264f7, 2026-12-23).

### vtoi: sizing history (from the cell's comments)
- OTA tail: two PMOS units rather than one: first good period 15.10 us at ss_cold against 16.18 us
  (startup bench on a copy, 2026-12-22).
- OTA input pair: gm/Id 12 /V at W = 8 L = 8 against 6 /V at W = 1 L = 8 (ff_hot). The gain rests on
  the output side's VSD − Vdsat, about the pair's |Vt| less the follower's VGS: 0.125 V at ff_hot for
  W = 1 L = 8, gds 25 nS, gm/gds 75. Gain at ff_hot: W = 1 L = 8 37.2 dB; W = 3 L = 16 36.0; W = 8 L = 8
  40.4; W = 16 L = 16 41.8; with the follower at W = 80 44.8 and W = 160 47.1 dB (vtoi bench DC and AC,
  2026-12-22). A standard-Vt pair (W = 1 L = 8) gave 61 dB but left the tail in triode at ss_cold
  (VSD 29 mV).
- OTA load: W = 8 cascodes (VGS about 25 mV below W = 4's) give the bottom devices 27 mV more VDS
  (ff_hot); a plain W = 2 L = 4 mirror load gave 18 to 39 dB.
- OTA output switches: with phi and phib both high, the diode and output switches conducted
  together and tied out to the diode node: a 27 mV drop of out at every swap, about 1 us to
  recover. Hence non-overlapping pho/phbo, and transmission gates (an NMOS alone has too little VGS
  at out ≈ 0.8 V, 1.62 V).
- Ladder switch at the top, not the foot (a departure from the architecture's section 8, "a switch
  at each foot"): opened at the foot, the taps' 3.7 pF charged from vq and vth up to VDD out of vdd
  through 24 R_u (slowest τ about 3 us); vdd drew 216 nA 6 to 8 us and 118 nA 8 to 10 us after en
  fell (powerdown bench, tt, 2026-12-23, first cut), a tail of some 30 us over the 50 nA budget. At
  the top, the taps discharge into vss; the switch's Rt scales vq and vth alike (32 R_u/(32 R_u +
  Rt)), so T does not move. The string has no switch: with the follower's gate at vss and xci's
  gate at vcas = VDD nothing feeds it, and a foot switch Rs would move T by Rs/(8 R_u).
- Tap capacitors 9 C_u (1.85 pF at tt): each comparator draws about 15 fC from vth at a swap and
  gives it back as the next ramp nears vth; on 1 pF vth fell 15 mV and vq 6 mV, and ichg moved
  −0.16 % to +0.29 % within a ramp at ss_cold_lowrc (osc bench). vth's τ 8 R_u·9 C_u = 0.78 us,
  vq's 6 R_u·9 C_u = 0.59 us at ss_cold.
- OTA output capacitor 0.6 pF rather than 1 pF: first good period 14.73 us at ss_cold against
  15.10 us (startup bench on a copy, 2026-12-22).
- Follower: each doubling of W lowers VGS by about n·UT·ln 2 and lifted the gain about 2.3 dB at
  ff_hot. With its body at vss the pair's output side sat at VSD 0.36 V against Vdsat 0.32 V at
  ff_hot and the gain was 27 dB.
- o's power-down switch, L = 0.5: o is the OTA's high-impedance output inside the loop, where a nA
  of leakage is a few uV of input offset.
- Mirror (before the cascode change): at W = 4 in triode at the ff corners, ichg moved 0.56 % from
  va = VSS to vth + 50 mV; at W = 8 VSD − Vdsat 44.5 mV at ff_hot_highrc; at W = 12 68.7 mV (vtoi
  bench, 2026-12-22).
- The input cascode exists because with the input device diode-connected at VSD = VSG (0.55 to
  0.88 V) and the output at 0.2 to 0.28 V, ichg was 4.6 % (tt) to 13.7 % (ff_hot_highrc) below
  VDD/(32 R_u).

### make on a Python without the packages (review R13)
`make trimproc` on a fresh clone stopped with "No module named 'scipy'" unless .ci/run had run
first. Fix: every make target that runs Python first checks that $(PYTHON) imports the packages
of requirements.txt and installs them with pip where it does not (a new venv: 14 s, 2026-12-23);
where pip cannot (Debian's own python3, an externally managed environment), make stops and
names the command that installs them and the venv that avoids the refusal
(tests/test_pydeps.py runs the refusing branch on a venv without pip).

## Power-down and the exact bank (architecture, section 8)

### Power-down: o1 floating while o2 was held
The first cut held each comparator's o2 at vss with en low. o1 was then held by nothing: after a
supply ramp with en low it sat near vss, M5 drove o2 against the hold, and r rose at the wake
(powerdown bench, tt, 2026-12-23). Fix: the hold mh (nfet_01v8 0.42/0.15, gate enb) sits on o1;
o2 then sits at vdd through M5 and out is defined. Its cost: mh's drain and 1.8 fF more of o1's
drawn line (6.46 against 4.65 fF extracted) lengthen t_d by about 3 ns, 56.68 against 53.58 ns
at tt, a delay share of 2.32 against 2.19 % (comparator bench on the extracted cell, tt,
2026-12-23), T +0.14 % at tt.

### Power-down: the ladder's taps charged from vdd through a foot switch
With a switch at the ladder's foot, as first planned, the taps' 3.7 pF (vq and vth) charged
back to vdd through the ladder after en fell: vdd carried 216 nA 6 to 8 us after the fall and
118 nA 8 to 10 us after it (powerdown bench, tt, first cut), a tail of some 30 us that the bench
cannot wait for. Fix: the switch sits at the ladder's top (a PMOS from vdd), so the taps drain
into vss; a top switch scales vq and vth alike, so its on-resistance leaves vth/ichg and T
alone (a foot switch moves T by its share of 16 R_u). The string gets no switch: with o at vss
the follower is off and nothing feeds it, and a switch there would add Rs/(8 R_u) to T. The
architecture's section 8 names a switch at each foot; these two departures keep its purpose
(every static path off) without a term in T. Off current 2.16 nA at tt, 95.7 nA at ff_hot_highrc
(powerdown bench, signoff sim, 2026-12-23).

### capbank: the series switches' channel charge against the exact ratio
Top-plate switching as section 8 draws it, with the 13 fixed units straight on the ramp node and
only the bits behind series switches, cannot give C(4)/C(0) = 17/13: an on switch adds its
channel charge to the ramp, about 11 fF a unit for the NMOS-LVT finger (2.8/0.3) that keeps its
drop within 0.05 % of vth at ss_cold, so bit 2 adds some 44 fF beside its 4 C_u, and the ratio
holds only if the node carries 13/4 of that at code 0. Fix: every unit sits behind the same
finger, the fixed ones always on (gate at vdd), and each bit's hold switch (2.8 um a unit) takes
the junctions that stay on the node at every code into its share. Attempts (capbank bench on the
extracted bank, 2026-12-23):
1. fingers 2.2 um, holds 0.42 um, group lines 0.7 um apart: C(4)/C(0) 1.3004 at tt, the switch's
   drop 0.0507 % at ss_cold (both over);
2. lines 2 um apart, fingers 2.8 um: 1.3029 tt, 1.3034 ss_cold; drop 0.038 %;
3. holds 1.5 um a unit: 1.3044 tt;
4. switch drains shared by two fingers on the ramp side: 1.3058 tt, 1.3061 ss_cold, 1.3053 ff_hot;
5. holds 2.8 um a unit: 1.3072 to 1.3080 at the five corners, banks A and B within 0.02 % of each
   other (kept; row ratio_code4 of the bank's own configuration, 1.3046 to 1.3108).

### capbank: group lines 0.7 um apart coupled 6 to 9 fF
The first redraw ran the groups' top-plate lines 0.7 um apart to the switch columns; neighbours
coupled 6 to 9 fF, which moves charge between groups as the code changes (attempt 1 above). Fix:
each row's lines in a band of their own, 2 um apart.

### capbank bench: code 7 at ff_hot_highrc past its window
With the bank's larger charge, code 7's ramp at ff_hot_highrc crosses vth at about 4.1 us, past
the bench's 4 us window. Fix: a 5 us window.

### The period at 5.30 us with the exact bank
The exact bank carries 195 to 307 fF that is not C_u (codes 0 to 7, tt, capbank bench), so T at
code 4, tt rose to 5.300 us (osc bench, 2026-12-23) against the architecture's 5.00 us ± 2 %, and
the count ranges that the tester's procedure assumes with it. Fix: R_u's length, which sets T
(architecture, section 1), from 89.4 to 84.25 um, by the line through 89.4 um (5.300 us) and
84.4 um (5.009 us): 5.0004 us (osc bench, tt, 2026-12-23). idd at tt rises with ichg, 10.18 to
10.84 uA (stretch 12).

### The charge on a ramp node that is not C_u: 11 % with the exact bank
The same channel charge that makes the ratio exact sits on the ramp at every code: the charge
the ramp draws, less 17 C_u, is 293.6 fF at tt, 10.98 % of C(code 0) (9.5 to 12.7 % over the
corners; osc bench, signoff sim, 2026-12-23), against the architecture's aim of 2 % and 3.11 %
with the bottom-plate bank. Analysis: for an exact ratio every unit must carry the same load on
the node, at least one series finger's channel (about 11 fF), so the bank alone cannot go below
about 13 × 11 = 143 fF at code 0, 5.3 % of C(code 0); a finger narrower than 2.8 um misses the
drop at ss_cold (2.2 um: 0.0507 %), and a transmission gate adds an n-well junction a unit and
more charge. Not tried: a bootstrapped gate that follows the ramp, so that the channel draws no
charge. Its effect is within the rows: the corner spread of T/(R_u·C_u) is 2.11 % (±3 %), and
the code steps 5.04 to 7.63 % at tt (4 to 9 %). Pending as ramp-charge.

### The whole run's time with the power-down bench
The powerdown bench adds one copy of the IP for 64 to 75 us at five corners, about 13
core-minutes. Two savings were studied: the startup bench at 1 ns steps (half its run time) made
a false swap at ss_cold (start 1's last five periods 97.75 % apart; ff_hot_highrc gave the same
t_start_us, 15.935 us, as at 0.5 ns; signoff sim, 2026-12-23). This note first gave the cause as
"r's pulse ended before the latch loop had settled"; that was wrong (review R18, and the next
note). Kept: ngspice's KLU matrix solver in place of Sparse 1.3: Sparse took 19 % longer on a
6 us cut of the startup deck at ss_cold and 10 % longer on the osc deck at tt (each pair run side
by side, 2026-12-23); the figures moved by 0.002 % or less: osc t_over_rc 571.006 tt (unchanged)
and 568.745 ss_cold against 568.733; startup t_start_us 12.2708 tt and 14.7542 ss_cold against
12.2713 and 14.7551 (signoff sim with KLU, 2026-12-23, against the .ci/run of 7adb26d).

### Whole-circuit benches at 1 ns: an error-control effect, not a latch race (review R18)
The start-up bench's false swap at ss_cold at 1 ns was not a pulse cut short: at 0.05 ns steps r
stays high 41.2 ns after q falls (ss_cold) and s outlasts q's rise by 41.4 ns; at 1 ns with
ngspice's default trtol (7) qb, q and qn crossed within 6 ps, the whole latch transition inside
one step (review R18's own run; not rerun here). Fix: `.options trtol=1` with the 1 ns step, as
the srlatch bench has. Study (signoff sim on 8b9e684, the bottom-plate-era exact bank and the
earlier vtoi, 2026-12-23; each deck with only the main transient's step changed; wall times on a
machine shared with other runs, load 3 to 12 on 8 cores):

| corner | step | firsts 1/2/3 | t_start1/2/3 (us) | t_good1/2/3 (us) | t_start_us | t_good_us | settled T (us) | wall (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.25 ns | A/B/A | 11.8798 / 9.2684 / 12.2661 | 11.8798 / 14.2741 / 12.2661 | 12.2661 | 14.2741 | 5.00575 | 1335 |
| tt | 1 ns, trtol 1 | A/B/A | 11.8839 / 9.2696 / 12.2658 | 11.8839 / 14.2756 / 12.2658 | 12.2658 | 14.2756 | 5.00584 | 553 |
| tt | 0.5 ns | A/B/A | 11.880 / 9.2686 / 12.265 | 11.880 / 14.274 / 12.265 | 12.265 | 14.274 | 5.0055 | 810 |
| ss_cold | 0.25 ns | A/B/A | 14.6577 / 11.3252 / 14.7091 | 14.6577 / 17.4564 / 14.7091 | 14.7091 | 17.4564 | 6.13130 | 1469 |
| ss_cold | 1 ns, trtol 1 | A/B/A | 14.6584 / 11.3269 / 14.7090 | 14.6584 / 17.4582 / 14.7090 | 14.7090 | 17.4582 | 6.13119 | 581 |
| ss_cold | 0.5 ns | A/B/A | 14.656 / 11.326 / 14.708 | 14.656 / 17.457 / 14.708 | 14.708 | 17.457 | 6.1306 | 903 |
| ff_hot | 0.25 ns | A/B/A | 9.3238 / 7.3063 / 10.0105 | 9.3238 / 11.2419 / 10.0105 | 10.0105 | 11.2419 | 3.93550 | 1267 |
| ff_hot | 1 ns, trtol 1 | A/B/A | 9.3266 / 7.3071 / 10.0107 | 9.3266 / 11.2428 / 10.0107 | 10.0107 | 11.2428 | 3.93554 | 440 |
| ss_cold_lowrc | 0.25 ns | A/B/A | 9.0499 / 7.0643 / 9.3909 | 9.0499 / 10.6943 / 9.3909 | 9.3909 | 10.6943 | 3.62985 | 1178 |
| ss_cold_lowrc | 1 ns, trtol 1 | A/B/A | 9.0512 / 7.0659 / 9.3910 | 9.0512 / 10.6959 / 9.3910 | 9.3910 | 10.6959 | 3.62990 | 417 |
| ff_hot_highrc | 0.25 ns | A/B/A | 15.2819 / 11.9108 / 15.7890 | 15.2819 / 18.5625 / 15.7890 | 15.7890 | 18.5625 | 6.65130 | 1480 |
| ff_hot_highrc | 1 ns, trtol 1 | A/B/A | 15.2865 / 11.9121 / 15.7886 | 15.2865 / 18.5638 / 15.7886 | 15.7886 | 18.5638 | 6.65149 | 418 |

(settled T: start 1's; the three starts' agree within 0.005 % at each run.) At 1 ns with
trtol = 1 every start began with the same bank as at 0.25 ns, no run swapped falsely, the
settled periods agree within 0.005 %, t_start_us within 0.4 ns and t_good_us within 1.8 ns, and
every start's time within 4.6 ns (ff_hot_highrc, start 1), under 0.1 % of the corner's period,
the t_good criterion's own tolerance; the criteria picked the same period at both steps
everywhere. Kept: the start-up bench at 1 ns with trtol = 1, 417 to 581 s a corner against 810 s
(tt) and 903 s (ss_cold) at 0.5 ns on the same machine. The study ran on the circuit before the
sensed bank and the vtoi cascode change; with them, the start-up bench at 1 ns at ss_cold gave
starts A, B, A, t_start_us 15.044 and t_good_us 17.965 us (signoff sim on 3aecb0f, 2026-12-23),
not compared again with 0.25 ns.

Studied the same way, not kept:
- powerdown at 1 ns, trtol = 1: the phase each wake got, t_wake_us (within 3.3 ns), idd_on_ua,
  idd_off_early_na (within 0.015 %) and idd_off_na at the hot corners (within 0.008 %) agree, but
  idd_off_na at the cold corners reads 0.68 % (tt, 2.1605 against 2.1754 nA), 0.94 % (ss_cold,
  1.5927 against 1.6078) and 0.24 % (ss_cold_lowrc) below 0.25 ns, where 0.5 ns is −0.47 % and
  +0.26 % off (tt, ss_cold); 99 to 121 s a corner against 218 to 228 s at 0.5 ns. Stays at 0.5 ns.
- osc at 1 ns, trtol = 1: t_over_rc and period_us within 0.005 % of 0.25 ns at every corner
  (0.5 ns: within 0.015 %), idd_ua within 0.016 %, c_other_ff within 0.62 fF, the slope tenths
  within 0.011 points; but ramp_lag always reads low (by 0.005 to 0.41 ns; 0.5 ns scatters
  ±0.24 ns around 0.25 ns) and va_start_mv always more negative (by 0.022 to 0.072 mV; 0.5 ns:
  ±0.074 mV). 43 to 77 s a run against 69 to 129 s at 0.5 ns. Stays at 0.5 ns.

### The ramp's slope within a ramp: now within the 0.3 % aim
With the exact bank (a larger C on each ramp node, so the comparator's input charge and ichg's
swap recovery move the slope less), the largest deviation of a tenth's slope from the ramp's
mean is 0.14 to 0.27 % over the five corners (0.171 % tt, 0.273 % ss_cold_lowrc; osc bench, Run
B: .ci/run on a clean clone of c5c4e19, 2026-12-23), within review R3's 0.3 %; the pending row
ramp-slope is gone.

## The sensed bank, every code exact (architecture, section 8; review R16 to R20)

### capbank: exact at code 4 alone, and 11 % of charge on the ramp (review R16, R17)
The top-plate switched bank above met C(4)/C(0) but not the other codes: bits 0 and 1 in
one-unit groups and bit 2 in two-unit groups carried different wiring and junctions a unit
(228.3, 229.2 and 221.0 fF a unit at tt), and its 2.8 um series fingers, sized for a 0.05 %
drop at the ramp node, put about 300 fF of MOS charge on each ramp node, which does not follow
the MIM's ±13 % and moved T/RC by +1.26 and −1.06 % at the R·C corners (the review's runs). Fix:
each comparator reads its bank's fixed units' joined top plates (sa, sb), where the switches'
drop no longer moves the crossing; every unit has its own series switch of one size and, on the
bit units, its own hold, under its own plate, with the same short plate-side line.
- Schematic trial of the topology (series 0.42/0.3, holds 0.42/0.15, osc bench at tt on a
  scratch configuration without the bank's layout key, fca61a1, 2026-12-23): T 4.7117 us,
  t_over_rc 568.76, c_other_ff 72.8 fF (2.72 % of C(code 0)).
- Series switch nfet_01v8_lvt 0.42/0.15 (least charge): on the schematic it cuts the code-0
  extra from 21.8 to 15.5 fF (ff_hot) against 0.42/0.3. Its drop (va − sa up to 14.2 mV at
  ss_cold_lowrc) is not what the comparator reads: the sensed error stays ≤ 0.0076 % of vth.
- Hold 1.0/0.15 (first drawn cut): C(7)/C(0) −0.59 % at tt (0.69 % ss_cold_lowrc, 0.53 %
  ff_hot_highrc), over the 0.24 % row. Cause: the drawn sa and va wiring (S = 33 fF, X = 26 fF
  extracted) against a hold junction of about 1 fF a bit unit: 13·h fell 46 fF short of S + X.
  Fix: the hold's width sets h (a bit unit gains 1.05 fF per um of hold width).
- Hold 7.0/0.15: +0.45 % at tt (over-balanced). Hold 4.4/0.15: 0.009 % tt, 0.024 %
  ss_cold_lowrc, 0.007 % ff_hot_highrc, but the seven off holds leaked 1.15 nA at code 7,
  ff_hot (0.067 % of ichg). Hold 4.4/0.3: 0.23 nA, −0.064 % ff_hot. Kept 4.6/0.3: worst 0.048 %
  (ss_cold), leakage at most 0.036 % of ichg (capbank bench, extracted, 2026-12-23).
- Sensed track next to vdd at 0.5 um: sa–vdd 29 fF. At 2 um 13 fF (kept); at 4 um S fell only from
  32.9 to 30.7 fF for 8 um of height (not kept). Sense on met4 over the ramp on met3: S 37.7, X
  39.5 fF, worse (met3–met4 coupling weak, and the ramp then met vdd; reverted). Ramp and sense on
  met4 side by side: S 32.3, X 26.2 fF against 32.9, 26.0 on met3, no gain (reverted).
- Bench: the lone C_u charged by ichg/20 crossed vth after the code-0 transient had ended
  (ss_cold, ff_hot); it is now charged by ichg/13.

### The charge on a ramp node that is not C_u: 5.8 % with the sensed bank
The drawn bank alone carries 75.2 fF at code 0 (2.8 % of C(code 0) = 13 C_u; capbank bench, tt,
Run C): wiring on sa about 33 fF (13 fF of it the fixed units' own plate wiring), on va about
26 fF, switch and reset junctions and channels about 16 fF. With the comparator's input (about
30 fF), the steering cascode's drain and the route estimates (10 fF on va and 10 fF on sa), the
osc bench gives 155.0 fF at tt, 5.79 % of C(code 0) (5.00 % ff_hot_highrc to 6.80 %
ss_cold_lowrc), against the architecture's 2 % (Run C: .ci/run on a clean clone of 057478a,
2026-12-23). With rows B A A B and A and B wired alike, each bank needs two bands and B's long
riser (about 78 um); no layout change in this topology helped much (the attempts above). The
corner spread it leaves is within the row: t_over_rc 581.50 tt, 578.24 ss_cold, 584.05 ff_hot,
589.18 ss_cold_lowrc, 573.12 ff_hot_highrc, 1.44 % (Run C), against 2.13 % with the exact bank.
Pending as ramp-charge.

### The ramp's slope at the sensed node
Read at the sensed plates, no tenth of a ramp stays within 0.3 % of the ramp's mean slope:
slope_dev_pct 0.360 tt, 0.498 ss_cold, 0.427 ff_hot, 0.679 ss_cold_lowrc, 0.413 ff_hot_highrc
(osc bench, Run C). The slope falls over the whole ramp (tenths +0.35 % at the start
to −0.38 % at the end, tt): the comparator's input charge grows as its pair turns on, from
24 fF a volt in the ramp's middle tenths to 44.7 fF a volt in its last (the model bench's input
charge deck cut into tenths, tt, schematic bank, 2026-12-23). With the exact bank its 2.8 um
fingers' channel charge fell over the ramp and hid this (0.14 to 0.27 %). vtoi's own loop is not
the cause: ichg moves 0.076 % over the ramp's range (model bench, vtoi run, tt). Not yet
redesigned; pending as ramp-slope.

### R_u for 5.00 us with the sensed bank
With the sensed bank T(code 4, tt) fell to 4.818 us at R_u 84.25 um (model bench, whole-circuit
run, 2026-12-23). The model bench solved for 5.00 us gives R_u = 41.639 kOhm (40.205 kOhm at
84.25 um): L = 87.25 um, which gave T 4.9863 us (osc bench, tt) and the model 4.9997 us
(model bench, tt), both on 3aecb0f, 2026-12-23. Earlier: 89.4 um gave 5.300 us and 84.4 um
5.009 us with the exact bank (osc bench, tt, 2026-12-23).

### The whole run's time with the sensed bank
Run C (.ci/run on a clean clone of 057478a, 2026-12-23, 8 cores, empty HOME) took 38 min 06 s:
spec check 2032 s, faults 237 s, with pytest (725 s) and the core's two runs beside it, against
the architecture's 30 minutes. Core-seconds by bench (from the run's folders): osc 5107 (45 runs,
0.5 ns), startup 3541 (1 ns with trtol = 1), codes 2575, testmode 1672, powerdown 1218, model
about 1100, psrr 332. The machine had about 16 000 core-seconds of work for 34 minutes of 8
cores. The osc bench at 1 ns with trtol = 1 would save about 2000 core-seconds, but its
ramp-start figures differ from 0.25 ns (the step study above), and the rest still leaves the run
over 30 minutes; not done. Pending as ci-time.

## The whole IP drawn (architecture, section 8)

### Whole-circuit benches at 1 ns with trtol = 1: osc, psrr, testmode, powerdown, the model's run
Each deck with only its main transient's step changed, against the same deck at 0.25 ns (signoff
sim on 3901748 with a scratch configuration without the mismatch row, the capbank and comparator
extracted, 2026-12-23; wall times on a machine loaded with other runs):

| bench, corner | figure | 1 ns, trtol 1 | 0.25 ns |
|---|---|---|---|
| osc tt / ss_cold / ff_hot | t_over_rc | 581.52 / 578.27 / 583.99 | 581.50 / 578.28 / 583.96 |
| osc ss_cold_lowrc / ff_hot_highrc | t_over_rc | 589.20 / 573.10 | 589.21 / 573.09 |
| osc, five corners | period_spread_pct | 0.0001 to 0.0005 | 0.004 to 0.009 |
| testmode, five corners, codes 0 and 7 | count | equal at every run | |
| testmode, five corners, codes 0 and 7 | count_err | within 0.013 counts of 0.25 ns (worst 0.773 against 0.763, ff_hot_highrc code 7) | |
| psrr tt / ss_cold_lowrc | period_shift_pct | 0.2164 / 0.4101 | 0.2167 / 0.4149 |
| powerdown tt / ss_cold / ss_cold_lowrc | idd_off_na | 2.2589 / 1.6829 / 1.1723 | 2.2654 / 1.6839 / 1.1655 |
| powerdown ff_hot / ff_hot_highrc | idd_off_na | 109.83 / 110.22 | 109.83 / 110.23 |
| powerdown, five corners | t_wake_us | within 1.3 ns of 0.25 ns | |

The osc bench's ramp-start diagnostics (va_start_mv, ramp_lag_a) read within 0.021 mV and 0.043 ns of
0.25 ns here. Kept: osc, psrr, testmode and powerdown at 1 ns with trtol = 1, and the model
bench's transistor run with them; one osc run 60 to 97 s against 178 to 295 s at 0.25 ns on the
same loaded machine. Coarser steps were tried on the osc deck at tt: 2 ns gave t_over_rc 581.38
(−0.024 %) and periods 0.048 % apart, 5 ns 580.50 (−0.18 %); not kept.

### srlatch: the overlap at q's fall over 2 ns on the drawn latch (ss_cold)
`signoff run signoff/srlatch.toml` on the first drawing (2026-12-23): overlap at q's fall 2.774 ns
at ss_cold against at most 2 ns (1.58 tt, 1.122 ff_hot). Cause: the delay chains were sized on the
kit's sc_hd netlists, which carry no junction areas and no wiring inside the cells. At ss_cold the
q chain's three clkdlybuf4s50_1 gave 1.736 ns on those netlists, 2.024 ns with Magic's junction
areas, 2.709 ns with the cells' own extracted capacitance and no block wiring, and 2.774 ns drawn
(block configuration, signoff sim, ss_cold): no placement of those cells meets it. Fix: the q
chain (phi's overlap at q's fall) of three clkdlybuf4s25_1; the qb chain keeps its
clkdlybuf4s50_1. Drawn, `signoff run signoff/srlatch.toml` (6fb31c7): SIGNOFF PASS, overlap at q's
fall 1.001 tt, 1.807 ss_cold, 0.676 ff_hot; at q's rise 1.034, 1.640, 0.769 ns; 0.087 uA at tt.
Variants run on the kit cells extracted alone (ss_cold, fall / rise): both chains s25 1.748 /
0.857 (ff_hot rise 0.362, under 0.5); two s50 stages a chain 1.934 / 1.061 (ff_hot rise 0.487);
q chain two s50 stages 1.936 / 1.826.

### bias and vtoi benches on the extracted blocks
Cause: benches/bias.sp and benches/vtoi.sp read their devices' margins through device names
(@m.xb.xmn1..., @m.xv.xota.xmt...), which an extracted cell numbers instead (X0, X1, ...), so
ngspice stopped and signoff voided every run (`signoff run signoff/bias.toml` and
`signoff/vtoi.toml`, 2026-12-23). Fix: each block's margins in a deck of their own,
benches/bias_margins.sp and benches/vtoi_margins.sp, run on the schematic (`signoff sim
signoff/appraise_rc.toml vtoi_margins --corner C --schematic`; vtoi's fails under the
architecture's 50 mV), the stimulus shared through an include; the block benches keep the node
and current figures, on the extracted cells. vtoi's least VDS − Vdsat on the schematic: 0.099 V
tt, 0.110 ss_cold, 0.078 ff_hot (2026-12-23). The bias bench also subtracted 1.27 uA for its
stand-in cascode, which its source gives 1.35 uA; ibias_ua now reads 1.475 uA at tt on the
schematic (was 1.555). The osc bench read the ramp's charge through the steering cascode's drain
current (@m.xdut.xvtoi.xca...), which the drawn vtoi no longer names; it now takes ichg as the
string's current, v(vs)/(8 R_u) with the run's own R_u, which the mirror copies into va:
c_other_ff 151.99 fF against 154.98 fF through the device (tt, capbank and comparator extracted,
signoff sim, 2026-12-23), 0.08 % of the ramp's charge, the mirror's own error.

### bias: its settling at ss_cold after drawing
The start-up kicks twice at ss_cold: st is pulled low by xms2 at vbn ≈ 0.49 V, before the loop's
point, and a second kick follows about 1 us later, so the settling follows st's capacitance:
schematic 0.57 us; + 8 fF on st 1.25 us; + 16 fF 1.72 us (+16 fF on vbp, vcas or vbn: 0.575,
0.572, 0.475 us). Attempts (extracted, ss_cold, 2026-12-23): rows with the K = 4 pair and unit,
the other NMOS, the LVT PMOS and the start-up chain, centred: st 8.0 fF, 1.472 us (kept);
st's NMOS first in its row with the start-up row above it, left-aligned: 3.85 fF, 2.076 us; the
same rows centred: 5.4 fF, 1.763 us. All within the 3 us budget (row `bias_settle` of
`signoff/bias.toml`); the margin belongs to the start-up's schematic.

### vtoi layout: phase lines beside the loop's nets (the ramp's slope)
Cause: phase and steering-gate lines ran next to vs, pg, g1/g2 and vcas. On the first drawing phi
coupled 1.28 fF into vs, and the vtoi bench's ichg_dev_pct (the largest tenth's departure from the
ramp's mean current) rose from 0.283 to 0.694 % at tt (extracted; removing those couplings from the
extracted netlist gave 0.234). Attempts (ichg_dev_pct tt / ss_cold / ff_hot, vtoi bench on the
extracted block, 2026-12-23): channel order (the loop's nets, the supplies, the phases) with loop
lines 2 um further from phase lines and o's pull-down in its own row: 0.476 / 0.518 / 0.698;
compact floorplan with the OTA and MIM units below the channel: 0.362 / 0.351 / 0.902; the OTA's
output-switch PMOS in a row of their own (kept): 0.429 / 0.412 / 0.669. Tried and dropped: track
slots with a gap between loop and phase nets and split rows (0.763 at tt); equal track spans for the
a and b sides (0.472 / - / 0.713). Still over the 0.3 % aim (pending `ramp-slope`); it needs a
mirror-symmetric drawing of the a and b sides (switches, steering cascodes, mirror drains).

### vtoi layout: two drawing errors
The met3 line spacing took the larger half-width of two pads instead of their sum, so the
2.4 um vdd and vss pads touched (LVS: vdd and vss shorted); fixed: half + half + 0.3. The met3
bars joining the MIM top plates sat 0.3 um from the bottom plate, the via3s 0.05 um inside the
met4 (capm.2b, capm.11, m4.3); fixed: bars 1.3 um from the plate, via3s 0.1 um inside the met4.

### The top: a comparator input under its o1 spine, drops beside the bank's plates
The first top (2026-12-23) took each comparator's inp at the met3 line above its inp label; that
line is o1's spine, so LVS found sa joined to o1 (`signoff run signoff/ip.toml --only lvs`). Fix:
inp's met2 pad is carried on met2 to a spot clear of the spines, where a via2 and a via3 take it
up; enb likewise. The drops onto the bank's side risers sat at y = 24 to 30 um of the bank,
beside the plates of its second row: Magic's capm.11 (unrelated met3 within 1.34 um of a MIM) and
KLayout's capm.2b_a; fix: every drop at y = 20.5 um, between the band's met3 tracks (to 16.85)
and the plates above (from 23.4). With both, DRC clean and LVS matching.

### The routes: the latch's place
With the latch at the left end of the upper row, s ran from comparator B across the whole IP:
41.8 fF against r's 14.4 fF (make routes, first floorplan, 2026-12-23), so the two halves' delays
differ by the two routes. The latch now sits in the lower row under the banks' middle, between
vtoi and bias: r 24.0 fF, s 12.5 fF. The IP grew from 83 696 to 88 333 um2.

### The whole run's time with the whole IP drawn
Run E (.ci/run on a clean clone of 4f5dc89, 2026-12-23, 8 cores, empty HOME): exit 0 in 37 min
55 s, 16 497 core-seconds in all (spec check 2087 s, faults 158 s; pytest 784 s and the six
block and IP configurations beside it), against the architecture's 30 minutes: even packed
without a gap the work fills 34 minutes of 8 cores. The spec check's runs by their share of its
run time: startup 32 %, codes 22 %, the 40 mismatch samples 19 %, testmode 7.4 %, powerdown
6.5 %, osc 5.4 %, model 4.7 %. The step change of this section (osc, psrr, testmode, powerdown
and the model's run at 1 ns) cut those benches' steps by half; every block extracted adds about
16 % to a whole-circuit run (osc at tt: 93 against 80 s with bias, vtoi and the latch from their
schematics, side by side, 2026-12-23), and the four new configurations add their own runs, so
the whole run stayed near Run C's 38 min. Coarser steps change the figures (the osc study above).
Run F (.ci/run on a clean clone of d810840, 2026-12-24, the same circuit, with a Python that
lacked the project's packages) took 33 min 44 s and 14 398 core-seconds (spec check 1803 s,
faults 173 s): the same work as Run E, about 10 % apart from run to run on this machine.
Pending as ci-time.

### The measuring window: from osc's first fall, and two periods in a mismatch sample
The whole-circuit benches measured four periods from osc's first rising edge, about T after the
set start, on a transient of 5.6 times 36 (13 + code) unit RC; the model's transistor run went to
seven periods. Now osc, codes, ip and the model's run measure the four periods from osc's first
fall, about T/2 after the start, on 4.8 times 36 (13 + code) unit RC (10 % past the fifth fall at
the corners' T/(R_u C_u)), with the same checks: the periods within 0.5 % of each other, each half
within 5 % of T/2. A mismatch sample (MC_MM_SWITCH = 1) reads only the mismatch row's T/(R_u C_u)
and measures it over two periods, checked the same way (it prints periods_measured). Start-up
runs to 20 us and five expected periods (was six). Against the rising-edge window of Run F
(signoff sim on 693e070, 2026-12-24): osc t_over_rc within 0.002 % at the five corners (586.098
against 586.093 at tt; 595.114 against 595.107 at ss_cold_lowrc), va_start_mv, slope_dev_pct
and c_other_ff equal; the samples of seeds 1 and 2 584.381 and 587.319 against 584.369 and
587.310 over four periods (σ/mean of the row 0.26 %); codes at ss_cold_lowrc every period within
0.0015 %, least step 5.0262 against 5.0275 %; the model at tt 0.205 against 0.204 %; ip 585.881
against 585.879; start-up at ff_hot_highrc the same starts, t_start 16.2499 and t_good 19.226 us;
the false-swap fault still stops `make sim CORNER=tt` ("the periods differ by 34.8 % ... a
false swap").

Run G (.ci/run on a clean clone of 693e070, 2026-12-24, with a Python that lacked the project's
packages): exit 0 in 30 min 12 s, 12 764 core-seconds (spec check 1607 s, faults 165 s), every row
and fault SIGNOFF PASS and every block's and the IP's configuration SIGNOFF PASS, against Run F's
33 min 44 s and 14 398 core-seconds: 12 s over the 30 minutes. Pending as ci-time.

## Sizes and their runs, moved out of the cells' comments

The cells carry a short reason beside each device; the runs behind those sizes are kept here.

### comparator
- o1's idle step dV (o1 at inp = 0.4 V less o1 at the trip), DC sweeps of the cell with the
  bias cell, 2026-12-22: 289 mV tt, 256 ss_cold, 270 ff_hot, 271 ss_cold_lowrc, 246 ff_hot_highrc
  (Mc runs in moderate inversion, so dV exceeds n·UT·ln 128). dV = [VSG_5(I) − VSG_r1(I/2)] +
  [VSG_c(2I) − VSG_r2(I/2)], each bracket n·UT·ln of a current-density ratio (8 and 16).
- Block bench with the bias cell, 2026-12-22 (tt, ss_cold, ff_hot, ss_cold_lowrc, ff_hot_highrc):
  share 2·t_d/T 1.68, 1.52, 1.77, 2.05, 1.25 % (swing 0.80 %); t_d 40.9, 45.7, 33.7, 35.6,
  41.0 ns; idd 1.91, 1.38, 2.21, 1.91, 1.62 uA. Offset σ 2.6 mV, mean −1.5 mV (DC trip, tt, kit
  mismatch on, 40 seeds, 2026-12-22, not a signoff run).
- Input charge: small-signal cin at balance 137 to 164 fF; the charge the ramp draws up to vth,
  26 to 28 fF (inp carries M1's Miller part only after the crossing).
- Mirror: W = 2 L = 3 gave an offset σ of 3.2 mV (DC trip, tt, 30 seeds), W = 2 L = 6 a slow g
  node (share 2.05 % tt); both 2026-12-22. At idle M4 sits near triode at ff_hot_highrc (VSD
  94 mV, DC sweep 2026-12-22); o1 still idles 246 mV above the trip.
- Clamp follower Mc W = 2 rather than 4: share 1.75 → 1.68 % tt (block bench, 2026-12-22).
- Power-down hold Mh: drawn beside M0 and Mb below the pair it adds 1.8 fF of o1's wiring (6.46
  against 4.65 fF extracted; in the pair's row as an LVT device 5.96 fF, with an LVT's leakage);
  t_d 53.6 → 56.7 ns, share 2.19 → 2.32 % (comparator bench on the extracted comparator, tt,
  2026-12-23). Holding o2 at vss instead (first cut) left o1 floating (see "Power-down: o1
  floating while o2 was held").

### srlatch
- The loop's second gate was an inv_1 and phi an or2_1. With the nor2b_1 and the or3b_1, the
  overlap at phi's rise / fall is 0.758 / 1.063 ns tt, 0.582 / 0.785 ff_hot, 1.152 / 1.748
  ss_cold, against 0.860 / 0.944, 0.643 / 0.710, 1.382 / 1.516 with inv_1 and or2_1 (srlatch
  bench, 2026-12-23): inside 0.5 to 2 ns.
- The delay stages are three clkdlybuf4s50_1 (0.3 to 0.7 ns each, ff_hot to ss_cold, schematic);
  dlygate4sd3_1 cannot be simulated at ss (see "srlatch: dlygate4sd3_1 cannot be simulated at ss").
- phib taken from qb rose before q had fallen: the ramp's drop released r within 0.5 ns and the
  latch fell back (a double osc edge in a mismatch sample at tt); phib now comes from qn.

### bias
- The power-down switches, with all five: the block draws 0.026 nA with en low and 1.432 uA
  running, its settling 0.87 us (bias bench, tt, 2026-12-23). Every power-down switch is off
  while running and sits on a low-impedance rail node (vbn, vbp and vcas are diodes), where its
  off leakage (nA at ff_hot) moves no rail by a measurable amount.
- Rb = 3 R_u for 0.5 uA at tt; 2 R_u gave 0.73 uA (see "bias: Rb = 2 R_u gave 0.73 uA a unit").
- vcas's capacitor, 1.2 pF (6 C_u): on 0.4 pF vcas rose 45 mV at each swap (the cascode gates'
  switched charge, about 18 fC) and po with it, and recovered over the whole half period at
  ss_cold_lowrc (osc bench, 2026-12-22, review R3); with 1.2 pF vcas moves 20 mV at a swap there
  (a copy of the osc deck, ss_cold_lowrc, 2026-12-22).
- The start-up's pull-up: with its gates at vss and L = 80 um it drew about 0.1 uA (1.54 uA in
  all, over the 1.5 uA budget); on vbn, the chain draws a few tens of nA once the core runs
  (block 1.43 uA at tt). Eight pieces on vbn slowed the settling at ss_cold to 1.95 us; four give
  0.56 us. L = 10 sits inside its model bin (L 8 to 20.2 um at W = 0.42); at L = 20, the bin's
  top edge, BSIM4's parameter check stops ngspice at ss ("Pclm is not positive", review R1).
