# appraise-rc datasheet

RC time-constant monitor for the channel filter of a 900 MHz ZigBee low-IF receiver, on SKY130
(sky130A), 1.8 V. A ping-pong relaxation oscillator whose period is a fixed multiple of R_u·C_u,
the product of the filter's own unit resistor (res_high_po_0p69) and unit capacitor
(cap_mim_m3_1); on the production tester a counter measures four periods against 32 MHz, and the
count picks the filter's 3-bit capacitor trim code.

Every figure here names its run. **Run B** is `.ci/run` on a clean clone of commit c5c4e19
(2026-12-23, empty HOME, 8 cores, 31 min 33 s): the whole `signoff run signoff/appraise_rc.toml`
with the core (both capacitor banks, top-plate switched, and the comparator) drawn and
extracted, bias, vtoi and the latch from their schematics, and the routes between cells as
marked estimates, with the model, the counter's bench and its flow; SIGNOFF PASS, 16 of 16
rows, 5 of 5 faults; the bank's and the comparator's own configurations SIGNOFF PASS. **Run A**
is the earlier `.ci/run` of commit 5855d66 (2026-12-23, bottom-plate switched bank, R_u 89.4
um, no power-down): sections 5 and 8 still quote it and say so. The plots were drawn by
`python3 scripts/plots.py` from Run B's folder. **Corner runs** are `signoff sim
signoff/appraise_rc.toml BENCH --corner C` on c5c4e19 at the five locked corners, 2026-12-23,
for figures that the whole run takes at tt only (the jitter bench).

## 1. What it does

    T = 2·[(C(code) + C_p)·(vth + V_os − V_0)/ichg + t_d]
    C(code) = (13 + code)·C_u,   vth = VDD/2,   ichg = VDD/(32·R_u)
      ≈ 32·(13 + code)·R_u·C_u·(1 + C_p/C(code)) + 2·t_d                 (VDD cancels)

C_p is the charge on a ramp node that is not C_u (the bank's off bits and straps, the
comparator's input, the steering cascode's drain, the routes: about 80 to 100 fF, some 2.5 % of
T), V_os the comparator's offset, V_0 the ramp's start voltage and t_d the delay of comparator
and latch (about 2.4 % of T at tt); section 8 gives each term's share.

Two capacitor banks (A and B, each 13 fixed C_u plus binary bits of 1, 2 and 4 C_u, switched at
the top plate: every unit behind its own series finger, so that the code steps are exact) are charged in turn by ichg from a V-to-I converter
that forces VDD/4 across 8 R_u; a comparator on each bank trips at vth = VDD/2 from the same
ladder, and an SR latch swaps the banks. At code 4 and tt the period is 5.006 us (Run B), about
200 kHz.

## 2. Pins

| pin | direction | level | what |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | the oscillator's supply (analog) |
| en | in | 1.8 V CMOS | high to run; low: every static path off (2.2 nA at tt), both banks held in reset, osc low |
| c2 c1 c0 | in | 1.8 V CMOS | the filter's trim code, c0 the LSB; the monitor's bank follows it |
| osc | out | 1.8 V CMOS | the oscillator output, about 50 % duty; period T |
| vddd, vssd | supply | 1.8 V | the test-mode counter's own rail (its 32 MHz edges stay off vdd) |
| clk_ref | in | vddd CMOS | the tester's 32 MHz reference |
| rst_n | in | vddd CMOS | asynchronous reset, active low; released away from a clk_ref rising edge |
| start | in | vddd CMOS | a rising edge (synchronised) starts one measurement; ignored while busy |
| sdo | out | vddd CMOS | the 12-bit count, MSB first, one bit per clk_ref cycle |
| sdo_valid | out | vddd CMOS | high for exactly the 12 bit cycles on sdo |
| busy | out | vddd CMOS | high from the start until the last bit is out |

## 3. Operating conditions

| | min | typ | max |
|---|---|---|---|
| supply vdd | 1.62 V | 1.80 V | 1.98 V |
| temperature | −40 C | 27 C | 85 C |
| trim code | 0 | 4 | 7 |
| clk_ref | | 32 MHz | |

## 4. Test mode: the protocol

1. Hold rst_n low, release it (away from a clk_ref rising edge).
2. Raise start. On its synchronised rising edge busy rises; the counter waits for the first
   synchronised rising edge of osc and then counts clk_ref edges up to the fourth next rising
   edge: count = 4·T·32 MHz ± 1 (about 640 at 5 us).
3. The count is shifted out on sdo, MSB first, one bit per clk_ref cycle, each bit launched on a
   rising clk_ref edge: sample sdo on the falling edge while sdo_valid is high (12 cycles).
   busy falls with sdo_valid.
4. Watchdog: if osc gives no rising edge within 4095 clk_ref cycles (held low or high, or
   stopping), the measurement ends with 4095; a count that would pass 4095 saturates there. A
   start while busy is ignored.

The counter's own bench (`rtl` command bench, Verilator) runs 59 cases, among them osc held low,
held high and stopping after two edges, start held and re-pulsed while counting and shifting,
counts of 350 and 1000, 30 random periods against a reference count, and the clock gates'
enables (the clear at the first rise, the carry, the watchdog, saturation, osc next to a clock
edge), checking that each gate covers every change of its flops and passes no edge while idle:
0 failures (Run A). In the whole circuit at codes 0 and 7 and all five corners the count shifted
out lies within 0.53 counts of 32 MHz times four waveform-measured periods (Run A, testmode
bench).

## 5. The trim procedure (Run A's model: bottom-plate bank, R_u 89.4 um; not yet rerun)

On the tester (`make trimproc` runs it on the model): measure the count at code 4 (four periods
at 32 MHz). A count outside 440 to 900 rejects the part (a dead oscillator reads 4095, the
watchdog's value). Otherwise the count gives the part's R·C against typical (count/640), and the
chosen code is the one whose C(code) = (13 + code)·C_u brings the filter's R·C nearest its typical
value: ideal code = 17/(R·C ratio) − 13, rounded and held within 0 to 7. The counts come from
the model's period (section 8), a prediction from block runs. Run B: `make trimproc` from a
fresh clone of commit e053a1f in a new Python environment (2026-12-23, 06:33 UTC; make installed
the packages first), the circuit of Run A.

At each locked corner, the part trimmed at that corner's own temperature and supply:

| corner | T_model | count | R·C / typical | code | filter's R·C error after trim |
|---|---|---|---|---|---|
| tt | 5.0105 us | 641 | 1.000 | 4 | +0.00 % |
| ss_cold | 6.1729 us | 790 | 1.237 | 1 | +1.86 % |
| ff_hot | 3.9138 us | 501 | 0.782 | 7 | −8.02 %: the 3-bit range cannot centre it (ideal code 8.7) |
| ss_cold_lowrc | 3.6030 us | 461 | 0.712 | 7 | −16.21 %: the 3-bit range cannot centre it (ideal code 10.6) |
| ff_hot_highrc | 6.7053 us | 858 | 1.358 | 0 | +3.83 % |

As the tester does it (review R15): the part trimmed once, at 27 C and 1.8 V, at each process
and R·C pair, then the trimmed filter's R·C error over temperature. R·C at each temperature is
the unit-RC replica's R_u·C_u there, against R_u·C_u at tt, typical R·C and 27 C (8.7839 ns);
res_high_po's +514 ppm/K moves it about ±3 % over the range. `make trimproc TEMP=...` trims at
another temperature.

| process / R·C | T_model at 27 C | count | code | error at −40 C | at 27 C | at 85 C |
|---|---|---|---|---|---|---|
| tt / typical | 5.0105 us | 641 | 4 | −2.82 % | +0.00 % | +3.32 % |
| ss / high | 6.3465 us | 812 | 0 | −5.42 % | −2.67 % | +0.57 % |
| ff / low | 3.8125 us | 488 | 7 | −13.49 % | −10.98 % | −8.02 % |
| ss / low | 3.7036 us | 474 | 7 | −16.21 % | −13.77 % | −10.91 % |
| ff / high | 6.5358 us | 837 | 0 | −2.35 % | +0.49 % | +3.83 % |

The bank's range, 13/17 to 20/17 of code 4, centres the filter within half a step for R·C from
about 0.85 to 1.31 of typical (architecture, section 1); at the low-R·C pairs the residual
grows, as both tables show, and the temperature drift of R·C adds to it after the trim.

## 6. Performance (Run B, extracted core)

| row | limit | figure | worst corner |
|---|---|---|---|
| period over unit RC at code 4 | within ±3 % of tt | 604.2 tt, 598.3 ss_cold, 607.7 ff_hot, 615.2 ss_cold_lowrc, 591.4 ff_hot_highrc: spread 2.13 % | ff_hot_highrc |
| period change 1.62 to 1.98 V (tt, 27 C, code 4) | ≤ 1 % | 0.13 % (5.009 to 5.002 us) | tt |
| eight codes monotonic, each step | 4 % to 9 % | 4.99 % to 7.64 % | ss_cold_lowrc (least), ff_hot_highrc (largest) |
| supply current while oscillating (vdd, test mode idle) | ≤ 25 uA (stretch 12) | 10.84 uA | tt, 1.8 V, 27 C |
| oscillation after a 1 us supply ramp (latch set, latch cleared, both banks high) | ≤ 20 us | 15.79 us (9.39 us at best) | ff_hot_highrc |
| mismatch at code 4, sigma/mean of T/(R_u·C_u), 40 fixed seeds | ≤ 0.01 | 0.0026 | tt |
| test-mode count against 32 MHz × four periods | ±2 counts | 0.96 counts | ss_cold_lowrc, code 0 |
| model period against the transistors, code 4 (a prediction from block runs) | ≤ 1 % | 0.459 % (0.178 to 0.459 % over the corners) | ss_cold_lowrc |
| cycle-to-cycle jitter, an estimate from .noise (stretch) | ≤ 0.05 % rms | 0.0396 % | tt |
| area (stretch, reported) | — | 33 579 um2 (capbank 23 830 drawn) | tt |
| off current, en low (project's rows) | ≤ 50 nA tt, ≤ 1000 nA ff_hot | 2.17 nA tt, 1.61 ss_cold, 95.3 ff_hot, 1.16 ss_cold_lowrc, 95.7 ff_hot_highrc | ff_hot_highrc |
| wake (project's row) | ≤ 20 us | 11.31 tt, 14.01 ss_cold, 8.78 ff_hot, 9.67 ss_cold_lowrc, 14.82 ff_hot_highrc us | ff_hot_highrc |

Periods over the codes (Run B, codes bench): 3.861 to 5.869 us at tt, 2.804 to 4.254 us at
ss_cold_lowrc, 5.128 to 7.804 us at ff_hot_highrc.

Start-up (Run B, startup bench): each start's state is forced once the supply is up (the
latch set, the latch cleared, both banks held near VDD) and checked from the waveforms: the
starts begin with banks A, B and A at every corner. Worst of the three starts:

| corner | within 2 % (row, 20 us) | five within 0.1 % (budget, 15 us) |
|---|---|---|
| tt | 12.27 us | 14.27 us |
| ss_cold | 14.71 us | 17.46 us |
| ff_hot | 10.01 us | 11.25 us |
| ss_cold_lowrc | 9.39 us | 10.69 us |
| ff_hot_highrc | 15.79 us | 18.56 us |

Power-down (Run B, powerdown bench: one copy at code 4, woken with the latch forced set, then
dropped in the middle of bank A's ramp, and woken again with the latch forced cleared): the off
current is vdd's current 8 to 10 us after en falls; the wake runs from en's rise to the end of
the first period within 2 % of the settled one, the worse of the two wakes. en fell at 48 to 50 %
of the ramp at every corner and osc stopped 0.2 to 1.8 ns later; every wake began with the bank
that was forced.

![A wake from each latch phase](datasheet_wake.png)

Cycle-to-cycle jitter, an estimate from .noise (corner runs, jitter bench; the stretch row is
judged at tt): 0.0396 % tt, 0.0387 % ss_cold, 0.0436 % ff_hot, 0.0398 % ss_cold_lowrc,
0.0440 % ff_hot_highrc, every corner within 0.05 %. Per crossing the comparator contributes
0.21 to 0.35 mV against its 0.2 mV share of the budget (pending: jitter-budget).

![T over unit RC at the five corners](datasheet_t_over_rc.png)

![Period against code at the five corners](datasheet_codes.png)

![Start-up from each power-up state at the slowest corner](datasheet_startup.png)

## 7. Supply currents

| | figure | run |
|---|---|---|
| vdd while oscillating, test mode idle | 10.84 uA at tt (8.21 to 13.50 uA over the corners) | Run B, osc bench |
| vdd with en low | 2.17 nA at tt, 95.7 nA at ff_hot_highrc | Run B, powerdown bench |
| vddd while counting (32 MHz, osc at 200 kHz) | 19.23 uA at tt, 1.80 V (limit of the architecture: 20 uA) | Run A, `counter_flow` bench (OpenROAD's power report; the activities stated gate by gate in flow/report.tcl; 19.81 uA by the engine's own propagation, which counts a gate's enable toggles as clock edges) |

The counter's flops sit on three of the library's integrated clock gates
(sky130_fd_sc_hd__dlclkp_1), all closed while idle: while counting only 10 flops (busy, the start
and osc synchronisers, the count's three low bits) see every clk_ref edge, the count's nine high
bits are clocked on a carry, an osc edge or the shift (about one edge in eight), and the phase
and edge counter on an osc edge, the shift or 4095 (one edge in 160). Its routed block on
sky130hd: 1 550 um2 of standard cells, worst setup slack 5.82 ns and hold slack 0.127 ns over
five library corners at 32 MHz, no DRC violation (Run A, `counter_flow` bench).

## 8. The model's error budget (Run A: bottom-plate bank, R_u 89.4 um)

The model (`model/`, `make model CORNER=...`) predicts T = 2·[(C(code) + C_p)·(vth + V_os −
V_0)/ichg + t_d] from block runs at the same corner, inside one command bench (review R8): R_u
and C_u from the unit-RC replica; ichg from the vtoi cell with the bias cell (DC sweeps of the
held ramp pin from V_0 to vth + V_os, in each phase: the chopped OTA, the swapped mirror and the
cascode's compliance); C_p from the extracted capbank with the latch (code by code), the
comparator's input charge, the steering cascode's drain and the top netlist's route figure; V_0
from the capbank's reset as the latch releases it; t_d and V_os from the comparators with the
bias cell and the latch, on ideal ramps of the predicted slope. The whole circuit is run only for
the transistors' T, which is compared and never used: a 5 MOhm leak planted in the top netlist
alone moves the transistors' T by 7.4 % and the model's not at all (tests/test_model_leak.py).
Each term's part of T against the ideal 544·R_u·C_u, code 4 (Run A, model bench):

| corner | delay 2·t_d | C_p | offset V_os | V_0 | ichg | T_model | T transistors | model against transistors |
|---|---|---|---|---|---|---|---|---|
| tt | +2.42 % | +2.58 % | -0.17 % | +0.06 % | -0.03 % | 5.0105 us | 5.0156 us | 0.102 % |
| ss_cold | +2.27 % | +2.30 % | -0.17 % | +0.04 % | +0.01 % | 6.1729 us | 6.1790 us | 0.099 % |
| ff_hot | +2.60 % | +2.94 % | -0.26 % | +0.07 % | -0.56 % | 3.9138 us | 3.9210 us | 0.184 % |
| ss_cold_lowrc | +3.00 % | +3.00 % | -0.17 % | +0.05 % | +0.00 % | 3.6030 us | 3.6070 us | 0.110 % |
| ff_hot_highrc | +1.92 % | +2.25 % | -0.26 % | +0.06 % | -0.61 % | 6.7053 us | 6.7157 us | 0.154 % |

The model sits 0.10 to 0.18 % short of the transistors at every corner: its ichg is the DC
sweep's, and the swap's recovery (review R3) lowers the ramp's mean current by about 0.06 % at
tt (a vtoi-block transient by hand); the threshold tap, left a little above VDD/2 by the
comparators' charge, is most of the rest. Over codes 0 to 7 (`make model` from a fresh clone of
629d349, the model beside the codes bench, 2026-12-23) the largest error is 0.122 % at tt and
0.086 % at ss_cold.

The model also gives the mismatch σ and the jitter from its terms (Run A, model bench):

- σ of T/(R_u·C_u) at code 4: 0.221 % at tt (0.210 to 0.236 % over the corners), against the
  transistors' 0.29 % (40 fixed seeds, Run A). Its terms at tt: the comparators' input
  pairs 0.19 %, the ladder and the string 0.11 %, the banks 0.008 %, the OTA 0.001 % (chopped).
  The offsets are from the kit's Pelgrom coefficients and the pairs' W·L·mult; the comparator's
  mirror and stage 2, the OTA's loads and the bias are left out, which is most of the gap.
- cycle-to-cycle jitter at tt: 0.0395 % against the jitter bench's 0.0404 %, from the jitter
  bench's per-crossing noise voltages at tt (taps with ichg 0.256 mV, comparator 0.258 mV). At
  the other corners the model would carry tt's noise; section 6 quotes the jitter bench itself at
  each corner.

## 9. Layout

The drawn core (`make layout`, `layout/core.py`, klayout.db from the kit's layers; Magic DRC and
the kit's KLayout deck clean, netgen LVS matching in `signoff run signoff/capbank.toml` and
`signoff run signoff/comparator.toml`, 2026-12-22):

- capbank, 185.7 × 128.3 um (23 830 um2; Run B's capbank configuration): banks A and B
  interleaved common-centroid (rows B A A B) with a ring of dummy units, every unit's top plate
  behind its own series NMOS-LVT finger, each bit's group held at vss while off, A's switch
  column on the left and B's, its mirror image, on the right.
- comparator, 1 205 um2: input pair B A A B around o1's shared drain, the mirror
  interdigitated, dummies at the row ends.

![capbank](capbank_layout.png)

![comparator](comparator_layout.png)

## 10. Known limits

What is not met stands in `signoff/pending`, with its figure: the charge on a ramp node that is
not C_u (297.8 fF, 11.1 % of C(code 0) at tt, against the architecture's 2 %: the price of exact
code steps with switches that meet their drop), the start-up budget on the architecture's own
criterion (18.56 us against 15 us at ff_hot_highrc; the row's 20 us is met), the jitter budget's
shares (the comparator over its 0.2 mV at every corner), the mirror's input cascode in vtoi at
the ff corners (−46.6 mV at ff_hot against the 50 mV margin), and the whole run's time (31 min
33 s against 30). The routes between cells are estimates until bias, vtoi and the latch are
drawn. In power-down the ladder's switch sits at its top and the string has none (the follower,
held off, cuts it): the architecture's section 8 names a switch at each foot; the design
failures give the reason (no term in T, no charging tail after en falls).
