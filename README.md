# appraise-rc

appraise-rc is an RC time-constant monitor on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C) for
the channel filter of a 900 MHz ZigBee low-IF receiver. It is a ping-pong relaxation oscillator
near 200 kHz whose period is a fixed multiple of R_u·C_u, the product of the filter's own unit
res_high_po resistor and unit cap_mim_m3_1 capacitor. On the production tester a counter
measures four periods against 32 MHz; the count says which code of the filter's 3-bit capacitor
trim centres its passband. It draws 10.19 uA from vdd at tt (Run A, the results table below).

    T = 2·[(C(code) + C_p)·(vth + V_os − V_0)/ichg + t_d]
    C(code) = (13 + code)·C_u,  vth = VDD/2,  ichg = VDD/(32·R_u)
      ≈ 32·(13 + code)·R_u·C_u·(1 + C_p/C(code)) + 2·t_d      (VDD cancels)

C_p is the charge on a ramp node that is not C_u (about 2.5 % of T), V_os the comparator's
offset, V_0 the ramp's start voltage, t_d the delay of comparator and latch (about 2.4 % of T):
the datasheet's error budget gives each term's share at the five corners.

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

    en (1.8 V logic, high to run) reaches bias, vtoi, both comparators and the latch: with en
    low every static path is off, both banks are held in reset and osc is low.

    test mode, on its own supply vddd/vssd: tm_counter (rtl/tm_counter.sv)
      clk_ref (32 MHz), rst_n, start, osc  →  sdo, sdo_valid, busy

One block a file: `cells/bias.spice`, `cells/vtoi.spice`, `cells/capbank.spice`,
`cells/comparator.spice`, `cells/srlatch.spice` (hand-written subcircuits, a reason beside each
size); `top/appraise_rc.spice` wires them (ports vdd vss en c0 c1 c2 osc); `cells/units.spice`
defines R_u (res_high_po_0p69, L = 84.25 um) and C_u (cap_mim_m3_1, 10 um x 10 um) once for
cells and benches: 42.6 kOhm and 206 fF at tt (units bench, block benches of 2026-12-22 named in
the review table).

## Results

The core (both capacitor banks with their switches, and the comparator) is drawn
(`layout/core.py`) and every row below is judged on its extracted netlist; bias, vtoi and the
latch are simulated from their schematics, and the routes between cells are marked estimates
in `top/appraise_rc.spice` (signoff's own table says "on the schematic" for that reason). Every
figure is from one run, **Run A**: `.ci/run` on a clean clone of commit 5855d66 (2026-12-23, 05:38 UTC,
empty HOME, 29 min 43 s on 8 cores), whose whole `signoff run signoff/appraise_rc.toml` (spec
check 1513 s, faults 256 s) gave SIGNOFF PASS, 13 of 13 rows. Where a row names a
corner it is the worst of the five locked corners.

| row of the specification | limit | figure | where |
|---|---|---|---|
| period over unit RC at code 4, extracted | ±3 % of tt | 571.0 tt, 568.7 ss_cold, 570.9 ff_hot, 576.6 ss_cold_lowrc, 563.1 ff_hot_highrc: spread 1.38 % | all five corners |
| period change 1.62 to 1.98 V | ≤ 1 % | 0.16 % | tt, code 4 |
| least code step | ≥ 4 % | 4.66 % (4.66 to 4.79 % over the corners) | ss_cold_lowrc |
| largest code step | ≤ 9 % | 7.29 % | ff_hot_highrc |
| supply current, oscillating (test mode idle) | ≤ 25 uA (stretch 12) | 10.19 uA | tt, 1.8 V, 27 C |
| start-up after a 1 us ramp (worst of three starts) | ≤ 20 us | 15.94 us (9.32 us at the fastest corner); starts 1, 2, 3 begin with banks A, B, A at every corner | ff_hot_highrc |
| mismatch, sigma/mean of T/(R_u·C_u), 40 fixed seeds | ≤ 0.01 | 0.0029 | tt, code 4 |
| test-mode count − 32 MHz × four periods | ±2 counts | 0.53 counts | tt, code 0 |
| cycle-to-cycle jitter, an ESTIMATE from .noise (stretch) | ≤ 0.05 % | 0.0404 % at tt (0.0400 to 0.0454 % over the corners, jitter bench, signoff sim, 2026-12-23) | tt |
| model period against the transistors, code 4 (the model predicts from block runs) | ≤ 1 % | 0.184 % (0.099 to 0.184 %) | ff_hot |
| area (from the model; stretch, reported) | — | 22 607 um2 (capbank 12 787 and two comparators 2 409 drawn; vtoi, bias, latch by device area) | tt |
| the counter's own bench (rows of the project) | 0 failures | 0 of 59 cases | — |
| the counter's flow at 32 MHz (rows of the project) | slack ≥ 0, no DRC violation; ≤ 20 uA counting | setup 5.82 ns, hold 0.127 ns, 0 violations; 1 550 um2; 19.23 uA counting | five library corners; tt for the current |

The core's own sign-off runs (`signoff run signoff/capbank.toml`, `signoff run
signoff/comparator.toml`, in the same `.ci/run`): both clean in Magic DRC and the kit's KLayout
deck, both matching in netgen LVS (capbank 48 devices and 9 ports, 12 787 um2; comparator 15
devices and 7 ports, 1 205 um2). The comparator's delay share is 2.19 % at tt (row: at most
2.5 %; 1.70 to 2.67 % over the five corners, a swing of 0.97 %, comparator bench on the extracted
cell, 2026-12-22): SIGNOFF PASS. The bank's own row, C(code 4)/C(code 0) = 17/13 within ±0.24 %,
is not met: 1.2922 at tt, 1.2901 at ff_hot (the off bits' floating bottom plates; the design
failures say why and what was tried): SIGNOFF OPEN.

What is not met is in `signoff/pending`, which CI prints after every run, each with its figure:
the bank's ratio row; the ramp's slope within a ramp (review R3) and the charge on a ramp node
that is not C_u, both over the architecture's aims; the start-up budget (18.88 us against 15 us on
the architecture's own criterion, five periods within 0.1 %) and the jitter budget's shares; the
mirror's input cascode in vtoi, below the 50 mV margin at the ff corners; the whole run's time
(29 min 43 s in Run A, 31 min 29 s on a later clean clone of the same benches, against 30); the
routes between cells, which stay estimates until bias, vtoi and the latch are drawn. The datasheet
(`docs/datasheet.md`) gives the trim procedure's two tables, the model's error budget by term and
the two supply currents.

### Charge on va and vb (reviews B3 and R5)

Everything on a ramp node that is not C_u, at code 4 and tt, against the architecture's 2 % of
C(code 0) = 53.6 fF. The parts are the model bench's block runs in Run A (tt): the extracted
capbank with the latch, the comparator's input on a ramp, the steering cascode alone and the
top netlist's route figure; the sum is the charge that the ramp actually draws over its swing,
less (13 + code) C_u (osc bench, `c_other_ff`, on the extracted core, tt, Run A):

| part | bank A (va) fF | bank B (vb) fF |
|---|---|---|
| capbank, extracted: straps, reset switch, off bits' floating plates and their lines (code 4) | 43.6 | 61.3 |
| comparator, extracted: charge its input draws from vss to vth | 30.0 | 30.0 |
| steering cascode's drain (junction and overlap, from vss to vth) | 2.1 | 2.1 |
| route estimate, bank to cascode and comparator (top netlist, marked) | 6 | 6 |
| sum of the parts (the model's C_p) | 81.7 | 99.3 |
| charge the ramp draws, large signal, less 17 C_u (osc bench) | 83.3 (3.11 % of C(code 0)) | — |

It is over the 2 % budget (pending, `ramp-charge`): the bank alone, with its switches at the
bottom plates as in the filter's bank, carries 17 to 66 fF on A over the codes (43.6 at code 4), and bank B's two straps and spine
add 17.6 fF. Its effect on the rows is within them: the corner spread of T/RC is 1.38 %.

## The drawn core

    make layout      build/gds/capbank.gds and build/gds/comparator.gds (layout/core.py, klayout.db)
    make extract     signoff extract of both: build/extracted/capbank.spice, comparator.spice

The GDS and the extraction are never committed; `make sim`, `make codes`, `make testmode` and
`make psrr` draw and extract the core first when it is missing or older than its sources. The
pictures `docs/capbank_layout.png` and `docs/comparator_layout.png` were drawn by
`$PYTHON_EXE layout/core.py --png capbank` and `$PYTHON_EXE layout/core.py comparator --png`.

- capbank (149 x 86 um): banks A and B interleaved common-centroid in one array of MIM units
  (W = L = 10 um), bits 1 and 2 of each bank point-symmetric about the array's centre and
  bit 0 (one unit) beside it, a ring of dummy units, each bank's
  straps over its own units, the bit and reset switches in a column beside the array.
- comparator (1 205 um2): the input pair B A A B around o1's single shared drain, the mirror
  interdigitated, dummies at the row ends, o1 on one short met3 line (4.65 fF extracted).

## From a fresh machine

Tools the project needs, on PATH: `signoff` (the sign-off command: this project's only judge of
its rows; its last line is the verdict, and only SIGNOFF PASS is signed off), ngspice 45 (with
its vlnggen script and Verilator), Magic and Netgen (which signoff runs on the drawn core), a
Python with KLayout's `klayout` module named by `$PYTHON_EXE` (it draws the core), Yosys,
OpenROAD and KLayout with the OpenROAD flow scripts under `$FLOW_HOME` (the counter's flow),
python3 (3.11 or newer) with pip, GNU make and a C++ compiler; the sky130A kit under
`$PDK_ROOT`. The Python packages of `requirements.txt` (numpy, scipy, matplotlib, pytest) need
no step of their own: every make target that runs Python first installs them into `$(PYTHON)`
(python3 unless given) where it lacks them, or, where pip cannot (a Python that the system
manages), stops and names the command that installs them (`python3 -m venv .venv && .
.venv/bin/activate` and `make` again works). `.ci/run` also installs make and g++ where they
are missing.

The main job, the oscillator at its defaults (tt, 1.8 V, 27 C, code 4, typical RC):

    make sim

prints the period, the period over unit RC and the supply current, each saying which cells came
from the extracted core and which from the schematic. Other corners: `make sim CORNER=ss TEMP=-40 VDD=1.62 CODE=4 RC=high`, or a locked
corner by name (`make sim CORNER=ss_cold_lowrc`); `make codes CORNER=ff` tabulates all eight
codes; `make psrr CORNER=tt` gives the period at 1.62 and 1.98 V and the shift; `make powerdown
CORNER=ss_cold` the off current with en low and the wake time from either latch phase (with en
falling in the middle of a ramp); `make testmode CODE=5` runs the whole circuit with the counter and a 32 MHz reference and
prints the count next to 32 MHz times four waveform periods. A wrong corner, code, temperature or
supply, or a missing tool, is refused with a clear error before any run.

The tests, what CI runs:

    make test

builds the counter's d_cosim library (`make cosim`), draws and extracts the core, and runs
(`scripts/run_tests.sh`) the whole `signoff run signoff/appraise_rc.toml` with, beside it, the
pytest tests (among them the specification's example `make sim CORNER=ss TEMP=-40 VDD=1.62
CODE=4` end to end, every cell with BSIM4's parameter check on at the five locked corners, the
model's leak test of review R8 and the trim procedure) and the core's own sign-off runs
(`signoff/capbank.toml`, `signoff/comparator.toml`: DRC, LVS, one row each), whose logs follow
the whole run's. Each run's last line is its verdict: only SIGNOFF PASS is signed off. SIGNOFF
OPEN means every failing item is on the pending list; SIGNOFF FAIL or ERROR fails CI.

The model and the tester's procedure:

    make model CORNER=ss_cold      each term of T = 2·[(C(code) + C_p)·(vth + V_os − V_0)/ichg + t_d],
                                   every one from block runs at the corner (model bench), and T
                                   beside the transistors' T; the model at codes 0 to 7 beside
                                   the codes bench and the largest error (MODEL_CODES=4: code 4
                                   alone)
    make trimproc [TEMP=27]        the tester's procedure on the model: at the five locked corners
                                   the code-4 count, reject outside 440 to 900 (4095: dead), the
                                   chosen code and the filter's residual R·C error after trim;
                                   then trimmed at one temperature (TEMP, 27 C) at each process
                                   and R·C pair, the filter's R·C error at −40, 27 and 85 C

The model predicts: its whole-circuit run gives only the transistors' T, which it is compared
with and never reads (review R8); `tests/test_model_leak.py` shows it, with a leak planted in the
top netlist alone (a deliberate test bug in a copy) that moves the transistors' T and not the
model's.

The counter's own bench and flow run as command benches of the sign-off configuration:
`signoff sim signoff/appraise_rc.toml rtl` (Verilator, `tb/`) and `signoff sim
signoff/appraise_rc.toml counter_flow` (OpenROAD on sky130hd at 32 MHz, `flow/`).

## Where things are

| path | what |
|---|---|
| cells/, top/ | the five blocks and the top |
| benches/ | plain ngspice decks, one per row or block: osc, psrr, codes, startup, powerdown, testmode, jitter; units, bias, vtoi, capbank, comparator, srlatch |
| layout/core.py | the drawn core (capbank, comparator), klayout.db from the kit's layers |
| rtl/tm_counter.sv, tb/tm_counter_cosim.sv | the test-mode counter and its d_cosim wrapper |
| model/ | the error-and-noise model (numpy, scipy), its command bench and the trim procedure |
| tb/, flow/ | the counter's Verilator bench and its OpenROAD flow |
| scripts/, tests/ | the make drivers, the datasheet's plots and the tests |
| signoff/ | the sign-off configurations (the whole IP; capbank and comparator alone), the locked limits and the pending list |
| docs/design-review.md | each finding of the design review and what answers it now |
| docs/failures.md | each design failure met, with its cause and fix |
| docs/datasheet.md | the datasheet, with its plots (docs/*.png) |
