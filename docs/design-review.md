# appraise-rc: the design review's findings and what answers them

The design review of the plan (its sections Ordinary operation; Limits, errors and mode changes;
Budgets) names fifteen findings, its review of the first cut seven more (R1 to R7), and its
review of the drawn core, the model and the logic eight more (R8 to R15), and its review of
power-down and the exact bank five more (R16 to R20, the last section here). For each: the bench, test or figure that answers it, and what it shows now. Runs
named here:

- **Run E**: `.ci/run` on a clean clone of commit 4f5dc89 (2026-12-23, 8 cores, empty HOME, 37 min
  55 s), its whole `signoff run signoff/appraise_rc.toml` with every block drawn and extracted and
  the routes from the whole IP's extraction, SIGNOFF PASS, 16 of 16 rows, 5 of 5 faults, and the
  six block and IP configurations SIGNOFF PASS; where a row's figure moved with the drawn IP, its
  "now" gives Run E's beside Run C's;
- **Run C**: `.ci/run` on a clean clone of commit 057478a (2026-12-23, 8 cores, empty HOME, 38 min
  06 s), its whole `signoff run signoff/appraise_rc.toml` on the extracted core with the sensed
  bank, SIGNOFF PASS, 16 of 16 rows, 5 of 5 faults, and the capbank and comparator configurations
  SIGNOFF PASS; it answers R16 to R20;
- **signoff run** (the signoff run): `.ci/run` on a clean clone of commit 5855d66 (2026-12-23, 05:38 UTC, 29 min 43 s on 8
  cores, empty HOME), its whole `signoff run signoff/appraise_rc.toml` (spec check 1513 s,
  faults 256 s) on the extracted core (capbank and comparator drawn; bias, vtoi and the latch
  from their schematics), SIGNOFF PASS, 13 of 13 rows;
- **earlier signoff run**: `.ci/run` on a clean clone of commit 109254b (2026-12-23, 00:08 UTC),
  the same design before review R8 to R15 (whole-circuit benches at 1 ns, the model fed by the
  whole circuit), SIGNOFF PASS, 12 of 12 rows, where a row below names it;
- **corner runs of 2026-12-23**: `signoff sim signoff/appraise_rc.toml BENCH --corner C` at the
  five locked corners on the netlists of the signoff run (model, startup, jitter, vtoi, codes);
- **first-cut run**: `.ci/run` on a clean clone of 2026-12-22, the whole sign-off run on the
  first cut's schematic (spec check 616 s, .ci/run 10 min 29 s on 8 cores);
- **block benches**: `signoff sim signoff/appraise_rc.toml BENCH --corner C` of 2026-12-22 at the
  five locked corners, on the netlists of the signoff run (the comparator and capbank benches on
  their extracted cells; the comparator bench fed by the bias cell);
- **core runs**: `signoff run signoff/capbank.toml` and `signoff run signoff/comparator.toml` of
  2026-12-22 (DRC, LVS, extraction, one row each).

Status: *answered* where the named figure is within its bound; *open* where it is not, or where
the part that answers it is not built yet (each open item is a row of `signoff/pending`).

## Ordinary operation

| id | answered by | now | status |
|---|---|---|---|
| O1 | tm_counter sits on its own vddd/vssd and is not in the osc deck; the osc bench says that it measures vdd with the test mode idle, and `make sim` says so beside the current; the counter's OpenROAD flow (`counter_flow` command bench) reports its counting current, judged by the row `counter_counting_current` (review R11) | idd 10.19 uA on vdd (the signoff run, tt). The counter's flops sit on three integrated clock gates (sky130_fd_sc_hd__dlclkp_1), all closed while idle; counting at 32 MHz with osc at 200 kHz it draws 19.23 uA from vddd at tt (OpenROAD's power report, activities stated gate by gate in flow/report.tcl; `counter_flow` bench, 2026-12-23), against the architecture's 20 uA; the datasheet gives both currents | answered |
| O2 | tb/tm_counter_cosim.sv: one input vector {osc, start, rst_n, clk_ref}, one output vector {busy, sdo_valid, sdo}; testmode bench at codes 0 and 7 | count within 0.53 counts of 32 MHz times four waveform periods at all five corners, codes 0 and 7 (signoff run, row testmode_count), each of the four counted periods checked against the others (review R10) | answered |
| O3 | srlatch: reset-dominant o21bai latch; phi = q OR q delayed, phib = NOT q OR qb delayed; srlatch bench | overlap 0.86 / 0.95 ns at tt, 1.37 / 1.50 ns at ss_cold, 0.64 / 0.72 ns at ff_hot (rising / falling swap), never both low (gap 0 ns); s = r = 1 gives phib high and phi low at every corner (block benches) | answered |
| O4 | the number itself | the codes bench tabulates every code at every corner; steps 4.66 to 7.29 % (signoff run) | answered |
| O5 | bias has the vcas port (replica of a steering cascode through Rc, 16 R_u since the vtoi cascode change) | idd 10.19 uA (limit 25, stretch 12, both met, signoff run); bias 1.43 uA at tt against its 1.5 uA budget (bias block bench; review R1 below) | answered |

## Limits, errors and mode changes

| id | answered by | now | status |
|---|---|---|---|
| L1 | two PMOS-LVT steering cascodes from the mirror's output in vtoi, gates switched between vcas and VDD; vtoi bench prints the ichg change from va = VSS to vth + 50 mV | 0.06 % tt, 0.09 % ss_cold and ss_cold_lowrc, 0.17 % ff_hot, 0.28 % ff_hot_highrc: within 0.3 % at every corner (block benches) | answered |
| L2 | pfet_01v8_lvt mirror and OTA pair, pair wells at VDD, input side of the mirror under a wide-swing cascode (no extra VSG); bias start-up needs no stack above 1.62 V; vtoi and bias benches print the least VDS − Vdsat | bias ≥ 0.26 V at every corner (first cut's block benches); vtoi without the mirror's input cascode 99 mV tt, 110 mV ss_cold, 87 mV ff_hot, 104 mV ss_cold_lowrc, 68.7 mV ff_hot_highrc (vtoi block bench, 2026-12-22); with it, at both ends of the ramp's range (review R14), the input cascode sits at −37 mV at ff_hot and +3.5 mV at ff_hot_highrc (vtoi bench, corner runs of 2026-12-23); startup met at every corner, worst 15.94 us (signoff run) | answered for the start-up and the signal path's headroom; the input cascode's margin open: vtoi-margins |
| L3 | tm_counter: start's synchronised rising edge, ignored while busy; watchdog ending with 4095; saturation; its own Verilator bench (`rtl` command bench) and the trim procedure's dead-part test | `rtl` bench: 59 cases (osc held low, held high, stopping after two edges; start held, re-pulsed while counting and while shifting; counts 350 and 1000; reset mid-measurement; first osc rise 2 to 9 edges after start; 30 random periods from a fixed seed; since review R11 also the gates' enables: the clear, carry, watchdog and saturation, osc next to a clock edge, every change covered by its gate and no gated edge while idle), 0 failures (`signoff sim ... rtl`, 2026-12-23); trimproc: a count of 4095 (dead part), 350 and 1000 are rejected and each corner's count comes from the model (tests/test_trimproc.py, in `make test`); `make trimproc` from a fresh clone of 9fda031 at the five corners, 2026-12-23 00:38 UTC: counts 461 to 859, codes 7 to 0 | answered |
| L4 | startup bench: three copies on their own ramps; the latch's phase forced once the supply is up (s for start 1, r for start 2) and both capacitors forced near VDD (start 3), each checked from the waveform (review R9) | every start oscillates within 20 us at all five corners: worst 15.94 us (the signoff run, row startup); starts 1, 2 and 3 begin with banks A, B and A at every corner; the architecture's 15 us budget on its own criterion (five periods within 0.1 %) is missed: 18.88 us at ff_hot_highrc (pending: startup-budget) | answered (row); budget open |
| L5 | ladder taps vq and vth each decoupled by 9 C_u (1.85 pF, review R3); the startup bench's settled period is five in a row within 0.1 %, else it prints no figure and fails | every corner settles (signoff run, row startup); tap tau 0.78 us at ss_cold by R and C, within the architecture's 0.8 us | answered |

## Budgets

| id | answered by | now | status |
|---|---|---|---|
| B1 | chopped OTA (pair inputs and load sides swap with phi), mirror devices swapped with phi; mismatch row; vtoi bench prints the half-period current asymmetry | mismatch sigma/mean 0.0029 over 40 fixed seeds on the extracted core (limit 0.01, signoff run); systematic asymmetry below 0.001 % at every corner (block benches) | answered |
| B2 | bias from a res_high_po beta multiplier; comparator bench prints t_d at each corner's slope and the share 2·t_d/T; goal t_over_rc_spread_pct; model_match | redesigned comparator (review R2): share 2.19 % at tt on the extracted cell (1.70 to 2.67 % over the five corners, a swing of 0.97 % against 1 %; comparator block bench and core run); T/RC spread 1.38 % (signoff run); the model, from block runs (review R8), gives the delay's part of T at each corner, +1.92 % (ff_hot_highrc) to +3.00 % (ss_cold_lowrc), and predicts the transistors' T within 0.184 % (signoff run, model_match, 0.099 to 0.184 % over the corners) | answered |
| B3 | NMOS-LVT comparator pair; osc bench prints va at each ramp start; comparator bench prints its input capacitance; the README's table of charge on va and vb | the comparator's charge from vss to vth 30.0 fF (extracted, tt; its small-signal cin at balance is 151 fF, the Miller part after the crossing, inside t_d); the charge the ramp draws, less (13 + code) C_u: 83.3 fF, 3.11 % of C(code 0) at tt on the extracted core (osc bench, signoff run; R5 below) | open: ramp-charge |
| B4 | jitter bench prints each contribution per crossing, labelled an estimate | rebuilt as review R4 asks: at tt ichg 0.254 mV, vth tap 0.051 mV, comparator 0.258 mV (budget 0.25, 0.1, 0.2), sum 0.364 mV against 0.36 (jitter bench on the extracted core, tt); jitter 0.0404 % against the 0.05 % stretch (signoff run); over the corners 0.0400 to 0.0454 % with the comparator at 0.22 to 0.37 mV (review R12) | open: jitter-budget |
| B5 | every bench but startup starts from a set latch state; the whole run is timed | spec check 1513 s, faults 256 s, `.ci/run` 29 min 43 s on 8 cores (signoff run), within 30 min; the same benches in `.ci/run` on a clean clone of dc17640 (2026-12-23, 06:34 UTC): spec check 1671 s, faults 205 s, 31 min 29 s, over it (every bench's runs 10 to 28 % slower on that pass); at 0.5 ns everywhere it had been 30 min 42 s (design failures, "The whole run over 30 minutes") | open: ci-time |

## Review of the first cut

| id | answered by | now | status |
|---|---|---|---|
| R1 | bias's start-up pull-up: four pfet_01v8 pieces of W = 0.42, L = 10 with gates on vbn (inside their model bin); the drivers start ngspice with signoff's settings; `tests/test_models_check.py` runs every cell with BSIM4's parameter check on at the five locked corners; `tests/test_drivers.py` runs `make sim CORNER=ss TEMP=-40 VDD=1.62 CODE=4` end to end, both in `make test` | the check passes at every locked corner; bias 1.43 uA at tt, settled by 0.56 us at ss_cold (bias block bench); the example runs (make test) | answered |
| R2 | comparator redesigned: o1 idles a bias-set step (n·UT·ln K from a replica chain) above stage 2's trip point on a PMOS follower clamp; matched devices as multiples of one size; o1 kept to one short met3 line when drawn | delay share on the extracted comparator 2.19 tt, 2.04 ss_cold, 2.31 ff_hot, 2.67 ss_cold_lowrc, 1.70 ff_hot_highrc %: a swing of 0.97 % against 1.0 % (comparator bench on the extracted cell); T/RC spread 1.38 % against the 2.1 % aim (signoff run) | answered |
| R3 | vcas held on 1.2 pF, the taps on 1.85 pF each; the osc bench prints each tenth's slope against the ramp's mean and the largest deviation (slope_dev_pct) | 0.42 % tt, 0.42 % ss_cold, 0.49 % ff_hot, 0.54 % ss_cold_lowrc, 0.43 % ff_hot_highrc against the 0.3 % aim (osc bench on the extracted core, five corners, signoff run): the comparator's input charge moves with the ramp's voltage | open: ramp-slope |
| R4 | jitter bench rebuilt: each spectrum weighted by the cycle-to-cycle transfer and the ramp's window, the comparator's input-referred noise over its integrating window, vq and vth taken together from one ladder, each noise plot checked by name | at tt ichg 0.254, taps 0.256, comparator 0.258 mV, sum 0.364 mV, jitter 0.040 % (an estimate, jitter bench on the extracted core; signoff run) | answered (the stretch row met); the budget's shares open: jitter-budget |
| R5 | junction areas on vtoi's steering cascodes; the bank's and comparator's wiring from their extraction; the routes between cells as marked estimates sized from the drawn floorplan (6 fF on va, vb; 5 fF on r, s); the osc bench prints the charge the ramp draws (c_ramp_ff, c_other_ff); the README's charge table | 83.3 fF that is not C_u at tt, 3.11 % of C(code 0) against 2 % (osc bench on the extracted core, signoff run); the model's parts from its block runs: bank 43.6 (A) and 61.3 fF (B), comparator 30.0, cascode drain 2.1, route 6 fF | open: ramp-charge, core-routes |
| R6 | psrr: one loop over the two supplies, each measure preset and checked, `destroy all` between the runs; a `[[fault]]` whose patch (a deliberate test bug) cuts the 1.98 V run to 3 us | under the patch the bench stops with "fewer than two rising edges of osc at 1.98 V" and prints no shift; signoff's faults check counts a row without a value as a crash, not a catch, so the fault is judged by the project's `make psrr`, which fails with that message (signoff run `--only faults`, 2026-12-22: pass; the patch made anew for the bench's checks of review R10, and the fault passed in the signoff run) | answered |
| R7 | `unitrc` in `cells/units.spice` (16 R_u and one C_u), used by osc, codes and startup; the gear option set once there | read in the benches | answered |

## Review of the drawn core, the model and the logic

| id | answered by | now | status |
|---|---|---|---|
| R8 | model/bench.py predicts from block runs at the corner, through signoff's header and netlist: R_u and C_u from the unit-RC replica; ichg from vtoi with the bias cell (DC sweeps of the held ramp pin from V_0 to vth + V_os, each phase); C_bank(code) and V_0 from the extracted capbank with the latch making the phases (third ramp of each bank); the comparator's input charge; the steering cascode's drain alone; the top's route capacitors read as text; t_d and V_os from the comparators with the bias cell and the latch on ideal ramps of the predicted slope. The whole circuit gives only the transistors' T, compared and never used. `tests/test_model_leak.py` (in `make test`) applies tests/faults/top_leak.patch (5 MOhm from va and vb to vss in the top netlist alone, a deliberate test bug) to a copy | leak test: the transistors' T +7.41 % (5.01562 to 5.38736 us), the model's T unmoved (5.010523 us), 125 s (2026-12-23); model_match 0.102 tt, 0.099 ss_cold, 0.184 ff_hot, 0.110 ss_cold_lowrc, 0.154 ff_hot_highrc % (model bench, corner runs of 2026-12-23, and the same figures in the signoff run); the model over codes 0 to 7, largest error 0.122 % tt, 0.086 % ss_cold (`make model` from a fresh clone of 629d349, 2026-12-23); the datasheet's error budget by term from the block runs | answered |
| R9 | startup bench: a switch from each copy's own supply forces the latch's s (start 1), its r (start 2), or both ramp nodes (start 3) from 1 to 2 us, across the comparators' release; startup_post.py prints start1_first, start2_first, start3_first from the ramps' waveforms and fails when starts 1 and 2 begin alike or a release falls outside the window; the datasheet's start-up plot takes its labels from those figures | 1, 0, 1 at all five locked corners (A first, B first, A first); t_start_us 12.27 tt to 15.94 ff_hot_highrc against 20 us (startup bench, corner runs of 2026-12-23, and the same figures in the signoff run) | answered |
| R10 | osc, codes, psrr, startup and testmode check that their four periods agree within 0.5 % and each half lies within 5 % of T/2, else stop with an error and no figure; osc, psrr, startup and testmode step at 0.5 ns (1 ns differed from 0.25 ns in the ramp's start and charge at tt), codes at 1 ns, shown equal to 0.25 ns at each locked corner (periods within 0.055 %, steps within 0.022 points); tests/faults/osc_false_swap.patch (a latch set early once) is a fault of the configuration, judged by `make sim CORNER=tt` | largest spread of four periods 0.026 % (osc, ff_hot) and 0.074 % (codes, any code and corner); the specification's example at 0.5 ns: 4.8078 us, spread 0.0094 % (`make sim CORNER=ss TEMP=-40 VDD=1.62 CODE=4`, 2026-12-23) | answered |
| R11 | the counter's flops on three integrated clock gates (10 flops see every clk_ref edge while counting: busy, the start synchroniser, the osc synchroniser, count[2:0]; count[11:3] on a carry, an osc rise or the shift; aux and the phase bits on an osc rise, the shift or 4095); the count register shifts itself out; flow/cts_post.tcl removes the clock buffers of the gated nets; a row `counter_counting_current` (≤ 20 uA) on the `counter_flow` bench; the `rtl` bench checks that each gate covers every change and passes no edge while idle, and three faults plant a gate that misses a cycle | 19.23 uA counting (19.81 uA by OpenSTA's own propagation, which counts an enable's toggles as clock edges), setup 5.82 ns, hold 0.127 ns, 0 DRC, 1 550 um2 (counter_flow); `rtl` bench 59 cases, 0 failures; testmode count_err ≤ 0.53 counts (the signoff run) | answered |
| R12 | the jitter bench at the five locked corners; the datasheet quotes each; pending names the budget's shares | 0.0404 tt, 0.0400 ss_cold, 0.0446 ff_hot, 0.0406 ss_cold_lowrc, 0.0454 ff_hot_highrc %, each within 0.05 % (an estimate, jitter bench on the extracted core, signoff sim, 2026-12-23); the comparator's share per crossing over its 0.2 mV at every corner | answered (no corner over 0.05 %); the budget's shares open: jitter-budget |
| R13 | make's `pydeps` step before every target that runs Python: installs the packages of requirements.txt into $(PYTHON) with pip, or stops naming the command that installs them; `tests/test_pydeps.py` runs the refusing branch | `make trimproc` as the first command in a fresh clone of e053a1f with a new venv that lacked numpy and scipy: make installed them, then the procedure ran at every corner (117 s, 2026-12-23); the same from `make sim` first in another fresh clone (629d349) | answered |
| R14 | each claim corrected or made true: the comparator's share range 1.70 to 2.67 % (README, R2 above); the start-up budget's own criterion printed as t_good_us (five periods in a row within 0.1 %); the period formula with C_p, V_os and V_0 (README, datasheet); bits 1 and 2 point-symmetric about the array's centre, bit 0 (one unit) beside it; the bias bench's stand-in cascode at the product's size with its junctions (12/1.2 since the vtoi cascode change); the vtoi bench's margins at both ends of the ramp's range with the input cascode; the capbank bench's code pins at the corner's supply and its crossings checked | the vtoi bench now shows the input cascode at −37 mV (ff_hot) and +3.5 mV (ff_hot_highrc) against the architecture's 50 mV (vtoi bench, signoff sim, 2026-12-23); the start-up budget 18.88 us against 15 us on its own criterion | answered; two budgets open: vtoi-margins, startup-budget |
| R15 | `make trimproc` also runs the procedure at one temperature (27 C, or TEMP=) at each process and R·C pair, at 1.8 V, and prints the trimmed filter's R·C error at −40, 27 and 85 C (R_u·C_u from the unit-RC replica at each temperature) | codes 4, 0, 7, 7, 0 at tt/typ, ss/high, ff/low, ss/low, ff/high; after that trim −2.82 to +3.32 % (tt) and −16.21 to −10.91 % (ss/low) over −40 to 85 C (`make trimproc`, 2026-12-23; the datasheet's second table) | answered |

## Review of power-down and the exact bank

| id | answered by | now | status |
|---|---|---|---|
| R16 | every unit its own series switch (nfet_01v8_lvt 0.42/0.15) and, on the bit units, its own hold (4.6/0.3) under its plate, with the same short plate-side line (cells/capbank.spice, layout/core.py); the hold's width balances the ramp and sensed lines that the fixed units carry, so that each bit unit weighs what a fixed unit weighs; the capbank bench prints C(k)/C(0) for k = 1 to 7 on both banks and `ratio_err_worst_pct`, judged by the row `ratio_every_code` (±0.24 %) at the five locked corners in `signoff/capbank.toml`; the datasheet's claim of exact steps now stands on the codes bench | worst 0.048 % (ss_cold; 0.012 % tt), C(4)/C(0) 1.3074 to 1.3081 (capbank bench, Run C's capbank configuration, SIGNOFF PASS); the seven code steps within −0.32 to +0.32 % of their mean at every corner, 282.9 to 284.5 ns at tt (codes bench, Run C) | answered |
| R17 | each comparator reads its bank's fixed units' joined top plates (capbank ports sa, sb; top/appraise_rc.spice); the switches sized for least charge (0.42/0.15); the osc bench measures the ramps and the charge at the sensed plates and prints c_other_ff at the five corners | c_other_ff 152.2 to 159.0 fF, 5.00 to 6.80 % of C(code 0) (from 293 to 302 fF, 9.6 to 12.9 %); corner spread of T/RC 1.44 % (from 2.13 %); switch_drop, now the sensed error, at most 0.0073 % of vth (ss_cold_lowrc) (osc bench, Run C; capbank bench, Run C's capbank configuration); with every block drawn, c_other_ff 152.1 to 180.8 fF, 5.00 to 7.73 %, spread 1.70 % (Run E) | open: the charge is over the architecture's 2 % (ramp-charge); read at the sensed plates the ramp's slope deviates 0.36 to 0.68 % (Run C), 0.50 to 1.43 % with the drawn vtoi (Run E), against 0.3 % (ramp-slope) |
| R18 | the design failures' note corrected ("Whole-circuit benches at 1 ns: an error-control effect, not a latch race"); the start-up bench at 1 ns with trtol = 1, studied against 0.25 ns at each locked corner (same start order, no false swap, settled periods within 0.005 %, every start within 4.6 ns) and kept; powerdown and osc studied the same way and not kept | startup 3541 core-seconds in Run C at 1 ns; the whole .ci/run 38 min 06 s (Run C), over 30 minutes; osc, psrr, testmode, powerdown and the model's run at 1 ns with trtol = 1 since (studied against 0.25 ns), and the whole .ci/run with every block drawn 37 min 55 s (Run E) | answered for the step; the run's time open (ci-time) |
| R19 | the README's opening gives Run C's current (10.45 uA, its table's figure); C_p's size and share of T from Run C and the model's budget (152 to 159 fF, about 4.4 % of T at tt); the code steps' claim from the codes bench; capbank's comments above the devices that they name, with their sizes; the datasheet's every section from the new circuit's named runs (Run C and the trim run) | read in README.md, docs/datasheet.md and cells/capbank.spice after Run C | answered |
| R20 | the capbank bench takes ichg from the deck's own R_u (a unit-RC replica: ichg = (VDD/4)/(8·R_u)) and prints it; `switch_drop` judged at ss_cold and ss_cold_lowrc | ichg 1.352 uA tt, 1.117 ss_cold, 1.492 ss_cold_lowrc; the sensed error 0.0042 % (ss_cold), 0.0073 % (ss_cold_lowrc) of vth (capbank bench, Run C's capbank configuration) | answered |
