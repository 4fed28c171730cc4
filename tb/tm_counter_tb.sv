// appraise-rc: bench of the test-mode counter rtl/tm_counter.sv (review L3; architecture,
// section 5). Verilator, --binary --timing; built and run by tb/run_counter.sh (the
// command bench `rtl`).
//
// clk_ref runs at 32 MHz (31.25 ns, rising edges at 15.625 ns + k * 31.25 ns). The bench
// numbers the rising edges itself and records, at each rising edge of osc and start, how
// many edges have passed; osc and start never change on a rising edge (they are moved
// by 1 ps if they would), so the record has no race with the counter.
//
// Reference count (the counter's documented behaviour, worked from the edge numbers):
//   n_s   edges passed when start rises; busy is set on edge n_s + 3 (two synchroniser
//         flops and the edge detector), the gated clock runs from edge n_s + 4.
//   r_k   edges passed when osc rises for the k-th time; the rise is sampled on edge
//         r_k + 1 and acted on at edge r_k + 3.
//   The first counted rise is the first with r_k >= n_s + 5 (the count has reached 4,
//   "armed"); it must be acted on by edge n_s + 4098, or the watchdog ends with 4095.
//   count = min(r_(k0+4) - r_(k0), 4095); 4095 if osc gives fewer than five such rises.
// The result is read as the tester does: sdo on each falling clk_ref edge while
// sdo_valid is high, MSB first; sdo_valid must last exactly 12 cycles and busy must be
// high throughout and fall with it.
//
// The clock gates (review R11): the counter computes one next state for all of its gated
// flops and gives each group its own gate. At every falling clk_ref edge while busy the
// bench compares each group's next state with its state: a group whose gate is closed
// must not be due to change (the case gates_cover_every_change, over every measurement
// of the bench). It also counts the gated clocks' edges while the counter is idle (none
// may come) and while counting (printed: the share of edges each gate passes).
//
// Each case prints "case NAME: pass" or "case NAME: FAIL (why)"; the last lines are
// "cases = N" and "failures = M". A case that fails stays in.

`timescale 1ps / 1ps

module tm_counter_tb;

  localparam longint TCLK = 31250;  // ps, 32 MHz
  localparam int WATCHDOG = 4095;

  logic clk_ref = 1'b0, rst_n = 1'b0, start = 1'b0, osc = 1'b0;
  logic sdo, sdo_valid, busy;

  tm_counter dut (.*);

  // ------------------------------------------------------------ clock and edge numbers
  int nedge;  // rising clk_ref edges so far (2-state: starts at 0)
  initial forever begin
    #(TCLK / 2) clk_ref = 1'b1;
    #(TCLK - TCLK / 2) clk_ref = 1'b0;
  end
  always @(posedge clk_ref) nedge <= nedge + 1;

  function automatic bit on_rising_edge();
    return ($time % TCLK) == (TCLK / 2);
  endfunction

  // -------------------------------------------------------------- records of a case
  int osc_rise[$];  // nedge at each osc rise
  int n_start;      // nedge at the (first) start rise of the measurement under test
  int busy_rises;
  always @(posedge osc) osc_rise.push_back(nedge);
  always @(posedge busy) busy_rises <= busy_rises + 1;

  // ---------------------------------------------- the tester's reading of sdo
  typedef struct {
    int value;
    int nbits;
    bit busy_ok;    // busy high during every bit and low right after the last
    int end_edge;   // nedge at the falling edge after the last bit
  } result_t;
  result_t results[$];
  int rx_value, rx_bits;
  bit rx_busy_ok;
  initial rx_busy_ok = 1'b1;
  // The tester's sampling process: blocking on purpose (it only reads the counter).
  /* verilator lint_off BLKSEQ */
  always @(negedge clk_ref) begin
    if (sdo_valid) begin
      rx_value = (rx_value << 1) | int'(sdo);
      rx_bits++;
      if (!busy) rx_busy_ok = 1'b0;
    end else if (rx_bits > 0) begin
      results.push_back('{value: rx_value, nbits: rx_bits,
                          busy_ok: rx_busy_ok && !busy, end_edge: nedge});
      rx_value = 0;
      rx_bits = 0;
      rx_busy_ok = 1'b1;
    end
  end
  /* verilator lint_on BLKSEQ */

  // ------------------------------------------------------- the clock gates' monitor
  // Sampled on the falling edge, when the gates take their enables (their latches are
  // open while clk_ref is low) and the state is settled.
  int gate_checks, gate_misses;
  string gate_miss_first;
  int cnt_cycles, cnt_run, cnt_hi, cnt_ctl;  // falling edges while counting, gates open
  bit busy_at_fall;
  initial gate_miss_first = "";
  always @(negedge clk_ref) begin
    busy_at_fall <= busy;
    if (busy) begin
      gate_checks <= gate_checks + 1;
      if (!dut.en_hi && dut.count_d[11:3] != dut.count_hi) begin
        gate_misses <= gate_misses + 1;
        if (gate_miss_first == "")
          gate_miss_first <= $sformatf("edge %0d: count[11:3] due %0d with its gate closed",
                                       nedge + 1, dut.count_d[11:3]);
      end
      if (!dut.en_ctl && {dut.counting_d, dut.shifting_d, dut.aux_d}
                         != {dut.counting, dut.shifting, dut.aux}) begin
        gate_misses <= gate_misses + 1;
        if (gate_miss_first == "")
          gate_miss_first <= $sformatf("edge %0d: counting, shifting or aux due with its gate closed",
                                       nedge + 1);
      end
      if (dut.counting) begin
        cnt_cycles <= cnt_cycles + 1;
        cnt_run <= cnt_run + 1;  // enabled by busy itself
        cnt_hi <= cnt_hi + int'(dut.en_hi);
        cnt_ctl <= cnt_ctl + int'(dut.en_ctl);
      end
    end
  end
  // A gated clock's edge while the counter was idle at the falling edge before it.
  int idle_run, idle_hi, idle_ctl;
  always @(posedge dut.gclk_run) if (!busy_at_fall) idle_run <= idle_run + 1;
  always @(posedge dut.gclk_hi)  if (!busy_at_fall) idle_hi <= idle_hi + 1;
  always @(posedge dut.gclk_ctl) if (!busy_at_fall) idle_ctl <= idle_ctl + 1;

  // --------------------------------------------------------------------- stimulus
  // Wait for a number of falling edges, then an offset (ps) into the low phase.
  task automatic after_falls(int n, longint offset);
    repeat (n) @(negedge clk_ref);
    if (offset > 0) #(offset);
  endtask

  task automatic set_start(logic v);
    if (on_rising_edge()) #1;
    start = v;
  endtask

  task automatic pulse_start(int cycles);
    after_falls(1, 3000);
    set_start(1'b1);
    if (n_start < 0) n_start = nedge;
    after_falls(cycles, 3000);
    set_start(1'b0);
  endtask

  task automatic set_osc(logic v);
    if (on_rising_edge()) #1;
    osc = v;
  endtask

  // osc from now: first rise after `first` ps, then `rises` rises in all with period
  // t_osc (ps) and high time t_high (ps); osc stays low afterwards.
  task automatic run_osc(longint first, longint t_osc, longint t_high, int rises);
    #(first);
    for (int k = 0; k < rises; k++) begin
      set_osc(1'b1);
      #(t_high);
      set_osc(1'b0);
      if (k < rises - 1) #(t_osc - t_high);
    end
  endtask

  task automatic reset_dut();
    after_falls(1, 5000);
    rst_n = 1'b0;
    after_falls(3, 7000);  // released in the low phase, away from a rising edge
    rst_n = 1'b1;
    after_falls(2, 0);
  endtask

  function automatic void new_case();
    osc_rise.delete();
    results.delete();
    n_start = -1;
    busy_rises = 0;
  endfunction

  // Wait (by a count of clk_ref cycles) for one result; 0 if none came.
  task automatic wait_result(int max_cycles, output bit got);
    got = 1'b0;
    for (int i = 0; i < max_cycles && !got; i++) begin
      @(negedge clk_ref);
      #1000;
      got = results.size() > 0;
    end
  endtask

  function automatic int ref_count(int ns);
    int k0 = -1;
    foreach (osc_rise[k])
      if (osc_rise[k] >= ns + 5) begin
        k0 = k;
        break;
      end
    if (k0 < 0 || osc_rise[k0] > ns + WATCHDOG) return WATCHDOG;
    if (osc_rise.size() < k0 + 5) return WATCHDOG;
    return (osc_rise[k0+4] - osc_rise[k0] > WATCHDOG) ? WATCHDOG
                                                      : osc_rise[k0+4] - osc_rise[k0];
  endfunction

  // ---------------------------------------------------------------------- verdicts
  int cases = 0, failures = 0;

  task automatic verdict(string name, bit ok, string why);
    cases++;
    if (ok) $display("case %s: pass", name);
    else begin
      failures++;
      $display("case %s: FAIL (%s)", name, why);
    end
  endtask

  // One measurement's checks: a result came, 12 bits, busy framed it, value as expected,
  // exactly `busy_expected` busy periods, and nothing more within `quiet` cycles.
  task automatic judge(string name, int expected, int busy_expected, int quiet, bit got,
                       string extra_why = "");
    string why = extra_why;
    if (!got) why = {why, "no result on sdo; "};
    else begin
      if (results[0].nbits != 12)
        why = {why, $sformatf("sdo_valid for %0d cycles, not 12; ", results[0].nbits)};
      if (!results[0].busy_ok) why = {why, "busy did not frame sdo_valid; "};
      if (results[0].value != expected)
        why = {why, $sformatf("count %0d, reference %0d; ", results[0].value, expected)};
    end
    repeat (quiet) @(negedge clk_ref);
    if (results.size() > 1) why = {why, $sformatf("%0d results, not 1; ", results.size())};
    if (busy_rises != busy_expected)
      why = {why, $sformatf("busy rose %0d times, not %0d; ", busy_rises, busy_expected)};
    if (busy) why = {why, "busy still high; "};
    verdict(name, why == "",
            {why, got ? $sformatf("count %0d", results[0].value) : ""});
    $display("  %s: count %0d, reference %0d", name, got ? results[0].value : -1, expected);
  endtask

  // A measurement against a periodic osc: count checked against the reference and, when
  // ideal > 0, against 4*T*32 MHz within +-1.
  task automatic periodic_case(string name, longint t_osc, longint first, real ideal,
                               int max_cycles = WATCHDOG + 200);
    bit got;
    string why = "";
    new_case();
    fork
      run_osc(first, t_osc, t_osc / 2, 12);
      pulse_start(2);
    join_none
    wait_result(max_cycles, got);
    wait fork;
    if (got && ideal > 0.0 && (real'(results[0].value) - ideal > 1.0 ||
                               ideal - real'(results[0].value) > 1.0))
      why = $sformatf("count %0d not within 1 of 4*T*f = %.3f; ", results[0].value, ideal);
    judge(name, ref_count(n_start), 1, 100, got, why);
  endtask

  // The first osc rise `d` edges after the start (d from d_lo to d_hi), a first period 20
  // cycles longer than the others: one verdict for the sweep.
  task automatic first_rise_sweep(string name, int d_lo, int d_hi);
    bit got;
    string why = "";
    longint t_osc = 640 * TCLK / 4 + 6000;
    for (int d = d_lo; d <= d_hi; d++) begin
      new_case();
      after_falls(1, 3000);
      set_start(1'b1);
      n_start = nedge;
      fork
        begin
          #(longint'(d) * TCLK + 5000);
          set_osc(1'b1);
          #(t_osc / 2);
          set_osc(1'b0);
          run_osc(t_osc - t_osc / 2 + 20 * TCLK, t_osc, t_osc / 2, 10);
        end
        begin
          after_falls(2, 3000);
          set_start(1'b0);
        end
      join_none
      wait_result(2 * WATCHDOG + 200, got);
      wait fork;
      if (osc_rise.size() == 0 || osc_rise[0] != n_start + d)
        why = {why, $sformatf("stimulus: first rise not %0d edges after the start; ", d)};
      else if (!got || results[0].value != ref_count(n_start) || results[0].nbits != 12
               || !results[0].busy_ok || results.size() != 1 || busy_rises != 1)
        why = {why, $sformatf("rise %0d edges after the start: count %0d, reference %0d; ",
                              d, got ? results[0].value : -1, ref_count(n_start))};
      $display("  %s, rise %0d edges after the start: count %0d, reference %0d",
               name, d, got ? results[0].value : -1, ref_count(n_start));
      repeat (20) @(negedge clk_ref);
    end
    verdict(name, why == "", why);
  endtask

  // ------------------------------------------------------------------------ random
  int unsigned rng = 32'h2026_1222;  // fixed seed
  function automatic int unsigned xorshift();
    rng ^= rng << 13;
    rng ^= rng >> 17;
    rng ^= rng << 5;
    return rng;
  endfunction
  function automatic longint uniform(longint lo, longint hi);  // lo..hi inclusive
    return lo + longint'(xorshift()) % (hi - lo + 1);
  endfunction

  // ------------------------------------------------------------------------- cases
  initial begin
    bit got;
    string why;
    longint t_osc;

    // osc held low: no rising edge, the watchdog ends the measurement with 4095.
    reset_dut();
    new_case();
    set_osc(1'b0);
    pulse_start(2);
    wait_result(WATCHDOG + 200, got);
    why = "";
    if (got && results[0].end_edge - n_start > WATCHDOG + 3 + 1 + 12 + 2)
      why = $sformatf("ended %0d cycles after start; ", results[0].end_edge - n_start);
    judge("osc_held_low", WATCHDOG, 1, 100, got, why);

    // osc held high (already high before the start): 4095.
    reset_dut();
    new_case();
    set_osc(1'b1);
    after_falls(10, 0);
    pulse_start(2);
    wait_result(WATCHDOG + 200, got);
    judge("osc_held_high", WATCHDOG, 1, 100, got);
    set_osc(1'b0);

    // osc stops after two rising edges (both after the counter is armed): 4095.
    reset_dut();
    new_case();
    fork
      run_osc(20 * TCLK + 7000, 160 * TCLK, 80 * TCLK, 2);
      pulse_start(2);
    join_none
    wait_result(2 * WATCHDOG + 200, got);
    wait fork;
    why = (osc_rise.size() == 2 && osc_rise[0] >= n_start + 5) ? ""
        : "stimulus: the two rises did not both fall after arming; ";
    judge("osc_stops_after_two_edges", WATCHDOG, 1, 100, got, why);

    // Counts of 350 and 1000 (the span of the specification's counts): 4*T*f exact.
    reset_dut();
    periodic_case("count_350", 350 * TCLK / 4, 9 * TCLK + 11000, 350.0);
    reset_dut();
    periodic_case("count_1000", 1000 * TCLK / 4, 9 * TCLK + 23000, 1000.0);

    // start held high for two whole measurements: one measurement only.
    reset_dut();
    new_case();
    t_osc = 640 * TCLK / 4 + 4444;  // about 5 us
    fork
      run_osc(9 * TCLK + 5000, t_osc, t_osc / 2, 12);
      begin
        after_falls(1, 3000);
        set_start(1'b1);
        n_start = nedge;
        after_falls(1600, 3000);
        set_start(1'b0);
      end
    join_none
    wait_result(WATCHDOG + 200, got);
    wait fork;
    judge("start_held_high", ref_count(n_start), 1, 200, got);

    // start pulsed again while counting: ignored.
    reset_dut();
    new_case();
    t_osc = 640 * TCLK / 4 + 3000;
    why = "";
    fork
      run_osc(9 * TCLK + 5000, t_osc, t_osc / 2, 12);
      begin
        pulse_start(2);
        after_falls(200, 0);  // about 1.2 periods: counting
        if (!dut.counting) why = {why, "stimulus: not counting at the second start; "};
        after_falls(0, 3000);
        set_start(1'b1);
        after_falls(3, 3000);
        set_start(1'b0);
        after_falls(4, 0);
        if (!dut.counting) why = {why, "stimulus: counting ended during the second start; "};
      end
    join_none
    wait_result(WATCHDOG + 200, got);
    wait fork;
    judge("start_repulsed_counting", ref_count(n_start), 1, 200, got, why);

    // start pulsed again while shifting: ignored (no second measurement after it).
    reset_dut();
    new_case();
    t_osc = 640 * TCLK / 4 + 1000;
    why = "";
    fork
      run_osc(9 * TCLK + 5000, t_osc, t_osc / 2, 12);
      begin
        pulse_start(2);
        @(posedge sdo_valid);
        after_falls(2, 3000);
        set_start(1'b1);
        after_falls(2, 3000);
        set_start(1'b0);
        after_falls(3, 0);
        if (!dut.shifting) why = {why, "stimulus: shifting ended before the second start acted; "};
      end
    join_none
    wait_result(WATCHDOG + 200, got);
    wait fork;
    judge("start_repulsed_shifting", ref_count(n_start), 1, 300, got, why);

    // Reset in the middle of a measurement (counting): outputs low at once, no result,
    // and the next start measures correctly.
    reset_dut();
    new_case();
    t_osc = 640 * TCLK / 4 + 2000;
    why = "";
    fork
      run_osc(9 * TCLK + 5000, t_osc, t_osc / 2, 14);
      begin
        pulse_start(2);
        after_falls(300, 0);
        if (!dut.counting) why = {why, "stimulus: not counting at the reset; "};
        after_falls(0, 9000);
        rst_n = 1'b0;
        #1000;
        if (busy || sdo_valid || sdo) why = {why, "outputs not low in reset; "};
        after_falls(2, 7000);
        rst_n = 1'b1;
      end
    join_none
    wait fork;
    repeat (200) @(negedge clk_ref);
    if (results.size() != 0) why = {why, "a result after the reset; "};
    if (busy) why = {why, "busy after the reset; "};
    // the next measurement, from the state that the reset left
    new_case();
    fork
      run_osc(11 * TCLK + 17000, t_osc, t_osc / 2, 12);
      pulse_start(2);
    join_none
    wait_result(WATCHDOG + 200, got);
    wait fork;
    judge("reset_mid_measurement", ref_count(n_start), 1, 100, got, why);

    // The first osc rise near the arming edge: a rise sampled before the count reaches 4
    // is not counted. The first rise comes 2 to 9 edges after the start, and the first
    // period is 20 cycles longer than the others, so that counting from the wrong rise
    // shows as a count 20 too high.
    reset_dut();
    first_rise_sweep("first_rise_near_arming", 2, 9);

    // The first osc rise clears the count: count[11:3] must clear too, though its gate
    // opens on a carry out of count[2:0] only in the cycles between (review R11). The
    // first rise comes 100 to 107 edges after the start, so that the clear meets
    // count[11:3] = 12 at each of the eight values of count[2:0].
    first_rise_sweep("first_rise_clears_high_bits", 100, 107);

    // The first osc rise next to the watchdog's end: rises 4092 to 4097 edges after the
    // start; up to 4095 the rise starts the count, after it the watchdog ends with 4095
    // (on the edge where the control flops' gate opens for both).
    first_rise_sweep("first_rise_at_watchdog", 4092, 4097);

    // The fourth rise at each value of count[2:0]: counts of 640 to 647, so that the
    // edge that ends the count meets the carry into count[3] (gate u_cg_hi) in one of
    // them and not in the others.
    reset_dut();
    for (int n = 640; n <= 647; n++)
      periodic_case($sformatf("fourth_rise_count_%0d", n), longint'(n) * TCLK / 4,
                    9 * TCLK + 3000 + (longint'(n) - 64'd640) * 64'd3100, real'(n));

    // Saturation next to the fourth rise: counts of 4093 to 4097; from 4095 on the result
    // is 4095, ended either by the fourth rise or by the full count while counting.
    for (int n = 4093; n <= 4097; n++)
      periodic_case($sformatf("saturation_count_%0d", n), longint'(n) * TCLK / 4,
                    9 * TCLK + 5000, 0.0, 2 * WATCHDOG + 200);

    // osc rising 1 ps before and 1 ps after clk_ref's rising edge (the synchroniser takes
    // the rise on that edge or the next): every rise of a period of exactly 160 cycles
    // keeps its place against clk_ref.
    periodic_case("osc_rise_1ps_before_clock_edge", 160 * TCLK,
                  9 * TCLK + (TCLK / 2 - 1 + TCLK - ($time % TCLK)) % TCLK, 640.0);
    periodic_case("osc_rise_1ps_after_clock_edge", 160 * TCLK,
                  9 * TCLK + (TCLK / 2 + 1 + TCLK - ($time % TCLK)) % TCLK, 640.0);

    // Random periods from a fixed seed, back to back without a reset: osc free-running
    // from before the start at a random phase; 24 counts in 300..1100, 6 in 40..4400.
    reset_dut();
    for (int m = 0; m < 30; m++) begin
      // (assigned, not initialised: a static block's initialiser runs once only)
      string name;
      longint cnt, t_high, first;
      int lead;
      name = $sformatf("random_%02d", m);
      cnt = (m < 24) ? uniform(300, 1100) : uniform(40, 4400);
      t_osc = cnt * TCLK / 4 + uniform(0, TCLK - 1);
      t_high = t_osc * uniform(35, 65) / 100;
      first = uniform(0, 2 * TCLK);
      lead = int'(uniform(0, 2 * t_osc / TCLK));
      new_case();
      fork
        run_osc(first, t_osc, t_high, 12);
        begin
          after_falls(lead, 0);
          pulse_start(2);
        end
      join_none
      wait_result(2 * WATCHDOG + 200, got);
      wait fork;
      judge(name, ref_count(n_start), 1, 20, got);
    end

    // The clock gates over every measurement above.
    why = "";
    if (gate_checks == 0) why = "no cycle while busy was checked; ";
    if (gate_misses != 0)
      why = {why, $sformatf("%0d cycles due to change behind a closed gate, first at %s; ",
                            gate_misses, gate_miss_first)};
    verdict("gates_cover_every_change", why == "", why);
    $display("  gates_cover_every_change: %0d cycles while busy checked", gate_checks);
    verdict("no_gated_edge_while_idle", idle_run + idle_hi + idle_ctl == 0,
            $sformatf("gated clock edges while idle: %0d u_cg_run, %0d u_cg_hi, %0d u_cg_ctl",
                      idle_run, idle_hi, idle_ctl));
    if (cnt_cycles > 0)
      $display("  while counting (%0d cycles): u_cg_run passed %.4f of the edges, u_cg_hi %.4f, u_cg_ctl %.5f",
               cnt_cycles, real'(cnt_run) / real'(cnt_cycles), real'(cnt_hi) / real'(cnt_cycles),
               real'(cnt_ctl) / real'(cnt_cycles));

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
