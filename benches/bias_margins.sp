appraise-rc: bias device margins
.include benches/bias_stim.inc
* device probes: on the schematic only (signoff sim ... --schematic), since an extracted
* cell's devices are numbered, not named
.control
set num_threads=1
save @m.xb.xmn1.msky130_fd_pr__nfet_01v8[vds] @m.xb.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xb.xmn2.msky130_fd_pr__nfet_01v8[vds] @m.xb.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xb.xmnc.msky130_fd_pr__nfet_01v8[vds] @m.xb.xmnc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xb.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xb.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xb.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xb.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xb.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xb.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 2n 10u
* margins at the end of the transient (9.9 us)
set worst = 10
set wname = none
foreach d xb.xmn1 xb.xmn2 xb.xmnc
  let x = abs(@m.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
  meas tran xe find x at=9.9u
  if xe < $worst
    set worst = $&xe
    set wname = $d
  end
end
foreach d xb.xmp1 xb.xmp2 xb.xmpc
  let x = abs(@m.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  meas tran xe find x at=9.9u
  if xe < $worst
    set worst = $&xe
    set wname = $d
  end
end
echo "least_vds_minus_vdsat_v = $worst"
echo "least_margin_device: $wname"
.endc
.end
