appraise-rc: test mode, the whole circuit with the counter in d_cosim
* The oscillator (transistors, top/appraise_rc.spice) runs from its set latch
* state; after 8 us a start pulse makes rtl/tm_counter.sv (Verilator, through
* tb/tm_counter_cosim.sv; build it first with `make cosim`) count a 32 MHz
* reference over four osc periods and shift the 12 bits out.
* Prints:
*   count        the 12 bits read on sdo in the middle of each bit while
*                sdo_valid is high (MSB first)
*   count_ideal  32 MHz x (t5 - t1): t5 is the last osc rising crossing of
*                VDD/2 before sdo_valid rises (the synchroniser's latency,
*                about 3 clk_ref cycles, is far below a period, so that is the
*                counter's fifth edge) and t1 the fourth rising crossing before
*                it (the counter's first edge), both from the analog waveform
*   count_err    abs(count - count_ideal)
*   period_us    (t5 - t1)/4, for reference
* Nothing is printed for count if sdo_valid never rises, if it does not stay
* high for exactly 12 clk_ref cycles, or if fewer than five osc edges precede
* it. The counter's own supply vddd/vssd is not modelled: its logic is ideal
* (d_cosim), its current is reported by the OpenROAD flow.

* 1 ns steps, trtol = 1 (the default 7 let a latch flip fall inside one step; review R18);
* the figures are also taken only when the periods agree (no false swap).
.options trtol=1
.param code=4
* trim bits at logic levels: bit k = floor(code/2^k) mod 2
.param bit0 = {floor(code/1) - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
* clk_ref: 32 MHz, running from 7.6 us; start at 8 us, after the settling run
.param tck = 31.25n
.param tclk0 = 7.6u
.param tstart = 8u
* the run ends after the slowest expected measurement: T(code) at 1.5 times
* the typical R_u C_u (the corners span 0.72 to 1.33), five periods, the shift
.param tstop = {tstart + 0.5u + 5*1.5*5u*(13 + code)/17 + 1u}

.include top/appraise_rc.spice

vvdd vdd 0 {vdd}
vvss vss 0 0
vc0 c0 0 {vdd*bit0}
vc1 c1 0 {vdd*bit1}
vc2 c2 0 {vdd*bit2}
ven en 0 {vdd}
xdut vdd vss en c0 c1 c2 osc appraise_rc
* start from a set latch state (q high: A ramps, B held), both ramps at vss
.ic v(xdut.xlat.q)={vdd} v(xdut.xlat.qb)=0 v(xdut.va)=0 v(xdut.vb)=0 v(xdut.sa)=0 v(xdut.sb)=0

* bench stimuli: ideal 32 MHz clock (0.5 ns edges), reset released at 1 us,
* a 0.5 us start pulse
vclk clk 0 PULSE(0 {vdd} {tclk0} 0.5n 0.5n {tck/2 - 0.5n} {tck})
vrst rst_n 0 PWL(0 0 1u 0 1.001u {vdd})
vsta start 0 PWL(0 0 {tstart} 0 {tstart + 1n} {vdd} {tstart + 0.5u} {vdd} {tstart + 0.5u + 1n} 0)

* analog to digital at VDD/2, 10 ps (the delay is common to every edge)
aain [osc start rst_n clk] [d_osc d_start d_rst_n d_clk] tm_adc
.model tm_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* the counter: din = {osc, start, rst_n, clk_ref}, dout = {busy, sdo_valid, sdo}
* (first node of a list = the vector's MSB); 10 ps output delay
adut [d_osc d_start d_rst_n d_clk] [d_busy d_sdo_valid d_sdo] tm_dut
.model tm_dut d_cosim simulation="$ROOT/build/cosim/tm_counter_cosim" delay=10p

* digital to analog for the measurements, 0.1 ns edges
aaout [d_busy d_sdo_valid d_sdo] [busy sdo_valid sdo] tm_dac
.model tm_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n

* done: set when sdo_valid falls; its slow edge crosses 0.9 V some 20 ns later and
* stops the run there (stop when, in .control): tstop is only the upper bound
adone d_one ~d_sdo_valid NULL NULL d_done NULL tm_dff
.model tm_dff d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
apull d_one tm_one
.model tm_one d_pullup
aadone [d_done] [done] tm_dac_slow
.model tm_dac_slow dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=40n t_fall=40n

* gear integration: cells/units.spice sets it for every run
.tran 1n {tstop} 0 1n

.control
set num_threads=1
save v(vdd) v(osc) v(sdo) v(sdo_valid) v(busy) v(done)
stop when v(done) gt 0.9
run
let vh = v(vdd)[0]/2
let tck = 31.25e-9
let fref = 32e6
let ok = 1

* sdo_valid's rise: the clk_ref edge that took the fifth osc edge
let tv = -1
meas tran tv when v(sdo_valid)=$&vh rise=1
if tv lt 0
  echo "testmode: sdo_valid never rose"
  let ok = 0
end

* osc rising crossings up to it, keeping the last five. The run stops about
* 0.4 us after sdo_valid rises, well within a period, so the run's last rising
* crossing is the fifth edge; counting up to it asks for no edge that is not
* there (a failed measure voids a signoff run).
let tl = -1
if ok gt 0
  meas tran tl when v(osc)=$&vh rise=last
  if tl lt 0
    echo "testmode: osc never rose"
    let ok = 0
  end
end
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let t5 = -1
let k = 1
let more = ok
while more gt 0
  let tr = -1
  meas tran tr when v(osc)=$&vh rise=$&k
  if tr lt 0
    let more = 0
  else
    if tr gt tv
      let more = 0
    else
      let t1 = t2
      let t2 = t3
      let t3 = t4
      let t4 = t5
      let t5 = tr
      let k = k + 1
      if tr ge tl
        let more = 0
      end
    end
  end
end
if ok gt 0
  if t1 lt 0
    echo "testmode: fewer than five osc rising edges before sdo_valid"
    let ok = 0
  end
end

* Review R10 (no false swap): the four counted periods agree within 0.5 % of each
* other and each half (osc high from a rising edge to the next falling edge, osc low
* from there on) lies within 5 % of half their mean; else an error and no figure (a
* false swap moves the count and this waveform reference together).
if ok gt 0
  let rt = vector(5)
  let rt[0] = t1
  let rt[1] = t2
  let rt[2] = t3
  let rt[3] = t4
  let rt[4] = t5
  let tm = (t5 - t1)/4
  let pmin = tm
  let pmax = tm
  foreach k 0 1 2 3
    let pk = rt[$k + 1] - rt[$k]
    if pk lt pmin
      let pmin = pk
    end
    if pk gt pmax
      let pmax = pk
    end
  end
  let x = 100*(pmax/pmin - 1)
  echo "period_spread_pct = $&x"
  if x gt 0.5
    echo "error: the four counted periods differ by $&x %, more than 0.5 % (a false swap)"
    quit 1
  end
  foreach k 0 1 2 3
    let tfr = rt[$k]
    let tq = -1
    meas tran tq when v(osc)=$&vh fall=1 from=tfr
    if tq le tfr or tq ge rt[$k + 1]
      echo "error: osc did not fall within counted period $k"
      quit 1
    end
    let hh = (tq - tfr)/(tm/2) - 1
    let hl = (rt[$k + 1] - tq)/(tm/2) - 1
    if abs(hh) gt 0.05 or abs(hl) gt 0.05
      let x = 100*hh
      echo "error: counted period $k splits $&x % from T/2 (a false swap)"
      quit 1
    end
  end
end

* the 12 bits, read in the middle of each bit while sdo_valid is high
let cnt = 0
let i = 0
while ok gt 0
  if i ge 12
    break
  end
  let ts = tv + (i + 0.5)*tck
  let sv = -1
  let sd = -1
  meas tran sv find v(sdo_valid) at=$&ts
  meas tran sd find v(sdo) at=$&ts
  if sv lt vh
    echo "testmode: shift cut at bit $&i"
    let ok = 0
  else
    let cnt = 2*cnt + (sd gt vh)
    let i = i + 1
  end
end
* and sdo_valid low again after exactly 12 bits
if ok gt 0
  let tf = -1
  meas tran tf when v(sdo_valid)=$&vh fall=1
  let nb = (tf - tv)/tck
  if abs(nb - 12) gt 0.25
    echo "testmode: sdo_valid not high for 12 cycles (or the run ended)"
    let ok = 0
  end
end

if ok gt 0
  let ci = fref*(t5 - t1)
  let ce = abs(cnt - ci)
  let tp = (t5 - t1)/4*1e6
  echo "count = $&cnt"
  echo "count_ideal = $&ci"
  echo "count_err = $&ce"
  echo "period_us = $&tp"
end
.endc
.end
