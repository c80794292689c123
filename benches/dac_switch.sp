mitdrop dac switch resistance, conn drop and top-plate leakage

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* on resistance: share and conn on with swap low, so both plates and the node follow the sweep
vsweep sweep 0 0
xron vdd 0 low low low high low high sweep mitdrop_dac

* rail switches of c2: swap high makes c2 the sampling plate
vrst rst 0 0
vset set 0 0
vbit bit 0 0
xrail vdd 0 rst set bit low high low low mitdrop_dac

* conn drop: c2 accumulates and feeds 300 nA into the node, at 1.62 and 1.98 V
vlo vlo 0 1.62
vhi vhi 0 1.98
ilo nlo 0 pwl(0 0 0.1u 300n)
ihi nhi 0 pwl(0 0 0.1u 300n)
xdroplo vlo 0 low low low low low vlo nlo mitdrop_dac
xdrophi vhi 0 low low low low low vhi nhi mitdrop_dac
.ic v(xdroplo.c2)=1.2 v(xdrophi.c2)=1.2 v(nlo)=1.2 v(nhi)=1.2 v(xdroplo.c1)=0 v(xdrophi.c1)=0

* leakage: c2 accumulates and holds while c1 is set to a rail and the stack clears the node
xleak0 vdd 0 low high low low low low low mitdrop_dac
xleak1 vdd 0 low high low low low low low mitdrop_dac
xleak2 vdd 0 low high low low low low low mitdrop_dac
xleak3 vdd 0 low high high low low low low mitdrop_dac
xleak4 vdd 0 low high high low low low low mitdrop_dac
xleak5 vdd 0 low high high low low low low mitdrop_dac
.ic v(xleak0.c2)=0.2 v(xleak1.c2)=0.7 v(xleak2.c2)={vdd - 0.1}
.ic v(xleak3.c2)=0.2 v(xleak4.c2)=0.7 v(xleak5.c2)={vdd - 0.1}

* share settling: c2 holds va, c1 is set to a rail for 7 clocks, then shares for 7 clocks; vf runs across mid-rail
vsetp setp 0 pwl(0 {vdd} 0.4375u {vdd} 0.4395u 0)
vshp shp 0 pwl(0 0 0.5u 0 0.502u {vdd} 0.9355u {vdd} 0.9375u 0)
xsettle0 vdd 0 low setp low shp low low low mitdrop_dac
xsettle1 vdd 0 low setp low shp low low low mitdrop_dac
xsettle2 vdd 0 low setp low shp low low low mitdrop_dac
xsettle3 vdd 0 low setp high shp low low low mitdrop_dac
xsettle4 vdd 0 low setp high shp low low low mitdrop_dac
xsettle5 vdd 0 low setp high shp low low low mitdrop_dac
xsettle6 vdd 0 low setp high shp low low low mitdrop_dac
xsettle7 vdd 0 low setp high shp low low low mitdrop_dac
xsettle8 vdd 0 low setp high shp low low low mitdrop_dac
xsettle9 vdd 0 low setp high shp low low low mitdrop_dac
xsettle10 vdd 0 low setp high shp low low low mitdrop_dac
xsettle11 vdd 0 low setp high shp low low low mitdrop_dac
.ic v(xsettle0.c2)={vdd*0.30} v(xsettle1.c2)={vdd*0.60} v(xsettle2.c2)={vdd*0.90} v(xsettle3.c2)={vdd*0.00} v(xsettle4.c2)={vdd*0.10} v(xsettle5.c2)={vdd*0.16}
.ic v(xsettle6.c2)={vdd*0.22} v(xsettle7.c2)={vdd*0.28} v(xsettle8.c2)={vdd*0.34} v(xsettle9.c2)={vdd*0.40} v(xsettle10.c2)={vdd*0.60} v(xsettle11.c2)={vdd*0.80}

.control
save sweep vdd
+ @m.xron.xmntcn2.msky130_fd_pr__nfet_01v8[gds]
+ @m.xron.xmntsh.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xron.xmptsh.msky130_fd_pr__pfet_01v8[gds]
op
let top = v(vdd)
set top = $&top
dc vsweep 0 $top 0.01
* conn only ever passes a start, which lies below half the supply
let ron_conn = (sweep le $top/2)/@m.xron.xmntcn2.msky130_fd_pr__nfet_01v8[gds]
let ron_share = 1/(@m.xron.xmntsh.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xron.xmptsh.msky130_fd_pr__pfet_01v8[gds])
let ron_conn_kohm = vecmax(ron_conn)/1000
let ron_share_kohm = vecmax(ron_share)/1000
echo "ron_conn_to_half_vdd_kohm = $&ron_conn_kohm"
echo "ron_share_kohm = $&ron_share_kohm"

* set-high, set-low and reset, each with its plate at its own rail; a let lives in its own plot, so each figure is printed at once
save @m.xrail.xmpthi2.msky130_fd_pr__pfet_01v8[gds] @m.xrail.xmntlo2.msky130_fd_pr__nfet_01v8[gds] @m.xrail.xmntrs2.msky130_fd_pr__nfet_01v8[gds]
alter vset dc = $top
alter vbit dc = $top
op
let ron_set_high_kohm = 1e-3/@m.xrail.xmpthi2.msky130_fd_pr__pfet_01v8[gds]
echo "ron_set_high_kohm = $&ron_set_high_kohm"
alter vbit dc = 0
op
let ron_set_low_kohm = 1e-3/@m.xrail.xmntlo2.msky130_fd_pr__nfet_01v8[gds]
echo "ron_set_low_kohm = $&ron_set_low_kohm"
alter vset dc = 0
alter vrst dc = $top
op
let ron_reset_kohm = 1e-3/@m.xrail.xmntrs2.msky130_fd_pr__nfet_01v8[gds]
echo "ron_reset_kohm = $&ron_reset_kohm"
alter vrst dc = 0

* conn drop where the plate passes 0.7 V, and droop of the held plates over 10 us
save v(xdroplo.c2) v(xdrophi.c2) v(nlo) v(nhi)
+ v(xleak0.c2) v(xleak1.c2) v(xleak2.c2) v(xleak3.c2) v(xleak4.c2) v(xleak5.c2)
tran 10n 12u 0 20n
meas tran t_lo when v(xdroplo.c2)=0.7 fall=1
meas tran t_hi when v(xdrophi.c2)=0.7 fall=1
meas tran node_lo find v(nlo) at=t_lo
meas tran node_hi find v(nhi) at=t_hi
let conn_drop_mv_162 = 1000*(0.7 - node_lo)
let conn_drop_mv_198 = 1000*(0.7 - node_hi)
let conn_drop_change_uv = 1000*(conn_drop_mv_162 - conn_drop_mv_198)
echo "conn_drop_mv_162 = $&conn_drop_mv_162"
echo "conn_drop_mv_198 = $&conn_drop_mv_198"
echo "conn_drop_change_uv = $&conn_drop_change_uv"

* charge on 2 pF over 10 us; positive leaks out of the plate
let worst = 0
let k = 0
while k < 6
  let start = 0
  let end = 0
  if k = 0
    meas tran start find v(xleak0.c2) at=2u
    meas tran end find v(xleak0.c2) at=12u
  end
  if k = 1
    meas tran start find v(xleak1.c2) at=2u
    meas tran end find v(xleak1.c2) at=12u
  end
  if k = 2
    meas tran start find v(xleak2.c2) at=2u
    meas tran end find v(xleak2.c2) at=12u
  end
  if k = 3
    meas tran start find v(xleak3.c2) at=2u
    meas tran end find v(xleak3.c2) at=12u
  end
  if k = 4
    meas tran start find v(xleak4.c2) at=2u
    meas tran end find v(xleak4.c2) at=12u
  end
  if k = 5
    meas tran start find v(xleak5.c2) at=2u
    meas tran end find v(xleak5.c2) at=12u
  end
  let leak = 2e-12*(start - end)/10e-6
  let leak_pa = leak*1e12
  if k = 0
    echo "leak_pa_low_at_0v2 = $&leak_pa"
  end
  if k = 1
    echo "leak_pa_low_at_0v7 = $&leak_pa"
  end
  if k = 2
    echo "leak_pa_low_near_vdd = $&leak_pa"
  end
  if k = 3
    echo "leak_pa_high_at_0v2 = $&leak_pa"
  end
  if k = 4
    echo "leak_pa_high_at_0v7 = $&leak_pa"
  end
  if k = 5
    echo "leak_pa_high_near_vdd = $&leak_pa"
  end
  if abs(leak) > abs(worst)
    let worst = leak
  end
  let k = k + 1
end
let leak_worst_pa = abs(worst)*1e12
echo "leak_worst_pa = $&leak_worst_pa"

* residual between the plates at the end of the share, worst over vf

save v(xsettle0.c1) v(xsettle0.c2) v(xsettle1.c1) v(xsettle1.c2) v(xsettle2.c1) v(xsettle2.c2) v(xsettle3.c1) v(xsettle3.c2) v(xsettle4.c1) v(xsettle4.c2) v(xsettle5.c1) v(xsettle5.c2) v(xsettle6.c1) v(xsettle6.c2) v(xsettle7.c1) v(xsettle7.c2) v(xsettle8.c1) v(xsettle8.c2) v(xsettle9.c1) v(xsettle9.c2) v(xsettle10.c1) v(xsettle10.c2) v(xsettle11.c1) v(xsettle11.c2)
tran 1n 1u 0 5n
let share_residual_mv = 0
let share_residual_at = 0
let gap = v(xsettle0.c1) - v(xsettle0.c2)
meas tran residual find gap at=0.934u
if abs(residual) > share_residual_mv/1000
  let share_residual_mv = 1000*abs(residual)
  let share_residual_at = 0.15
end
let gap = v(xsettle1.c1) - v(xsettle1.c2)
meas tran residual find gap at=0.934u
if abs(residual) > share_residual_mv/1000
  let share_residual_mv = 1000*abs(residual)
  let share_residual_at = 0.3
end
let gap = v(xsettle2.c1) - v(xsettle2.c2)
meas tran residual find gap at=0.934u
if abs(residual) > share_residual_mv/1000
  let share_residual_mv = 1000*abs(residual)
  let share_residual_at = 0.45
end
let gap = v(xsettle3.c1) - v(xsettle3.c2)
meas tran residual find gap at=0.934u
if abs(residual) > share_residual_mv/1000
  let share_residual_mv = 1000*abs(residual)
  let share_residual_at = 0.5
end
let gap = v(xsettle4.c1) - v(xsettle4.c2)
meas tran residual find gap at=0.934u
if abs(residual) > share_residual_mv/1000
  let share_residual_mv = 1000*abs(residual)
  let share_residual_at = 0.55
end
let gap = v(xsettle5.c1) - v(xsettle5.c2)
meas tran residual find gap at=0.934u
if abs(residual) > share_residual_mv/1000
  let share_residual_mv = 1000*abs(residual)
  let share_residual_at = 0.58
end
let gap = v(xsettle6.c1) - v(xsettle6.c2)
meas tran residual find gap at=0.934u
if abs(residual) > share_residual_mv/1000
  let share_residual_mv = 1000*abs(residual)
  let share_residual_at = 0.61
end
let gap = v(xsettle7.c1) - v(xsettle7.c2)
meas tran residual find gap at=0.934u
if abs(residual) > share_residual_mv/1000
  let share_residual_mv = 1000*abs(residual)
  let share_residual_at = 0.64
end
let gap = v(xsettle8.c1) - v(xsettle8.c2)
meas tran residual find gap at=0.934u
if abs(residual) > share_residual_mv/1000
  let share_residual_mv = 1000*abs(residual)
  let share_residual_at = 0.67
end
let gap = v(xsettle9.c1) - v(xsettle9.c2)
meas tran residual find gap at=0.934u
if abs(residual) > share_residual_mv/1000
  let share_residual_mv = 1000*abs(residual)
  let share_residual_at = 0.7
end
let gap = v(xsettle10.c1) - v(xsettle10.c2)
meas tran residual find gap at=0.934u
if abs(residual) > share_residual_mv/1000
  let share_residual_mv = 1000*abs(residual)
  let share_residual_at = 0.8
end
let gap = v(xsettle11.c1) - v(xsettle11.c2)
meas tran residual find gap at=0.934u
if abs(residual) > share_residual_mv/1000
  let share_residual_mv = 1000*abs(residual)
  let share_residual_at = 0.9
end
echo "share_residual_mv = $&share_residual_mv"
echo "share_residual_at_vdd_fraction = $&share_residual_at"
.endc
.end
