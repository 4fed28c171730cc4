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
// Clocking: clk_ref clocks only the start synchroniser and busy (4 flops).
// Everything else (osc synchroniser, count/shift register, phase, aux) runs
// on gclk, an explicit latch-based clock gate enabled by busy, so that the
// bulk of the flops sees no clock while the test mode is idle.
//
// Flops: 3 start + 1 busy + 3 osc + 12 count + 4 aux + 2 phase = 25, plus the
// gate's latch. The count register is also the watchdog's timer and the
// shift register.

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

  // ------------------------------------------------------------- clock gate
  logic gclk;
  tm_clkgate u_cg (.clk(clk_ref), .en(busy), .gclk(gclk));

  // ------------------------------------------------------------------ gclk
  // osc synchroniser (two flops) and its edge detector (third flop).
  logic osc_s1, osc_s2, osc_s3;
  logic osc_rise;

  always_ff @(posedge gclk or negedge rst_n)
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
  logic [11:0] count;
  logic [3:0]  aux;
  logic        count_full, armed;

  assign count_full = &count;          // 4095: saturated, or watchdog expired
  assign armed      = |count[11:2];    // at least 4 gated cycles since start
  assign last_bit   = shifting & (aux == 4'd11);

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      counting <= 1'b0;
      shifting <= 1'b0;
      count    <= 12'd0;
      aux      <= 4'd0;
    end else if (shifting) begin
      count <= {count[10:0], 1'b0};     // next bit onto sdo
      aux   <= last_bit ? 4'd0 : aux + 4'd1;
      if (last_bit) shifting <= 1'b0;
    end else if (counting) begin
      if (count_full) begin             // saturated: result is 4095 anyway
        counting <= 1'b0;
        shifting <= 1'b1;
        aux      <= 4'd0;
      end else begin
        count <= count + 12'd1;
        if (osc_rise) begin
          if (aux[1:0] == 2'd3) begin   // fourth edge after the first: done
            counting <= 1'b0;
            shifting <= 1'b1;
            aux      <= 4'd0;
          end else begin
            aux <= aux + 4'd1;
          end
        end
      end
    end else begin                      // wait for the first edge
      if (count_full) begin             // watchdog: no edge in 4095 cycles
        shifting <= 1'b1;
        aux      <= 4'd0;
      end else if (armed && osc_rise) begin
        counting <= 1'b1;
        count    <= 12'd0;
        aux      <= 4'd0;
      end else begin
        count <= count + 12'd1;
      end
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
