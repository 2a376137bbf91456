* Move the input to the corner's midpoint when the run asks for it (level 1): sweep the input, take the
* level where the NMOS pair's tail current equals the PMOS pair's, and print it.
* The deck sets $stage to the path of stage1_rr, as xdut.xc.x1.
op
let level = v(lev)
if level > 0.5
  if level < 1.5
    save @m.{$stage}.xmt.msky130_fd_pr__pfet_01v8_lvt[id] @m.{$stage}.xmsw.msky130_fd_pr__pfet_01v8_lvt[id]
    save @m.{$stage}.xmnt.msky130_fd_pr__nfet_01v8[id] @m.{$stage}.xmp0.msky130_fd_pr__pfet_01v8_lvt[id]
    dc vsrc 0.4 1.4 5m
    let pmos_pair = @m.{$stage}.xmt.msky130_fd_pr__pfet_01v8_lvt[id] - @m.{$stage}.xmsw.msky130_fd_pr__pfet_01v8_lvt[id]
    let nmos_pair = @m.{$stage}.xmnt.msky130_fd_pr__nfet_01v8[id] - @m.{$stage}.xmp0.msky130_fd_pr__pfet_01v8_lvt[id]
    let excess = nmos_pair - pmos_pair
    meas dc vmid when excess=0
    alter vsrc dc = $&vmid
    echo "vmid_v = $&vmid"
  end
end
