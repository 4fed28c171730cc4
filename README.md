# appraise-rc

appraise-rc is an RC time-constant monitor on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C) for
the channel filter of a 900 MHz ZigBee low-IF receiver. It is a ping-pong relaxation oscillator
near 200 kHz whose period is a fixed multiple of R_u·C_u, the product of the filter's own unit
res_high_po resistor and unit cap_mim_m3_1 capacitor. On the production tester a counter
measures four periods against 32 MHz; the count says which code of the filter's 3-bit capacitor
trim centres its passband. It draws 10.5 uA from vdd at tt (the run of the results table below).

    T = 2·[C(code)·vth/ichg + t_d],  C(code) = (13 + code)·C_u,  vth = VDD/2,  ichg = VDD/(32·R_u)
      = 32·(13 + code)·R_u·C_u + 2·t_d                      (VDD cancels)

## Block diagram

    ┌──────┐ vbp, vcas  ┌────────────────────────┐  ichg into va (phi)
    │ bias ├───────────►│ vtoi                   ├──────────────┐
    │      │            │ ladder: vq = VDD/4,    │  ichg into vb│(phib)
    │      │            │   vth = VDD/2          ├────────────┐ │
    │      │            │ chopped OTA, follower, │            │ │
    │      │            │ string of 8 R_u,       │ vth        │ │
    │      │            │ swapped cascode mirror,├──────┐     │ │
    │      │            │ PMOS steering cascodes │      │     │ │
    └──┬───┘            └───────────▲────────────┘      │     │ │
       │ vbn, vbp                   │ phi, phib         │     │ │
       │     ┌────────────────┐     │                   │    vb  va
       │     │ capbank        │◄────┤                   │     │ │
       │     │ A, B: 13 C_u + ├─────┼─── va ────────────┼─────┼─┤
       │     │ 1, 2, 4 (c2:0) ├─────┼─── vb ────────────┼─────┤ │
       │     │ reset switches │     │                   ▼     ▼ ▼
       │     └────────────────┘     │    ┌──────────────────────────────┐
       └────────────────────────────┼───►│ comparator A: va vs vth → r  │
                                    │    │ comparator B: vb vs vth → s  │
                                    │    └───────────────┬──────────────┘
                                    │              s, r  ▼
                                    │    ┌──────────────────────────────┐
                                    └────┤ srlatch (sky130_fd_sc_hd):   ├──► osc
                                         │ reset-dominant, overlapping  │
                                         │ phi and phib                 │
                                         └──────────────────────────────┘

    test mode, on its own supply vddd/vssd: tm_counter (rtl/tm_counter.sv)
      clk_ref (32 MHz), rst_n, start, osc  →  sdo, sdo_valid, busy

One block a file: `cells/bias.spice`, `cells/vtoi.spice`, `cells/capbank.spice`,
`cells/comparator.spice`, `cells/srlatch.spice` (hand-written subcircuits, a reason beside each
size); `top/appraise_rc.spice` wires them (ports vdd vss c0 c1 c2 osc); `cells/units.spice`
defines R_u (res_high_po_0p69, L = 89.4 um) and C_u (cap_mim_m3_1, 10 um x 10 um) once for
cells and benches: 42.6 kOhm and 206 fF at tt (units bench, block benches of 2026-12-22 named in
the review table).

## Results

Every figure below is from the schematic (no cell is drawn yet) and from one run: `.ci/run` on a
clean clone of 2026-12-22 with an empty HOME, whose `make test` ran the whole `signoff run
signoff/appraise_rc.toml` (spec check 616 s, .ci/run 10 min 29 s on 8 cores), verdict SIGNOFF OPEN
(every failing item is on the pending list). Where a row names a corner it is the worst of the
five locked corners.

| row of the specification | limit | figure | where |
|---|---|---|---|
| period at code 4 (the architecture's target) | 5.00 us ± 2 % | 4.997 us | tt |
| period over unit RC at code 4 | ±3 % of tt | 568.9 tt, 569.5 ss_cold, 560.4 ff_hot, 574.5 ss_cold_lowrc, 554.9 ff_hot_highrc: spread 2.45 % | all five corners |
| period change 1.62 to 1.98 V | ≤ 1 % | 0.69 % (5.013 to 4.978 us) | tt, code 4 |
| least code step | ≥ 4 % | 5.07 % | ss_cold_lowrc |
| largest code step | ≤ 9 % | 7.45 % | ff_hot_highrc |
| supply current, oscillating (test mode idle) | ≤ 25 uA (stretch 12) | 10.47 uA | tt, 1.8 V, 27 C |
| start-up after a 1 us ramp (worst of three starts) | ≤ 20 us | 16.23 us | ss_cold |
| mismatch, sigma/mean of T/(R_u·C_u), 40 fixed seeds | ≤ 0.01 | 0.0030 | tt, code 4 |
| test-mode count − 32 MHz × four periods | ±2 counts | 0.80 counts (count 992) | ff_hot_highrc, code 7 |
| cycle-to-cycle jitter, an ESTIMATE from .noise (stretch) | ≤ 0.05 % | 0.042 % | tt |
| model period against the transistors | ≤ 1 % | not built yet | — |
| area (from the model) | reported | not built yet | — |

Periods over the codes (same run, codes bench): 3.861 to 5.847 us at tt, 2.781 to 4.202 us at
ss_cold_lowrc, 5.097 to 7.758 us at ff_hot_highrc; test-mode counts 357 (ss_cold_lowrc, code 0)
to 992 (ff_hot_highrc, code 7).

What is not met or not built yet is in `signoff/pending`, which CI prints after every run: the
model, the trim procedure, the layout and extraction of the core, the counter's own bench and
flow, the datasheet, and block figures still short of the architecture's budgets (the vtoi
OTA's gain at tt and the ff corners, a device margin at ff_hot_highrc, the comparator delay
share, the start-up budget, the bias block's current, the jitter budget's ichg part).

### Charge on va and vb (review B3)

Everything on a ramp node that is not C_u, against 2 % of C(code 0) = 53.6 fF at tt
(capbank and comparator block benches at tt, 2026-12-22; the wire load is an estimate, placed in
`top/appraise_rc.spice` and marked there):

| part | fF |
|---|---|
| capbank: reset switch, off bits' junctions (code 0) | 3.6 |
| comparator input (NMOS-LVT pair, small signal at balance) | 28.4 |
| wiring, estimated | 15 |
| sum | 47.0 (1.75 % of C(code 0)) |

## From a fresh machine

Tools the project needs, on PATH: `signoff` (the sign-off command: this project's only judge of
its rows), ngspice 45 (with its vlnggen script and Verilator), python3 with pytest, GNU make and
a C++ compiler; the sky130A kit under `$PDK_ROOT`. `.ci/run` installs make, g++ and the Python
packages of `requirements.txt` where they are missing.

The main job, the oscillator at its defaults (tt, 1.8 V, 27 C, code 4, typical RC):

    make sim

prints the period, the period over unit RC and the supply current, each saying that it came from
the schematic. Other corners: `make sim CORNER=ss TEMP=-40 VDD=1.62 CODE=4 RC=high`, or a locked
corner by name (`make sim CORNER=ss_cold_lowrc`); `make codes CORNER=ff` tabulates all eight
codes; `make testmode CODE=5` runs the whole circuit with the counter and a 32 MHz reference and
prints the count next to 32 MHz times four waveform periods. A wrong corner, code, temperature or
supply, or a missing tool, is refused with a clear error before any run.

The tests, what CI runs:

    make test

builds the counter's d_cosim library (`make cosim`), runs the drivers' pytest tests, then the
whole `signoff run signoff/appraise_rc.toml` (its spec check took 616 s on 8 cores in the run
above; a 2-core machine was not timed). Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means every failing item is on the pending list; SIGNOFF FAIL or ERROR fails CI.

`make trimproc`, `make layout`, `make extract` and `make model` exit with "not built yet".

## Where things are

| path | what |
|---|---|
| cells/, top/ | the five blocks and the top |
| benches/ | plain ngspice decks, one per row or block: osc, psrr, codes, startup, testmode, jitter; units, bias, vtoi, capbank, comparator, srlatch |
| rtl/tm_counter.sv, tb/tm_counter_cosim.sv | the test-mode counter and its d_cosim wrapper |
| scripts/, tests/ | the make drivers and their tests |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| docs/design-review.md | each finding of the design review and what answers it now |
| docs/failures.md | each design failure met, with its cause and fix |
