appraise-rc: vtoi device margins
.include benches/vtoi_core.inc
* device probes: on the schematic only (signoff sim ... --schematic), since an extracted
* cell's devices are numbered, not named
.control
set num_threads=1
op
let x = v(vth) + 0.05
set vtop = $&x
* least VDS - Vdsat (magnitudes), phi high, at va = VSS and va = vth + 50 mV (review R14):
* the OTA's tail, pair and loads, the mirror, its input cascode, the steering cascode on va
* and the follower
set worst = 10
set wname = none
set side = bottom
foreach lev 0 $vtop
  alter vva dc = $lev
  op
  set lw = 10
  foreach d xmt xm1 xm2
    let x = abs(@m.xv.xota.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xv.xota.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    echo "margin_{$side}_{$d}_v = $&x"
    if x < $lw
      set lw = $&x
    end
    if x < $worst
      set worst = $&x
      set wname = "xv.xota.$d at va = $lev V"
    end
  end
  foreach d xma xmb xci xca
    let x = abs(@m.xv.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xv.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    echo "margin_{$side}_{$d}_v = $&x"
    if x < $lw
      set lw = $&x
    end
    if x < $worst
      set worst = $&x
      set wname = "xv.$d at va = $lev V"
    end
  end
  foreach d xml1 xml2
    let x = abs(@m.xv.xota.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xv.xota.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
    echo "margin_{$side}_{$d}_v = $&x"
    if x < $lw
      set lw = $&x
    end
    if x < $worst
      set worst = $&x
      set wname = "xv.xota.$d at va = $lev V"
    end
  end
  foreach d xmc1 xmc2
    let x = abs(@m.xv.xota.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xv.xota.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo "margin_{$side}_{$d}_v = $&x"
    if x < $lw
      set lw = $&x
    end
    if x < $worst
      set worst = $&x
      set wname = "xv.xota.$d at va = $lev V"
    end
  end
  foreach d xmf
    let x = abs(@m.xv.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xv.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo "margin_{$side}_{$d}_v = $&x"
    if x < $lw
      set lw = $&x
    end
    if x < $worst
      set worst = $&x
      set wname = "xv.$d at va = $lev V"
    end
  end
  echo "least_margin_{$side}_v = $lw"
  set side = top
end
echo "least_vds_minus_vdsat_v = $worst"
echo "least_margin_device: $wname"
* the architecture's vtoi budget (section 2): every device's VDS - Vdsat >= 50 mV
set marginfail = 0
if $worst < 0.05
  echo "error: least VDS - Vdsat $worst V ($wname), under 50 mV"
  set marginfail = 1
end
if $marginfail eq 1
  quit 1
end
.endc
.end
