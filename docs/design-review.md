# appraise-rc: the design review's findings and what answers them

The design review of the plan (its sections Ordinary operation; Limits, errors and mode changes;
Budgets) names fifteen findings. For each: the bench, test or figure that answers it, and what it
shows now. Runs named here:

- **signoff run**: `.ci/run` on a clean clone of 2026-12-22 with an empty HOME, whose `make test`
  ran the whole `signoff run signoff/appraise_rc.toml` on the schematic (spec check 616 s,
  .ci/run 10 min 29 s on 8 cores), verdict SIGNOFF OPEN;
- **block benches**: `signoff sim signoff/appraise_rc.toml units bias vtoi capbank comparator
  srlatch jitter --corner tt,ss_cold,ff_hot,ss_cold_lowrc,ff_hot_highrc` of 2026-12-22, on the
  same netlists (the comparator bench fed by the bias cell).

Status: *answered* where the named figure is within its bound; *open* where it is not, or where
the part that answers it is not built yet (each open item is a row of `signoff/pending`).

## Ordinary operation

| id | answered by | now | status |
|---|---|---|---|
| O1 | tm_counter sits on its own vddd/vssd and is not in the osc deck; the osc bench says that it measures vdd with the test mode idle, and `make sim` says so beside the current | idd 10.47 uA on vdd (signoff run, tt). The counter's clock is gated while idle (rtl/tm_counter.sv). Its counting current from OpenROAD's power report and the datasheet's two currents are not built | open: counter-flow, datasheet |
| O2 | tb/tm_counter_cosim.sv: one input vector {osc, start, rst_n, clk_ref}, one output vector {busy, sdo_valid, sdo}; testmode bench at codes 0 and 7 | count within 0.80 counts of 32 MHz times four waveform periods at all five corners, codes 0 and 7; counts 357 to 992 (signoff run, row testmode_count) | answered |
| O3 | srlatch: reset-dominant o21bai latch; phi = q OR q delayed, phib = NOT q OR qb delayed; srlatch bench | overlap 0.86 / 0.95 ns at tt, 1.37 / 1.50 ns at ss_cold, 0.64 / 0.72 ns at ff_hot (rising / falling swap), never both low (gap 0 ns); s = r = 1 gives phib high and phi low at every corner (block benches) | answered |
| O4 | the number itself | the codes bench tabulates every code at every corner; steps 5.07 to 7.45 %; code 7 at ff_hot_highrc 7.76 us (signoff run) | answered |
| O5 | bias has the vcas port (replica of a steering cascode through Rc = 18 R_u) | idd 10.47 uA (limit 25, stretch 12, both met, signoff run); bias 1.54 uA (budget 1.5) and vtoi with bias 6.41 uA at tt (block benches) | answered; bias-current open |

## Limits, errors and mode changes

| id | answered by | now | status |
|---|---|---|---|
| L1 | two PMOS-LVT steering cascodes from the mirror's output in vtoi, gates switched between vcas and VDD; vtoi bench prints the ichg change from va = VSS to vth + 50 mV | 0.06 % tt, 0.09 % ss_cold and ss_cold_lowrc, 0.17 % ff_hot, 0.28 % ff_hot_highrc: within 0.3 % at every corner (block benches) | answered |
| L2 | pfet_01v8_lvt mirror and OTA pair, pair wells at VDD, input side of the mirror under a wide-swing cascode (no extra VSG); bias start-up needs no stack above 1.62 V; vtoi and bias benches print the least VDS − Vdsat | bias ≥ 0.26 V at every corner; vtoi 90 mV tt, 98 mV ss_cold, 68 mV ff_hot, 93 mV ss_cold_lowrc, but 44.7 mV at ff_hot_highrc (the OTA load's bottom device) (block benches); startup met at ss_cold (16.23 us) and ss_cold_lowrc (9.99 us) (signoff run) | open: vtoi-margin |
| L3 | tm_counter: start's synchronised rising edge, ignored while busy; watchdog ending with 4095; saturation | in the RTL and exercised only through the testmode cosimulation; the counter's own bench cases and the trim procedure's dead-part test are not built | open: counter-bench, trimproc |
| L4 | startup bench: three copies on their own ramps, latch leaning each way, and both capacitors preset at 0.95 VDD (s = r = 1) | every start oscillates within 20 us at all five corners: worst start 12.70 us tt, 16.23 us ss_cold, 9.73 us ff_hot, 9.99 us ss_cold_lowrc, 16.01 us ff_hot_highrc (signoff run, row startup) | answered |
| L5 | ladder taps vq and vth each decoupled by 1 pF (5 C_u); the startup bench's settled period is five in a row within 0.1 %, else it prints no figure and fails | every corner settles (signoff run, row startup); tap tau about 0.27 us (vq) and 0.35 us (vth) at tt by R and C | answered |

## Budgets

| id | answered by | now | status |
|---|---|---|---|
| B1 | chopped OTA (pair inputs and load sides swap with phi), mirror devices swapped with phi; mismatch row; vtoi bench prints the half-period current asymmetry | mismatch sigma/mean 0.0030 over 40 fixed seeds (limit 0.01, signoff run); systematic asymmetry below 0.001 % at every corner (block benches) | answered |
| B2 | bias from a res_high_po beta multiplier; comparator bench prints t_d at each corner's slope and the share 2·t_d/T; goal t_over_rc_spread_pct; model_match | share 2.53 % at tt against 2.5 %, and 1.09 % at ff_hot_highrc: 1.44 % absolute from tt against 1 % (block benches); the row's goal is met, spread 2.45 % (signoff run); the model is not built | open: comparator-share, model |
| B3 | NMOS-LVT comparator pair; osc bench prints va at each ramp start; comparator bench prints its input capacitance; the README's table of charge on va and vb | cin 28.4 fF (tt) to 30.8 fF (ss_cold) (block benches); all charge that is not C_u 47.0 fF, 1.75 % of C(code 0) at tt, wire load estimated; V_0, the largest of eight ramp starts: −0.28 mV tt to −0.47 mV ff_hot (osc bench, signoff run) | answered on the schematic; the drawn core is open (layout-core) |
| B4 | jitter bench prints each contribution per crossing, labelled an estimate | at tt: ichg 0.36 mV, vth tap 0.07 mV, comparator 0.10 mV (budget 0.25, 0.1, 0.2): the ichg part is over its share and the sum, 0.38 mV, over the 0.36 mV total; jitter 0.042 % against the 0.05 % stretch (signoff run). At ff_hot the comparator part is 0.30 mV and the estimate 0.052 % (block benches; the row is judged at tt) | open: jitter-budget |
| B5 | every bench but startup starts from a set latch state; the whole run is timed | spec check 616 s, .ci/run 10 min 29 s on 8 cores (signoff run), within 30 min | answered |
