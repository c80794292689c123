mitdrop dac switch resistance and top-plate leakage

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* on resistance: the sweep drives c2 through its conn switch and c1 through the share switch
vsweep sweep 0 0
xron vdd 0 low low low high low high sweep mitdrop_dac

* rail switches: swap high makes c2 the sampling plate
vrst rst 0 0
vset set 0 0
vbit bit 0 0
xrail vdd 0 rst set bit low high low low mitdrop_dac

* leakage: c2 is charged through its conn switch, then holds with the node at vss and c1 on a rail
vconn conn 0 pwl(0 {vdd} 0.9u {vdd} 0.95u 0)
vnode0 node0 0 pwl(0 0.1 1u 0.1 1.05u 0)
vnode1 node1 0 pwl(0 0.5 1u 0.5 1.05u 0)
vnode2 node2 0 pwl(0 1.0 1u 1.0 1.05u 0)
vnode3 node3 0 pwl(0 1.5 1u 1.5 1.05u 0)
vnode4 node4 0 pwl(0 {vdd - 0.05} 1u {vdd - 0.05} 1.05u 0)
xlow0 vdd 0 low high low low low conn node0 mitdrop_dac
xlow1 vdd 0 low high low low low conn node1 mitdrop_dac
xlow2 vdd 0 low high low low low conn node2 mitdrop_dac
xlow3 vdd 0 low high low low low conn node3 mitdrop_dac
xlow4 vdd 0 low high low low low conn node4 mitdrop_dac
xhigh0 vdd 0 low high high low low conn node0 mitdrop_dac
xhigh1 vdd 0 low high high low low conn node1 mitdrop_dac
xhigh2 vdd 0 low high high low low conn node2 mitdrop_dac
xhigh3 vdd 0 low high high low low conn node3 mitdrop_dac
xhigh4 vdd 0 low high high low low conn node4 mitdrop_dac

.control
save sweep vdd
+ @m.xron.xmntcn2.msky130_fd_pr__nfet_01v8[gds] @m.xron.xmptcn2.msky130_fd_pr__pfet_01v8[gds]
+ @m.xron.xmntsh.msky130_fd_pr__nfet_01v8[gds] @m.xron.xmptsh.msky130_fd_pr__pfet_01v8[gds]
op
let top = v(vdd)
set top = $&top
dc vsweep 0 $top 0.01
let ron_conn = 1/(@m.xron.xmntcn2.msky130_fd_pr__nfet_01v8[gds] + @m.xron.xmptcn2.msky130_fd_pr__pfet_01v8[gds])
let ron_share = 1/(@m.xron.xmntsh.msky130_fd_pr__nfet_01v8[gds] + @m.xron.xmptsh.msky130_fd_pr__pfet_01v8[gds])
let ron_conn_kohm = vecmax(ron_conn)/1000
let ron_share_kohm = vecmax(ron_share)/1000
echo "ron_conn_kohm = $&ron_conn_kohm"
echo "ron_share_kohm = $&ron_share_kohm"

* set-high, set-low and reset, each with its plate at its own rail
save @m.xrail.xmpthi2.msky130_fd_pr__pfet_01v8[gds] @m.xrail.xmntlo2.msky130_fd_pr__nfet_01v8[gds] @m.xrail.xmntrs2.msky130_fd_pr__nfet_01v8[gds]
alter vset dc = $top
alter vbit dc = $top
op
let ron_set_high_kohm = 1e-3/@m.xrail.xmpthi2.msky130_fd_pr__pfet_01v8[gds]
alter vbit dc = 0
op
let ron_set_low_kohm = 1e-3/@m.xrail.xmntlo2.msky130_fd_pr__nfet_01v8[gds]
alter vset dc = 0
alter vrst dc = $top
op
let ron_reset_kohm = 1e-3/@m.xrail.xmntrs2.msky130_fd_pr__nfet_01v8[gds]
echo "ron_set_high_kohm = $&ron_set_high_kohm"
echo "ron_set_low_kohm = $&ron_set_low_kohm"
echo "ron_reset_kohm = $&ron_reset_kohm"
alter vrst dc = 0

* droop over one conversion of 176 clocks, read as a current on 2 pF
save v(xlow0.c2) v(xlow1.c2) v(xlow2.c2) v(xlow3.c2) v(xlow4.c2) v(xhigh0.c2) v(xhigh1.c2) v(xhigh2.c2) v(xhigh3.c2) v(xhigh4.c2)
tran 10n 13u 0 100n
let worst = 0
meas tran xlow0_start find v(xlow0.c2) at=2u
meas tran xlow0_end find v(xlow0.c2) at=13u
let leak = 2e-12*(xlow0_start - xlow0_end)/11e-6
if abs(leak) > abs(worst)
  let worst = leak
end
meas tran xlow1_start find v(xlow1.c2) at=2u
meas tran xlow1_end find v(xlow1.c2) at=13u
let leak = 2e-12*(xlow1_start - xlow1_end)/11e-6
if abs(leak) > abs(worst)
  let worst = leak
end
meas tran xlow2_start find v(xlow2.c2) at=2u
meas tran xlow2_end find v(xlow2.c2) at=13u
let leak = 2e-12*(xlow2_start - xlow2_end)/11e-6
if abs(leak) > abs(worst)
  let worst = leak
end
meas tran xlow3_start find v(xlow3.c2) at=2u
meas tran xlow3_end find v(xlow3.c2) at=13u
let leak = 2e-12*(xlow3_start - xlow3_end)/11e-6
if abs(leak) > abs(worst)
  let worst = leak
end
meas tran xlow4_start find v(xlow4.c2) at=2u
meas tran xlow4_end find v(xlow4.c2) at=13u
let leak = 2e-12*(xlow4_start - xlow4_end)/11e-6
if abs(leak) > abs(worst)
  let worst = leak
end
meas tran xhigh0_start find v(xhigh0.c2) at=2u
meas tran xhigh0_end find v(xhigh0.c2) at=13u
let leak = 2e-12*(xhigh0_start - xhigh0_end)/11e-6
if abs(leak) > abs(worst)
  let worst = leak
end
meas tran xhigh1_start find v(xhigh1.c2) at=2u
meas tran xhigh1_end find v(xhigh1.c2) at=13u
let leak = 2e-12*(xhigh1_start - xhigh1_end)/11e-6
if abs(leak) > abs(worst)
  let worst = leak
end
meas tran xhigh2_start find v(xhigh2.c2) at=2u
meas tran xhigh2_end find v(xhigh2.c2) at=13u
let leak = 2e-12*(xhigh2_start - xhigh2_end)/11e-6
if abs(leak) > abs(worst)
  let worst = leak
end
meas tran xhigh3_start find v(xhigh3.c2) at=2u
meas tran xhigh3_end find v(xhigh3.c2) at=13u
let leak = 2e-12*(xhigh3_start - xhigh3_end)/11e-6
if abs(leak) > abs(worst)
  let worst = leak
end
meas tran xhigh4_start find v(xhigh4.c2) at=2u
meas tran xhigh4_end find v(xhigh4.c2) at=13u
let leak = 2e-12*(xhigh4_start - xhigh4_end)/11e-6
if abs(leak) > abs(worst)
  let worst = leak
end
let leak_pa = abs(worst)*1e12
let droop_lsb = abs(worst)*11e-6/2e-12/($top/1024)
echo "leak_pa = $&leak_pa"
echo "droop_lsb = $&droop_lsb"
.endc
.end
