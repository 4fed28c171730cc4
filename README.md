# appraise-rc

appraise-rc is an RC time-constant monitor on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C) for
the channel filter of a 900 MHz ZigBee low-IF receiver. It is a ping-pong relaxation oscillator
near 200 kHz whose period is a fixed multiple of R_u·C_u, the product of the filter's own unit
res_high_po resistor and unit cap_mim_m3_1 capacitor. On the production tester a counter
measures four periods against 32 MHz; the count says which code of the filter's 3-bit capacitor
trim centres its passband. It draws 10.59 uA from vdd at tt (Run E, the results table below).

    T = 2·[(C(code) + C_p)·(vth + V_os − V_0)/ichg + t_d]
    C(code) = (13 + code)·C_u,  vth = VDD/2,  ichg = VDD/(32·R_u)
      ≈ 32·(13 + code)·R_u·C_u·(1 + C_p/C(code)) + 2·t_d      (VDD cancels)

C_p is the charge on a ramp node that is not C_u (175 fF at tt, 6.5 % of C(code 0); about 4.7 %
of T), V_os the comparator's offset, V_0 the ramp's start voltage, t_d the delay of comparator
and latch (about 2.6 % of T): the datasheet's error budget gives each term's share at the five
corners. Each comparator reads its bank at the fixed units' joined top plates (sa, sb), so the
switches' drop leaves its crossing alone.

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
       │     │ A, B: 13 C_u + ├─────┼─── va (ramp) ◄────┼─────┼─┤
       │     │ 1, 2, 4 (c2:0) ├─────┼─── vb (ramp) ◄────┼─────┤
       │     │ sensed: sa, sb ├──┐  │                   ▼
       │     └────────────────┘  │  │    ┌──────────────────────────────┐
       └─────────────────────────┼──┼───►│ comparator A: sa vs vth → r  │
                                 └──┼───►│ comparator B: sb vs vth → s  │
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
defines R_u (res_high_po_0p69, L = 87.25 um) and C_u (cap_mim_m3_1, 10 um x 10 um) once for
cells and benches: 41.6 kOhm and 206 fF at tt (osc bench, Run E).

## Results

Every block is drawn (`layout/`) and every row below is judged on the blocks' extracted
netlists, with the routes between them from the whole IP's extraction (signoff's table says
"met", no longer "on the schematic"). Every figure is from one run, **Run E**: `.ci/run` on a
clean clone of commit 4f5dc89 (2026-12-23, empty HOME, 8 cores), exit 0 in 37 min 55 s (16 497
core-seconds), over the architecture's 30-minute budget (pending `ci-time`); its whole `signoff
run signoff/appraise_rc.toml` (spec check 2087 s, faults 158 s) gave SIGNOFF PASS, 16 of 16 rows
and 5 of 5 faults, and each block's configuration and the whole IP's gave SIGNOFF PASS. **Run F**,
`.ci/run` on a clean clone of d810840 (the same circuit, 2026-12-24) with a Python that lacked
the project's packages (make installed them), repeated every figure: exit 0 in 33 min 44 s
(14 398 core-seconds; spec check 1803 s, faults 173 s). **Run G**, the same on 693e070, whose
benches measure from osc's first fall (a mismatch sample over two periods), passed again in
30 min 12 s (12 764 core-seconds), 12 s over the 30 minutes; its figures lie within 0.002 % of
those below. Where a row names a corner it is the worst of the five locked corners.

| row | limit | figure | where |
|---|---|---|---|
| period over unit RC at code 4, extracted | ±3 % of tt | 586.1 tt, 582.7 ss_cold, 588.4 ff_hot, 595.1 ss_cold_lowrc, 576.1 ff_hot_highrc: **corner spread 1.70 %** | all five corners |
| period change 1.62 to 1.98 V | ≤ 1 % | 0.16 % | tt, code 4 |
| least code step | ≥ 4 % | 5.03 % | ss_cold_lowrc |
| largest code step | ≤ 9 % | 7.34 % | ff_hot_highrc |
| supply current, oscillating (test mode idle) | ≤ 25 uA (stretch 12) | 10.59 uA | tt, 1.8 V, 27 C |
| start-up after a 1 us ramp (worst of three starts) | ≤ 20 us | 16.25 us; starts 1, 2, 3 begin with banks A, B, A at every corner | ff_hot_highrc |
| mismatch, sigma/mean of T/(R_u·C_u), 40 fixed seeds | ≤ 0.01 | 0.0026 | tt, code 4 |
| test-mode count − 32 MHz × four periods | ±2 counts | 0.58 counts | ff_hot_highrc, code 7 |
| cycle-to-cycle jitter, an ESTIMATE from .noise (stretch) | ≤ 0.05 % | 0.0403 % | tt |
| model period against the transistors, code 4 | ≤ 1 % | 0.206 % (0.155 to 0.206 %) | ff_hot |
| area of the drawn IP (stretch, reported) | — | 88 333 um2 (299.9 x 294.6 um) | tt |
| off current, en low (project's rows) | ≤ 50 nA tt, ≤ 1000 nA ff_hot | 2.48 nA tt (1.28 to 2.48 nA cold), 110.7 nA hot | tt; ff_hot_highrc |
| wake, en's rise to the first period within 2 %, worse latch phase (project's row) | ≤ 20 us | 15.01 us (8.13 to 15.01 us) | ff_hot_highrc |
| the counter's own bench (rows of the project) | 0 failures | 0 of 59 cases | — |
| the counter's flow at 32 MHz (rows of the project) | slack ≥ 0, no DRC violation; ≤ 20 uA counting | setup 5.82 ns, hold 0.127 ns, 0 violations; 19.23 uA counting | five library corners; tt for the current |
| charge on a ramp node that is not C_u (architecture, 2 % of C(code 0)) | ≤ 2 % | **174.5 fF at tt, 6.52 %** (5.00 to 7.73 %; pending) | ss_cold_lowrc |

The blocks' own configurations and the whole IP's, in the same `.ci/run` (DRC clean, LVS
matching, SIGNOFF PASS each):

| configuration | its rows | figure (worst) |
|---|---|---|
| signoff/capbank.toml | C(4)/C(0) 1.3046 to 1.3108; every code within ±0.24 % of (13 + k)/13; the switches' sensed error ≤ 0.05 % of vth | 1.3074 to 1.3081; 0.048 % (ss_cold); 0.0073 % (ss_cold_lowrc) |
| signoff/comparator.toml | delay share 2·t_d/T ≤ 2.5 % at tt | 2.33 % |
| signoff/bias.toml | settled within 3 us of VDD reaching 1.62 V | 1.47 us (ss_cold) |
| signoff/vtoi.toml | ichg's move from va = VSS to vth + 50 mV ≤ 0.3 % | 0.228 % (ff_hot) |
| signoff/srlatch.toml | overlap at q's fall and at q's rise, 0.5 to 2 ns | 0.676 to 1.807 ns; 0.769 to 1.640 ns |
| signoff/ip.toml | DRC, LVS, LEF; supply current ≤ 25 uA at tt on the whole IP's flat extraction | 10.59 uA (T/(R_u·C_u) 585.9 there, 586.1 on the blocks with the route figures) |

In the oscillator the seven code steps at each corner lie within −0.18 to +0.22 % of their mean
(codes bench, Run E; 283.5 ns at tt).

What is not met is in `signoff/pending`, which CI prints after every run, each with its figure:
the charge on a ramp node that is not C_u (6.52 % of C(code 0) at tt, against the architecture's
2 %); the ramp's slope read at the sensed plates (0.50 to 1.43 % against the 0.3 % aim, worse
since vtoi is drawn); the start-up budget (19.23 us against 15 us on the architecture's own
criterion); the jitter budget's shares; the whole run's time (30 min 12 s in Run G, 33 min 44 s in
Run F, against 30). The
datasheet (`docs/datasheet.md`) gives the trim procedure's two tables, the model's error budget
by term and the supply currents.

### Charge on the ramp nodes (reviews B3, R5, R17)

Everything on a ramp node that is not C_u, at code 4, against the architecture's 2 % of
C(code 0): the charge that the ramp actually draws over the sensed plates' swing, less 17 C_u
(osc bench, `c_other_ff`, ichg read as the string's current; Run E):

| corner | tt | ss_cold | ff_hot | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|
| c_other_ff | 174.5 fF | 178.0 fF | 163.2 fF | 180.8 fF | 152.1 fF |
| % of C(code 0) | 6.52 | 5.85 | 6.98 | 7.73 | 5.00 |
| T/(R_u·C_u), against tt | 586.1 | −0.58 % | +0.40 % | +1.54 % | −1.70 % |

The drawn bank carries 75.2 fF of it at code 0 (98.4 fF at code 4; capbank bench, tt, Run E); the rest is the comparator's input (about 30 fF), the steering cascode's drain and the
drawn routes (19.3 fF on va and 13.4 fF on sa, `make routes`). Pending (`ramp-charge`); the
design failures give the attempts. The charge that does not follow the MIM sets most of the
corner spread, 1.70 %. R_u's length (87.25 um) gives T(code 4, tt) = 5.026 us.

## The drawn IP

    make layout      build/gds/CELL.gds: the five blocks (layout/CELL.py) and the whole IP
                     (layout/appraise_rc.py), klayout.db on layout/kit.py
    make extract     signoff extract of each block and of the whole IP:
                     build/extracted/CELL.spice, build/extracted/appraise_rc.spice
    make views       the whole IP's views: its GDS, its LEF (Magic's lef write,
                     build/views/appraise_rc.lef) and its extracted netlist
    make routes      the routes' capacitance, net by net: the whole IP's extraction less the
                     blocks' own (scripts/routes.py)

The GDS, LEF and extractions are never committed; `make sim`, `make codes`, `make testmode`,
`make psrr` and `make powerdown` draw and extract the blocks first when they are missing or
older than their sources. Every block is drawn and every row is judged on the blocks' extracted
netlists; the routes between them are the whole IP's extracted figures, written into the top
netlist with the run that gave them and held to a fresh extraction by `tests/test_routes.py`.
The pictures `docs/CELL_layout.png` were drawn by `$PYTHON_EXE layout/CELL.py --png`.

- appraise_rc (299.9 x 294.6 um, 88 333 um2): two rows about one routing channel, vtoi, the
  latch and bias below it, comparator A, the banks and comparator B above; every route on a met3
  track of the channel, reaching its block on met4; pins on met3 at the left edge (datasheet,
  section 9).
- capbank (164.6 x 116.9 um): banks A and B interleaved common-centroid (rows B A A B) with a
  ring of dummy units; every unit's own series NMOS-LVT switch and, on the bit units, its own
  hold under its plate, so every unit carries the same plate-side line; B drawn as A mirrored.
- comparator (30.7 x 41.5 um, twice): the input pair B A A B around o1's shared drain, the
  mirror interdigitated, dummies at the row ends.
- vtoi (159.1 x 154.2 um): ladder and string as one interleaved run of R_u with end dummies, the
  OTA's pair common-centroid, the mirror A A B B B B A A, the follower in a deep n-well.
- bias (92.7 x 61.3 um): one run of 19 R_u (Rc's halves about Rb), the K = 4 device about its
  unit, 6 C_u on vcas.
- srlatch (20.2 x 5.9 um): the kit's sc_hd cells in two rows with their taps.

The blocks' own configurations (`signoff/capbank.toml`, `comparator.toml`, `bias.toml`,
`vtoi.toml`, `srlatch.toml`) and the whole IP's (`signoff/ip.toml`: DRC, LVS against the top
netlist less its route capacitors, the LEF, and its supply current at tt on its own flat
extraction) each hold the block's rows alone. The device margins of bias and vtoi read devices
by name, which an extracted cell numbers: they run on the schematic,
`signoff sim signoff/appraise_rc.toml vtoi_margins --corner ss_cold --schematic` (and
`bias_margins`).

## From a fresh machine

Tools the project needs, on PATH: `signoff` (the sign-off command: this project's only judge of
its rows; its last line is the verdict, and only SIGNOFF PASS is signed off), ngspice 45 (with
its vlnggen script and Verilator), Magic and Netgen (which signoff runs on the drawn blocks, and
which writes the LEF), a Python with KLayout's `klayout` module named by `$PYTHON_EXE` (it draws
the IP), Yosys,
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

prints the period, the period over unit RC and the supply current, each saying where its
netlists came from: every block from its extracted layout, the routes from the whole IP's. Other corners: `make sim CORNER=ss TEMP=-40 VDD=1.62 CODE=4 RC=high`, or a locked
corner by name (`make sim CORNER=ss_cold_lowrc`); `make codes CORNER=ff` tabulates all eight
codes; `make psrr CORNER=tt` gives the period at 1.62 and 1.98 V and the shift; `make powerdown
CORNER=ss_cold` the off current with en low and the wake time from either latch phase (with en
falling in the middle of a ramp); `make testmode CODE=5` runs the whole circuit with the counter and a 32 MHz reference and
prints the count next to 32 MHz times four waveform periods. A wrong corner, code, temperature or
supply, or a missing tool, is refused with a clear error before any run.

The tests, what CI runs:

    make test

builds the counter's d_cosim library (`make cosim`), draws and extracts the blocks and the whole
IP and writes its LEF (`make views`), and runs
(`scripts/run_tests.sh`) the whole `signoff run signoff/appraise_rc.toml` with, beside it, the
pytest tests (among them the specification's example `make sim CORNER=ss TEMP=-40 VDD=1.62
CODE=4` end to end, every cell with BSIM4's parameter check on at the five locked corners, the
model's leak test of review R8, the trim procedure and the route figures against a fresh
extraction) and the blocks' and the whole IP's own sign-off runs (`signoff/capbank.toml`,
`comparator.toml`, `bias.toml`, `vtoi.toml`, `srlatch.toml`, `ip.toml`: DRC, LVS, their rows),
whose logs follow the whole run's. Each run's last line is its verdict: only SIGNOFF PASS is signed off. SIGNOFF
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
| benches/ | plain ngspice decks, one per row or block: osc, psrr, codes, startup, powerdown, testmode, jitter, ip; units, bias, vtoi, capbank, comparator, srlatch; bias_margins, vtoi_margins (schematic only) |
| layout/kit.py | the kit's layers, devices, contacts and vias (klayout.db), shared by the drawn blocks |
| layout/capbank.py, comparator.py, bias.py, vtoi.py, srlatch.py | the drawn blocks, one script a block |
| layout/appraise_rc.py | the whole IP: the blocks placed, the routes, the pins |
| rtl/tm_counter.sv, tb/tm_counter_cosim.sv | the test-mode counter and its d_cosim wrapper |
| model/ | the error-and-noise model (numpy, scipy), its command bench and the trim procedure |
| tb/, flow/ | the counter's Verilator bench and its OpenROAD flow |
| scripts/, tests/ | the make drivers, the routes' figures (routes.py), the LEF script (lef.tcl), the datasheet's plots and the tests |
| signoff/ | the sign-off configurations (appraise_rc.toml: every row of the specification; each block alone; ip.toml: the whole IP drawn), the locked limits and the pending list |
| docs/design-review.md | each finding of the design review and what answers it now |
| docs/failures.md | each design failure met, with its cause and fix |
| docs/datasheet.md | the datasheet, with its plots (docs/*.png) |
