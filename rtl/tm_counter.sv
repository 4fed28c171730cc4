// appraise-rc: test-mode counter (architecture section 2; review O1, O2, L3).
//
// Measures four periods of the oscillator output osc against the tester's
// 32 MHz reference clk_ref and shifts the count out.
//
//   start    acts on its synchronised rising edge; ignored while busy.
//   osc      synchronised by two flops; from the first synchronised rising
//            edge after the start, clk_ref edges are counted up to the fourth
//            next rising edge: count = 4*T*f_ref +-1 (about 640 at 5 us).
//   sdo      the 12-bit count, MSB first, one bit per clk_ref cycle; each bit
//            is launched on a rising clk_ref edge, so the tester samples it on
//            the falling edge. sdo_valid is high for exactly those 12 cycles.
//   busy     high from the clk_ref edge that takes the synchronised start
//            until the edge that ends the last bit (it falls with sdo_valid).
//   4095     the count saturates there; the watchdog also ends a measurement
//            with 4095 when osc gives no rising edge within 4095 cycles (osc
//            held low or high, or stopping after some edges).
//   rst_n    asynchronous, active low, on every flop. The tester releases it
//            away from a clk_ref rising edge (no reset synchroniser: the part
//            is only used on the tester, with clk_ref under its control).
//
// Supply: in the chip the counter sits on its own rail vddd/vssd, so that its
// 32 MHz edges do not bounce the comparators' rails and its current is not
// in the IP's idd (review O1). ngspice does not model that rail: the counter
// runs in d_cosim (Verilator) through tb/tm_counter_cosim.sv, and its current
// is reported by the OpenROAD flow, not by the analog benches.
//
// Clocking (review O1, R11): clk_ref clocks only the start synchroniser and
// busy (4 flops). The rest runs on three gated clocks, each from one instance
// of the same latch-based gate tm_clkgate (the flow maps it onto the library's
// integrated gate), so that while counting only the flops that must see every
// clk_ref edge do:
//   gclk_run  enabled by busy: the osc synchroniser and count[2:0] (6 flops),
//             every cycle of a measurement.
//   gclk_hi   enabled by busy and (count[2:0] = 7, the carry into count[3],
//             or an osc rise, which may clear the count, or shifting):
//             count[11:3] (9 flops), one cycle in eight while counting.
//   gclk_ctl  enabled by busy and (an osc rise, or shifting, or the count at
//             4095, which is the watchdog or the saturation): counting,
//             shifting and aux (6 flops), while counting one cycle in each
//             osc period (one in 160 at 5 us).
// Each enable is true in every cycle in which its flops' next state differs
// from their state (the next state is computed once, below, for all of them),
// so the gating changes no behaviour; the bench checks that at every edge.
// While the test mode is idle (busy low) none of the three gates passes an
// edge.
//
// Flops: 3 start + 1 busy + 3 osc + 12 count + 4 aux + 2 phase = 25, plus the
// three gates' latches. The count register is also the watchdog's timer and
// the shift register (no second register).

module tm_counter (
    input  logic clk_ref,   // tester reference, 32 MHz
    input  logic rst_n,     // asynchronous reset, active low
    input  logic start,     // asynchronous request, rising edge starts
    input  logic osc,       // oscillator output, asynchronous to clk_ref
    output logic sdo,       // serial count, MSB first
    output logic sdo_valid, // high while the 12 bits are on sdo
    output logic busy       // high from the start until the last bit is out
);

  // ---------------------------------------------------------------- clk_ref
  // Start synchroniser (two flops) and its edge detector (third flop).
  logic start_s1, start_s2, start_s3;
  logic start_rise;
  // Last bit: set in the gated domain, ends busy on the same edge.
  logic last_bit;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      start_s1 <= 1'b0;
      start_s2 <= 1'b0;
      start_s3 <= 1'b0;
    end else begin
      start_s1 <= start;
      start_s2 <= start_s1;
      start_s3 <= start_s2;
    end

  assign start_rise = start_s2 & ~start_s3;

  // busy: set by a start edge while idle (a start edge while busy, or a start
  // held high, does nothing), cleared on the edge that ends the last bit.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)         busy <= 1'b0;
    else if (!busy)     busy <= start_rise;
    else if (last_bit)  busy <= 1'b0;

  // ------------------------------------------------------------ clock gates
  logic gclk_run, gclk_hi, gclk_ctl;
  logic en_hi, en_ctl;
  tm_clkgate u_cg_run (.clk(clk_ref), .en(busy),   .gclk(gclk_run));
  tm_clkgate u_cg_hi  (.clk(clk_ref), .en(en_hi),  .gclk(gclk_hi));
  tm_clkgate u_cg_ctl (.clk(clk_ref), .en(en_ctl), .gclk(gclk_ctl));

  // -------------------------------------------------------------- gclk_run
  // osc synchroniser (two flops) and its edge detector (third flop).
  logic osc_s1, osc_s2, osc_s3;
  logic osc_rise;

  always_ff @(posedge gclk_run or negedge rst_n)
    if (!rst_n) begin
      osc_s1 <= 1'b0;
      osc_s2 <= 1'b0;
      osc_s3 <= 1'b0;
    end else begin
      osc_s1 <= osc;
      osc_s2 <= osc_s1;
      osc_s3 <= osc_s2;
    end

  assign osc_rise = osc_s2 & ~osc_s3;

  // Phase, one-hot with an implicit "wait" (busy, neither bit set):
  //   wait      count clocks since the start (watchdog); arm after 4 cycles,
  //             when the osc synchroniser holds no stale sample from the
  //             previous measurement; the first rising edge clears the count.
  //   counting  count every clock; aux[1:0] counts rising edges; the fourth
  //             one loads the final count and starts the shift.
  //   shifting  shift the count left, MSB on sdo; aux counts the 12 bits.
  // The edge that ends the last bit leaves count = 0, aux = 0 and both phase
  // bits low, which is the wait state for the next start.
  logic        counting, shifting;
  logic [2:0]  count_lo;               // on gclk_run
  logic [11:3] count_hi;               // on gclk_hi
  logic [11:0] count;
  logic [3:0]  aux;
  logic        count_full, armed;

  assign count      = {count_hi, count_lo};
  assign count_full = &count;          // 4095: saturated, or watchdog expired
  assign armed      = |count[11:2];    // at least 4 gated cycles since start
  assign last_bit   = shifting & (aux == 4'd11);

  // Next state of the whole gated part, as if it saw every edge while busy.
  logic        counting_d, shifting_d;
  logic [11:0] count_d;
  logic [3:0]  aux_d;

  always_comb begin
    counting_d = counting;
    shifting_d = shifting;
    count_d    = count;
    aux_d      = aux;
    if (shifting) begin
      count_d = {count[10:0], 1'b0};    // next bit onto sdo
      aux_d   = last_bit ? 4'd0 : aux + 4'd1;
      if (last_bit) shifting_d = 1'b0;
    end else if (counting) begin
      if (count_full) begin             // saturated: result is 4095 anyway
        counting_d = 1'b0;
        shifting_d = 1'b1;
        aux_d      = 4'd0;
      end else begin
        count_d = count + 12'd1;
        if (osc_rise) begin
          if (aux[1:0] == 2'd3) begin   // fourth edge after the first: done
            counting_d = 1'b0;
            shifting_d = 1'b1;
            aux_d      = 4'd0;
          end else begin
            aux_d = aux + 4'd1;
          end
        end
      end
    end else begin                      // wait for the first edge
      if (count_full) begin             // watchdog: no edge in 4095 cycles
        shifting_d = 1'b1;
        aux_d      = 4'd0;
      end else if (armed && osc_rise) begin
        counting_d = 1'b1;
        count_d    = 12'd0;
        aux_d      = 4'd0;
      end else begin
        count_d = count + 12'd1;
      end
    end
  end

  // The gates' enables: true whenever their flops' next state may differ.
  // count[11:3] changes only on a carry out of count[2:0] (counting or the
  // watchdog), on the clear at the first osc rise, and while shifting;
  // counting, shifting and aux only on an osc rise, at 4095 and while
  // shifting.
  assign en_hi  = busy & (shifting | osc_rise | (&count_lo));
  assign en_ctl = busy & (shifting | osc_rise | count_full);

  always_ff @(posedge gclk_run or negedge rst_n)
    if (!rst_n) count_lo <= 3'd0;
    else        count_lo <= count_d[2:0];

  always_ff @(posedge gclk_hi or negedge rst_n)
    if (!rst_n) count_hi <= 9'd0;
    else        count_hi <= count_d[11:3];

  always_ff @(posedge gclk_ctl or negedge rst_n)
    if (!rst_n) begin
      counting <= 1'b0;
      shifting <= 1'b0;
      aux      <= 4'd0;
    end else begin
      counting <= counting_d;
      shifting <= shifting_d;
      aux      <= aux_d;
    end

  assign sdo       = count[11];
  assign sdo_valid = shifting;

endmodule

/* verilator lint_off DECLFILENAME */
// Latch-based clock gate: en is taken while clk is low and held while it is
// high, so gclk = clk & en_l has no glitch and whole pulses only. Synthesis
// maps it to a latch and an AND gate (or the library's integrated gate).
module tm_clkgate (
    input  logic clk,
    input  logic en,
    output logic gclk
);
  logic en_l;
  always_latch
    if (!clk) en_l = en;
  assign gclk = clk & en_l;
endmodule
/* verilator lint_on DECLFILENAME */
