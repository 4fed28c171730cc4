# appraise-rc datasheet

RC time-constant monitor for the channel filter of a 900 MHz ZigBee low-IF receiver, on SKY130
(sky130A), 1.8 V. A ping-pong relaxation oscillator whose period is a fixed multiple of R_u·C_u,
the product of the filter's own unit resistor (res_high_po_0p69) and unit capacitor
(cap_mim_m3_1); on the production tester a counter measures four periods against 32 MHz, and the
count picks the filter's 3-bit capacitor trim code.

Every figure here names its run. **Run E** is `.ci/run` on a clean clone of commit 4f5dc89
(2026-12-23, empty HOME, 8 cores, 37 min 55 s): the whole `signoff run signoff/appraise_rc.toml`
with every block drawn and extracted (bias, vtoi, both capacitor banks sensed at their fixed
units' plates, the comparator, the latch) and the routes between them from the whole IP's
extraction, with the model, the counter's bench and its flow; SIGNOFF PASS, 16 of 16 rows, 5 of
5 faults; each block's own configuration and the whole IP's SIGNOFF PASS. The plots were drawn
by `python3 scripts/plots.py` from Run E's folder. **Trim run** is `make trimproc` on commit
12a0055 (2026-12-24, 00:01 UTC), whose cells and layout are Run E's. Figures of other runs name them
where they stand.

## 1. What it does

    T = 2·[(C(code) + C_p)·(vth + V_os − V_0)/ichg + t_d]
    C(code) = (13 + code)·C_u,   vth = VDD/2,   ichg = VDD/(32·R_u)
      ≈ 32·(13 + code)·R_u·C_u·(1 + C_p/C(code)) + 2·t_d                 (VDD cancels)

C_p is the charge on a ramp node that is not C_u (the bank's lines and switch junctions, the
comparator's input, the steering cascode's drain, the routes: 152 to 181 fF, 5.0 to 7.7 % of
C(code 0), about 4.7 % of T at tt), V_os the comparator's offset, V_0 the ramp's start voltage
and t_d the delay of comparator and latch (about 2.6 % of T at tt); section 8 gives each term's
share (Run E).

Two capacitor banks (A and B, each 13 fixed C_u plus binary bits of 1, 2 and 4 C_u, switched at
the top plate: every unit behind its own series switch, every bit unit with its own hold) are
charged in turn by ichg from a V-to-I converter that forces VDD/4 across 8 R_u. A comparator on
each bank reads the fixed units' joined top plates (the sensed node) and trips at vth = VDD/2
from the same ladder, and an SR latch swaps the banks. Each unit draws the same current through
the same switch, so the switches' drop leaves the sensed crossing alone, and each bit unit
weighs what a fixed unit weighs: the code steps are equal within −0.18 to +0.22 % of their mean
at every corner (Run E, codes bench). At code 4 and tt the period is 5.026 us (Run E), about
200 kHz.

## 2. Pins

| pin | direction | level | what |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | the oscillator's supply (analog) |
| en | in | 1.8 V CMOS | high to run; low: every static path off (2.48 nA at tt, Run E), both banks held in reset, osc low |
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
0 failures (Run E). In the whole circuit at codes 0 and 7 and all five corners the count shifted
out lies within 0.58 counts of 32 MHz times four waveform-measured periods (Run E, testmode
bench).

## 5. The trim procedure (trim run)

On the tester (`make trimproc` runs it on the model): measure the count at code 4 (four periods
at 32 MHz). A count outside 440 to 900 rejects the part (a dead oscillator reads 4095, the
watchdog's value). Otherwise the count gives the part's R·C against typical (count/640), and the
chosen code is the one whose C(code) = (13 + code)·C_u brings the filter's R·C nearest its typical
value: ideal code = 17/(R·C ratio) − 13, rounded and held within 0 to 7. The counts come from
the model's period (section 8), a prediction from block runs.

At each locked corner, the part trimmed at that corner's own temperature and supply:

| corner | T_model | count | R·C / typical | code | filter's R·C error after trim |
|---|---|---|---|---|---|
| tt | 5.0156 us | 642 | 1.000 | 4 | +0.00 % |
| ss_cold | 6.1709 us | 790 | 1.237 | 1 | +1.86 % |
| ff_hot | 3.9366 us | 504 | 0.782 | 7 | −8.02 %: the 3-bit range cannot centre it (ideal code 8.6) |
| ss_cold_lowrc | 3.6278 us | 464 | 0.712 | 7 | −16.21 %: the 3-bit range cannot centre it (ideal code 10.4) |
| ff_hot_highrc | 6.6971 us | 857 | 1.358 | 0 | +3.82 % |

As the tester does it (review R15): the part trimmed once, at 27 C and 1.8 V, at each process
and R·C pair, then the trimmed filter's R·C error over temperature. R·C at each temperature is
the unit-RC replica's R_u·C_u there, against R_u·C_u at tt, typical R·C and 27 C (8.5752 ns);
res_high_po's +514 ppm/K moves it about ±3 % over the range. `make trimproc TEMP=...` trims at
another temperature.

| process / R·C | T_model at 27 C | count | code | error at −40 C | at 27 C | at 85 C |
|---|---|---|---|---|---|---|
| tt / typical | 5.0156 us | 642 | 4 | −2.82 % | +0.00 % | +3.32 % |
| ss / high | 6.3389 us | 811 | 0 | −5.41 % | −2.67 % | +0.57 % |
| ff / low | 3.8274 us | 490 | 7 | −13.49 % | −10.98 % | −8.02 % |
| ss / low | 3.7242 us | 477 | 7 | −16.21 % | −13.77 % | −10.91 % |
| ff / high | 6.5185 us | 834 | 0 | −2.35 % | +0.49 % | +3.82 % |

The bank's range, 13/17 to 20/17 of code 4, centres the filter within half a step for R·C from
about 0.85 to 1.31 of typical (architecture, section 1); at the low-R·C pairs the residual
grows, as both tables show, and the temperature drift of R·C adds to it after the trim.

## 6. Performance (Run E, every block extracted)

| row | limit | figure | worst corner |
|---|---|---|---|
| period over unit RC at code 4 | within ±3 % of tt | 586.1 tt, 582.7 ss_cold, 588.4 ff_hot, 595.1 ss_cold_lowrc, 576.1 ff_hot_highrc: spread 1.70 % | ff_hot_highrc |
| period change 1.62 to 1.98 V (tt, 27 C, code 4) | ≤ 1 % | 0.16 % (5.030 to 5.022 us) | tt |
| eight codes monotonic, each step | 4 % to 9 % | 5.03 % to 7.34 % | ss_cold_lowrc (least), ff_hot_highrc (largest) |
| supply current while oscillating (vdd, test mode idle) | ≤ 25 uA (stretch 12) | 10.59 uA | tt, 1.8 V, 27 C |
| oscillation after a 1 us supply ramp (latch set, latch cleared, both banks high) | ≤ 20 us | 16.25 us (9.60 us at best) | ff_hot_highrc |
| mismatch at code 4, sigma/mean of T/(R_u·C_u), 40 fixed seeds | ≤ 0.01 | 0.0026 | tt |
| test-mode count against 32 MHz × four periods | ±2 counts | 0.58 counts | ff_hot_highrc, code 7 |
| model period against the transistors, code 4 (a prediction from block runs) | ≤ 1 % | 0.206 % (0.155 to 0.206 % over the corners) | ff_hot |
| cycle-to-cycle jitter, an estimate from .noise (stretch) | ≤ 0.05 % rms | 0.0403 % | tt |
| area of the drawn IP (stretch, reported) | — | 88 333 um2 | tt |
| off current, en low (project's rows) | ≤ 50 nA tt, ≤ 1000 nA ff_hot | 2.48 nA tt, 2.03 ss_cold, 110.0 ff_hot, 1.28 ss_cold_lowrc, 110.7 ff_hot_highrc | ff_hot_highrc |
| wake (project's row) | ≤ 20 us | 11.51 tt, 14.03 ss_cold, 8.82 ff_hot, 8.13 ss_cold_lowrc, 15.01 ff_hot_highrc us | ff_hot_highrc |

Periods over the codes (Run E, codes bench): 3.891 to 5.875 us at tt, 2.821 to 4.244 us at
ss_cold_lowrc, 5.185 to 7.848 us at ff_hot_highrc. The seven steps at each corner lie within
−0.18 to +0.22 % of their mean (283.5 ns at tt): every code exact. The bank itself (capbank
bench on the extracted banks, Run E's capbank configuration): C(k)/C(0) within 0.048 % of
(13 + k)/13 for k = 1 to 7 on both banks at the five corners; the switches' error in the sensed
voltage at most 0.0073 % of vth (ss_cold_lowrc).

Start-up (Run E, startup bench at 1 ns steps with trtol = 1): each start's state is forced once
the supply is up (the latch set, the latch cleared, both banks held near VDD) and checked from
the waveforms: the starts begin with banks A, B and A at every corner. Worst of the three starts:

| corner | within 2 % (row, 20 us) | five within 0.1 % (budget, 15 us) |
|---|---|---|
| tt | 12.98 us | 15.31 us |
| ss_cold | 15.31 us | 18.22 us |
| ff_hot | 10.09 us | 11.66 us |
| ss_cold_lowrc | 9.60 us | 11.23 us |
| ff_hot_highrc | 16.25 us | 19.23 us |

Power-down (Run E, powerdown bench: one copy at code 4, woken with the latch forced set, then
dropped in the middle of bank A's ramp, and woken again with the latch forced cleared): the off
current is vdd's current 8 to 10 us after en falls; the wake runs from en's rise to the end of
the first period within 2 % of the settled one, the worse of the two wakes; every wake began
with the bank that was forced, and osc stopped within 0.8 to 2.5 ns of en's fall (1.19 ns at tt).

![A wake from each latch phase](datasheet_wake.png)

Cycle-to-cycle jitter, an estimate from .noise (Run E, jitter bench at tt, where the stretch row
is judged): 0.0403 %. Per crossing the comparator contributes 0.265 mV against its 0.2 mV share
of the budget and ichg 0.243 mV against its 0.25 mV (pending: jitter-budget). At the other
corners (jitter bench, signoff sim on d810840, 2026-12-24): 0.0389 % ss_cold, 0.0443 % ff_hot,
0.0402 % ss_cold_lowrc, 0.0409 % ff_hot_highrc; the comparator takes up to 0.335 mV (ff_hot).

![T over unit RC at the five corners](datasheet_t_over_rc.png)

![Period against code at the five corners](datasheet_codes.png)

![Start-up from each power-up state at the slowest corner](datasheet_startup.png)

## 7. Supply currents

| | figure | run |
|---|---|---|
| vdd while oscillating, test mode idle | 10.59 uA at tt (8.01 to 13.22 uA over the corners) | Run E, osc bench |
| vdd with en low | 2.48 nA at tt, 110.7 nA at ff_hot_highrc | Run E, powerdown bench |
| vddd while counting (32 MHz, osc at 200 kHz) | 19.23 uA at tt, 1.80 V (limit of the architecture: 20 uA) | Run E, `counter_flow` bench (OpenROAD's power report; the activities stated gate by gate in flow/report.tcl) |

The counter's flops sit on three of the library's integrated clock gates
(sky130_fd_sc_hd__dlclkp_1), all closed while idle: while counting only 10 flops (busy, the start
and osc synchronisers, the count's three low bits) see every clk_ref edge, the count's nine high
bits are clocked on a carry, an osc edge or the shift (about one edge in eight), and the phase
and edge counter on an osc edge, the shift or 4095 (one edge in 160). Its routed block on
sky130hd: 1 550 um2 of standard cells, worst setup slack 5.82 ns and hold slack 0.127 ns over
five library corners at 32 MHz, no DRC violation (Run E, `counter_flow` bench).

## 8. The model's error budget (Run E, model bench)

The model (`model/`, `make model CORNER=...`) predicts T = 2·[(C(code) + C_p)·(vth + V_os −
V_0)/ichg + t_d] from block runs at the same corner, inside one command bench (review R8): R_u
and C_u from the unit-RC replica; ichg from the vtoi cell with the bias cell (DC sweeps of the
held ramp pin from V_0 to vth + V_os, in each phase: the chopped OTA, the swapped mirror and the
cascode's compliance); C_p from the extracted capbank with the latch (code by code), the
comparator's input charge, the steering cascode's drain and the top netlist's route figures;
V_0 from the capbank's reset as the latch releases it; t_d and V_os from the comparators with
the bias cell and the latch, on ideal ramps of the predicted slope. Every block is its extracted
layout. The whole circuit is run only for the transistors' T, which is compared and never used: a
5 MOhm leak planted in the top netlist alone moves the transistors' T and not the model's
(tests/test_model_leak.py). Each term's part of T against the ideal 544·R_u·C_u, code 4 (the
model alone), beside the transistors' T:

| corner | delay 2·t_d | C_p | offset V_os | V_0 | ichg | T_model | T transistors | model against transistors |
|---|---|---|---|---|---|---|---|---|
| tt | +2.63 % | +4.71 % | −0.18 % | +0.04 % | +0.31 % | 5.0156 us | 5.0259 us | 0.204 % |
| ss_cold | +2.48 % | +4.22 % | −0.17 % | +0.02 % | +0.38 % | 6.1709 us | 6.1805 us | 0.155 % |
| ff_hot | +2.81 % | +5.30 % | −0.26 % | +0.05 % | +0.05 % | 3.9366 us | 3.9447 us | 0.206 % |
| ss_cold_lowrc | +3.27 % | +5.52 % | −0.17 % | +0.02 % | +0.52 % | 3.6278 us | 3.6347 us | 0.190 % |
| ff_hot_highrc | +2.09 % | +4.07 % | −0.26 % | +0.04 % | −0.19 % | 6.6971 us | 6.7078 us | 0.160 % |

The model sits 0.16 to 0.21 % below the transistors at every corner. The charge term C_p leads:
the bank's lines, the comparator's input and the drawn routes (section 1).

The model also gives the mismatch σ and the jitter from its terms (Run E, model bench):

- σ of T/(R_u·C_u) at code 4: 0.222 % at tt (0.210 to 0.237 % over the corners), against the
  transistors' 0.26 % (40 fixed seeds, Run E; the model bench printed Run C's 0.24 % as its
  reference in that run). Its terms at tt: the comparators' input pairs 0.17 %, the ladder and
  the string 0.11 %, the banks 0.008 %, the OTA 0.001 % (chopped). The offsets are from the
  kit's Pelgrom coefficients and the pairs' W·L·mult; the comparator's mirror and stage 2, the
  OTA's loads and the bias are left out.
- cycle-to-cycle jitter at tt: 0.0396 %, from the per-crossing noise voltages of Run C's jitter
  bench (taps with ichg 0.249 mV, comparator 0.266 mV), against Run E's jitter bench, 0.0403 %
  (its voltages 0.246 and 0.265 mV, which the model bench takes from the next run on). At the
  other corners the model carries those voltages.

## 9. Layout

The whole IP is drawn (`make layout`: one script a block, `layout/capbank.py`,
`layout/comparator.py`, `layout/bias.py`, `layout/vtoi.py`, `layout/srlatch.py`, the top in
`layout/appraise_rc.py`, all on `layout/kit.py`, klayout.db from the kit's layers). `make views`
writes its GDS, its LEF (Magic's `lef write`) and its extracted netlist under `build/`. Each
block's configuration and the whole IP's (`signoff/ip.toml`) gave SIGNOFF PASS in Run E: Magic
DRC and the kit's KLayout deck clean, netgen LVS matching, and their rows on the extracted
blocks.

appraise_rc: 299.9 × 294.6 um (88 333 um2). Pins on met3 at the left edge, y from the lower
edge: osc 156.0, c2 161.0, c1 162.0, c0 163.0, en 164.0, vdd 167.0, vss 175.0 um (signals
0.5 um wide, supplies 0.8 um). Two rows about one routing channel: below it vtoi, the latch and
bias, their pins under the banks' middle; above it comparator A, the banks and comparator B. Every
route runs on a met3 track of the channel and reaches its block on met4; the ramp and sensed
nets each lie between quiet ones (vth, vbn, vcas, vdd), away from phi, phib, r, s and osc.

| block | size (um) | drawn as |
|---|---|---|
| capbank | 164.6 × 116.9 | banks A and B interleaved common-centroid (rows B A A B) with a ring of dummy units; every unit's own series NMOS-LVT switch (0.42/0.15) and, on the bit units, its own hold (4.6/0.3) under its plate |
| comparator (×2) | 30.7 × 41.5 | input pair B A A B around o1's shared drain, the mirror interdigitated, dummies at the row ends |
| vtoi | 159.1 × 154.2 | ladder and string as one run of 40 R_u interleaved (L L S L L) with end dummies; the OTA (its own cell, 3 210 um2) with its pair B A A B; the mirror A A B B B B A A; the follower in a deep n-well (its body on its source); 21 C_u of decoupling |
| bias | 92.7 × 61.3 | one run of 19 R_u, Rc's halves about Rb, end dummies; the K = 4 device about its unit (2 + 1 + 2); 6 C_u on vcas |
| srlatch | 20.2 × 5.9 | the kit's sc_hd cells in two rows on a shared VPWR rail, with tap cells |

The routes' capacitance is the whole IP's extraction less the blocks' own (`make routes`); the
top netlist carries it, each net to vss, and every whole-circuit bench simulates with it:

| net | va | vb | sa | sb | r | s | vth | phi | phib |
|---|---|---|---|---|---|---|---|---|---|
| route (fF) | 19.29 | 17.72 | 13.41 | 12.59 | 24.03 | 12.48 | 33.24 | 18.92 | 27.52 |

![appraise_rc](appraise_rc_layout.png)

## 10. Known limits

What is not met stands in `signoff/pending`, with its figure (Run E): the charge on a ramp node
that is not C_u (174.5 fF, 6.52 % of C(code 0) at tt, against the architecture's 2 %), the
ramp's slope read at the sensed node (0.50 to 1.43 % against 0.3 %: the drawn vtoi's phase lines
couple into its loop, and the comparator's input charge grows as its pair turns on), the
start-up budget on the architecture's own criterion (19.23 us against 15 us at ff_hot_highrc;
the row's 20 us is met), the jitter budget's shares (the comparator over its 0.2 mV), and the
whole run's time (30 min 12 s in Run G, on the final code with a Python that lacked the
project's packages; 33 min 44 s in Run F; against 30). The device margins of bias and vtoi are read on their
schematics only (an extracted cell's devices are numbered, not named). In power-down the
ladder's switch sits at its top and the string has none (the follower, held off, cuts it): the
architecture's section 8 names a switch at each foot; the design failures give the reason (no
term in T, no charging tail after en falls).
