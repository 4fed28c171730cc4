# appraise-rc: the design review's findings and what answers them

The design review of the plan (its sections Ordinary operation; Limits, errors and mode changes;
Budgets) names fifteen findings, and its review of the first cut seven more (R1 to R7, the last
section here). For each: the bench, test or figure that answers it, and what it shows now. Runs
named here:

- **signoff run**: `.ci/run` on a clean clone of commit 109254b (2026-12-23, 00:08 UTC, 21 min
  49 s on 8 cores), its whole `signoff run signoff/appraise_rc.toml` (spec check 923 s) on the
  extracted core (capbank and comparator drawn; bias, vtoi and the latch from their
  schematics), SIGNOFF PASS, 12 of 12 rows;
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
| O1 | tm_counter sits on its own vddd/vssd and is not in the osc deck; the osc bench says that it measures vdd with the test mode idle, and `make sim` says so beside the current; the counter's OpenROAD flow (`counter_flow` command bench) reports its counting current | idd 10.19 uA on vdd (signoff run, tt). The counter's clock is gated by the library's integrated clock gate (sky130_fd_sc_hd__dlclkp_1) while idle; counting at 32 MHz with osc at 200 kHz it draws 32.96 uA from vddd at tt (OpenROAD's power report, activities set by hand; `counter_flow` bench, 2026-12-22); the datasheet gives both currents | answered |
| O2 | tb/tm_counter_cosim.sv: one input vector {osc, start, rst_n, clk_ref}, one output vector {busy, sdo_valid, sdo}; testmode bench at codes 0 and 7 | count within 0.53 counts of 32 MHz times four waveform periods at all five corners, codes 0 and 7 (signoff run, row testmode_count) | answered |
| O3 | srlatch: reset-dominant o21bai latch; phi = q OR q delayed, phib = NOT q OR qb delayed; srlatch bench | overlap 0.86 / 0.95 ns at tt, 1.37 / 1.50 ns at ss_cold, 0.64 / 0.72 ns at ff_hot (rising / falling swap), never both low (gap 0 ns); s = r = 1 gives phib high and phi low at every corner (block benches) | answered |
| O4 | the number itself | the codes bench tabulates every code at every corner; steps 4.65 to 7.29 % (signoff run) | answered |
| O5 | bias has the vcas port (replica of a steering cascode through Rc = 18 R_u) | idd 10.19 uA (limit 25, stretch 12, both met, signoff run); bias 1.43 uA at tt against its 1.5 uA budget (bias block bench; review R1 below) | answered |

## Limits, errors and mode changes

| id | answered by | now | status |
|---|---|---|---|
| L1 | two PMOS-LVT steering cascodes from the mirror's output in vtoi, gates switched between vcas and VDD; vtoi bench prints the ichg change from va = VSS to vth + 50 mV | 0.06 % tt, 0.09 % ss_cold and ss_cold_lowrc, 0.17 % ff_hot, 0.28 % ff_hot_highrc: within 0.3 % at every corner (block benches) | answered |
| L2 | pfet_01v8_lvt mirror and OTA pair, pair wells at VDD, input side of the mirror under a wide-swing cascode (no extra VSG); bias start-up needs no stack above 1.62 V; vtoi and bias benches print the least VDS − Vdsat | bias ≥ 0.26 V at every corner (first cut's block benches); vtoi 99 mV tt, 110 mV ss_cold, 87 mV ff_hot, 104 mV ss_cold_lowrc, 68.7 mV ff_hot_highrc, all ≥ 50 mV (vtoi block bench, five corners); startup met at every corner, worst 15.23 us (signoff run) | answered |
| L3 | tm_counter: start's synchronised rising edge, ignored while busy; watchdog ending with 4095; saturation; its own Verilator bench (`rtl` command bench) and the trim procedure's dead-part test | `rtl` bench: 40 cases (osc held low, held high, stopping after two edges; start held, re-pulsed while counting and while shifting; counts 350 and 1000; reset mid-measurement; first osc rise 2 to 9 edges after start; 30 random periods from a fixed seed), 0 failures (`signoff sim ... rtl`, 2026-12-22); trimproc: a count of 4095 (dead part), 350 and 1000 are rejected and each corner's count comes from the model (tests/test_trimproc.py, in `make test`); `make trimproc` from a fresh clone of 9fda031 at the five corners, 2026-12-23 00:38 UTC: counts 461 to 859, codes 7 to 0 | answered |
| L4 | startup bench: three copies on their own ramps, latch leaning each way, and both capacitors preset at 0.95 VDD (s = r = 1) | every start oscillates within 20 us at all five corners: 8.91 to 15.23 us, worst ff_hot_highrc (signoff run, row startup); the 15 us budget is missed by 0.23 us (pending: startup-budget) | answered (row); budget open |
| L5 | ladder taps vq and vth each decoupled by 9 C_u (1.85 pF, review R3); the startup bench's settled period is five in a row within 0.1 %, else it prints no figure and fails | every corner settles (signoff run, row startup); tap tau 0.78 us at ss_cold by R and C, within the architecture's 0.8 us | answered |

## Budgets

| id | answered by | now | status |
|---|---|---|---|
| B1 | chopped OTA (pair inputs and load sides swap with phi), mirror devices swapped with phi; mismatch row; vtoi bench prints the half-period current asymmetry | mismatch sigma/mean 0.0029 over 40 fixed seeds on the extracted core (limit 0.01, signoff run); systematic asymmetry below 0.001 % at every corner (block benches) | answered |
| B2 | bias from a res_high_po beta multiplier; comparator bench prints t_d at each corner's slope and the share 2·t_d/T; goal t_over_rc_spread_pct; model_match | redesigned comparator (review R2): share 2.19 % at tt on the extracted cell (2.04 to 2.67 % over the five corners, a swing of 0.97 % against 1 %; comparator block bench and core run); T/RC spread 1.40 % (signoff run); the model (model bench) gives the delay's part of T at each corner, +1.94 % (ff_hot_highrc) to +3.01 % (ss_cold_lowrc), and matches the transistors within 0.078 % (signoff run, model_match) | answered |
| B3 | NMOS-LVT comparator pair; osc bench prints va at each ramp start; comparator bench prints its input capacitance; the README's table of charge on va and vb | the comparator's charge from vss to vth 30.0 fF (extracted, tt; its small-signal cin at balance is 151 fF, the Miller part after the crossing, inside t_d); the charge the ramp draws, less (13 + code) C_u: 84.6 fF, 3.16 % of C(code 0) at tt on the extracted core (osc bench, signoff run; R5 below) | open: ramp-charge |
| B4 | jitter bench prints each contribution per crossing, labelled an estimate | rebuilt as review R4 asks: at tt ichg 0.254 mV, vth tap 0.051 mV, comparator 0.258 mV (budget 0.25, 0.1, 0.2), sum 0.364 mV against 0.36 (jitter bench on the extracted core, tt); jitter 0.040 % against the 0.05 % stretch (signoff run) | open: jitter-budget |
| B5 | every bench but startup starts from a set latch state; the whole run is timed | spec check 923 s, `.ci/run` 21 min 49 s on 8 cores (signoff run), within 30 min | answered |

## Review of the first cut

| id | answered by | now | status |
|---|---|---|---|
| R1 | bias's start-up pull-up: four pfet_01v8 pieces of W = 0.42, L = 10 with gates on vbn (inside their model bin); the drivers start ngspice with signoff's settings; `tests/test_models_check.py` runs every cell with BSIM4's parameter check on at the five locked corners; `tests/test_drivers.py` runs `make sim CORNER=ss TEMP=-40 VDD=1.62 CODE=4` end to end, both in `make test` | the check passes at every locked corner; bias 1.43 uA at tt, settled by 0.56 us at ss_cold (bias block bench); the example runs (make test) | answered |
| R2 | comparator redesigned: o1 idles a bias-set step (n·UT·ln K from a replica chain) above stage 2's trip point on a PMOS follower clamp; matched devices as multiples of one size; o1 kept to one short met3 line when drawn | delay share on the extracted comparator 2.19 tt, 2.04 ss_cold, 2.31 ff_hot, 2.67 ss_cold_lowrc, 1.70 ff_hot_highrc %: a swing of 0.97 % against 1.0 % (comparator bench on the extracted cell); T/RC spread 1.40 % against the 2.1 % aim (signoff run) | answered |
| R3 | vcas held on 1.2 pF, the taps on 1.85 pF each; the osc bench prints each tenth's slope against the ramp's mean and the largest deviation (slope_dev_pct) | 0.42 tt, 0.42 ss_cold, 0.49 ff_hot, 0.54 ss_cold_lowrc, 0.43 ff_hot_highrc % against the 0.3 % aim (osc bench on the extracted core, five corners, signoff run): the comparator's input charge moves with the ramp's voltage | open: ramp-slope |
| R4 | jitter bench rebuilt: each spectrum weighted by the cycle-to-cycle transfer and the ramp's window, the comparator's input-referred noise over its integrating window, vq and vth taken together from one ladder, each noise plot checked by name | at tt ichg 0.254, taps 0.256, comparator 0.258 mV, sum 0.364 mV, jitter 0.040 % (an estimate, jitter bench on the extracted core; signoff run) | answered (the stretch row met); the budget's shares open: jitter-budget |
| R5 | junction areas on vtoi's steering cascodes; the bank's and comparator's wiring from their extraction; the routes between cells as marked estimates sized from the drawn floorplan (6 fF on va, vb; 5 fF on r, s); the osc bench prints the charge the ramp draws (c_ramp_ff, c_other_ff); the README's charge table | 84.6 fF that is not C_u at tt, 3.16 % of C(code 0) against 2 % (osc bench on the extracted core, signoff run) | open: ramp-charge, core-routes |
| R6 | psrr: one loop over the two supplies, each measure preset and checked, `destroy all` between the runs; a `[[fault]]` whose patch (a deliberate test bug) cuts the 1.98 V run to 3 us | under the patch the bench stops with "fewer than two rising edges of osc at 1.98 V" and prints no shift; signoff's faults check counts a row without a value as a crash, not a catch, so the fault is judged by the project's `make psrr`, which fails with that message (signoff run `--only faults`, 2026-12-22: pass) | answered |
| R7 | `unitrc` in `cells/units.spice` (16 R_u and one C_u), used by osc, codes and startup; the gear option set once there | read in the benches | answered |
