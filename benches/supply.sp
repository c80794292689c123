mitdrop whole circuit over one step at 1.62 V and at 1.98 V

.include $ROOT/spice/mitdrop_core.spice
.include $ROOT/benches/step_circuit.inc

* one die at both ends of the supply range: the same select (5, crossings near 140 and 90 us
* at tt), and r at each supply so that r times vdd agrees within one lsb (464 x 1.62 V and
* 380 x 1.98 V, 0.7 mV apart)
alogic [ det_d_low run_d_d_low det_d_high run_d_d_high ]
+ [ rst_d_low set_d_low bit_d_low share_d_low swap_d_low clr_d_low conn_d_low run_d_low ph8_d_low ph7_d_low ph6_d_low ph5_d_low ph4_d_low ph3_d_low ph2_d_low ph1_d_low ph0_d_low
+ leg7_d_low leg6_d_low leg5_d_low leg4_d_low leg3_d_low leg2_d_low leg1_d_low leg0_d_low finished_d_low
+ rst_d_high set_d_high bit_d_high share_d_high swap_d_high clr_d_high conn_d_high run_d_high ph8_d_high ph7_d_high ph6_d_high ph5_d_high ph4_d_high ph3_d_high ph2_d_high ph1_d_high ph0_d_high
+ leg7_d_high leg6_d_high leg5_d_high leg4_d_high leg3_d_high leg2_d_high leg1_d_high leg0_d_high finished_d_high ] logic
.model logic d_cosim simulation="ivlng" irreversible=1 delay=200n
+ sim_args=["$ROOT/build/cosim/mitdrop_cosim_pair.vvp" "+r_low=464" "+r_high=380" "+sel_low=5" "+sel_high=5"]

* default tolerances as in the step bench: at femtoampere and nanovolt tolerances the two
* circuits had done three discharges in 25 CPU-minutes, so the node bench carries the
* converged ratio and this bench the counts

vdd_low vdd_low 0 {0.9*vdd}
vdd_high vdd_high 0 {1.1*vdd}
xlow vdd_low det_d_low run_d_d_low rst_d_low set_d_low bit_d_low share_d_low swap_d_low clr_d_low conn_d_low
+ run_d_low ph8_d_low ph7_d_low ph6_d_low ph5_d_low ph4_d_low ph3_d_low ph2_d_low ph1_d_low ph0_d_low leg7_d_low leg6_d_low leg5_d_low leg4_d_low
+ leg3_d_low leg2_d_low leg1_d_low leg0_d_low finished_d_low finished_low
+ mitdrop_bench_circuit level={0.9*vdd}
xhigh vdd_high det_d_high run_d_d_high rst_d_high set_d_high bit_d_high share_d_high swap_d_high clr_d_high conn_d_high
+ run_d_high ph8_d_high ph7_d_high ph6_d_high ph5_d_high ph4_d_high ph3_d_high ph2_d_high ph1_d_high ph0_d_high leg7_d_high leg6_d_high leg5_d_high leg4_d_high
+ leg3_d_high leg2_d_high leg1_d_high leg0_d_high finished_d_high finished_high
+ mitdrop_bench_circuit level={1.1*vdd}

* bench only: both steps done
bdone done 0 v = min(v(finished_low), v(finished_high))

.control
stop when v(done) > 0.9
tran 62.5n 60m

* the two circuits measured as in the step bench
let half = v(vdd_low)[0]/2
let dv = v(xlow.xcore.node) - v(xlow.xcore.vth)
let tend = time[length(time) - 1]
let k = 1
let going = 1
while going
  let tc = -1
  meas tran tc when v(xlow.conn)=$&half rise=$&k td=1u
  if tc < 0
    let going = 0
  else
    let tx = -1
    meas tran tx when dv=0 fall=1 td=$&tc
    let trun = -1
    meas tran trun when v(xlow.run)=$&half rise=$&k td=1u
    let tcd = -1
    meas tran tcd when v(xlow.run_delayed)=$&half rise=$&k td=1u
    let delay = tcd - trun
    let ahead = (time gt tc - 200n) * (time lt tc)
    let behind = (time gt tc) * (time lt tc + 200n)
    let g = vecmax(v(xlow.xcore.node)*behind)/vecmax(v(xlow.xcore.xdac.c1)*ahead)
    let q = -1
    meas tran q integ i(vdd_low) from=0 to=$&tc
    let q = -q
    echo "tconn_low = $&tc"
    echo "tcross_low = $&tx"
    echo "tap_delay_low = $&delay"
    echo "gain_low = $&g"
    echo "charge_low = $&q"
    let k = k + 1
  end
end
let qend = -1
meas tran qend integ i(vdd_low) from=0 to=$&tend
let qend = -qend
echo "charge_end_low = $&qend"
echo "time_end_low = $&tend"

let half = v(vdd_high)[0]/2
let dv = v(xhigh.xcore.node) - v(xhigh.xcore.vth)
let tend = time[length(time) - 1]
let k = 1
let going = 1
while going
  let tc = -1
  meas tran tc when v(xhigh.conn)=$&half rise=$&k td=1u
  if tc < 0
    let going = 0
  else
    let tx = -1
    meas tran tx when dv=0 fall=1 td=$&tc
    let trun = -1
    meas tran trun when v(xhigh.run)=$&half rise=$&k td=1u
    let tcd = -1
    meas tran tcd when v(xhigh.run_delayed)=$&half rise=$&k td=1u
    let delay = tcd - trun
    let ahead = (time gt tc - 200n) * (time lt tc)
    let behind = (time gt tc) * (time lt tc + 200n)
    let g = vecmax(v(xhigh.xcore.node)*behind)/vecmax(v(xhigh.xcore.xdac.c1)*ahead)
    let q = -1
    meas tran q integ i(vdd_high) from=0 to=$&tc
    let q = -q
    echo "tconn_high = $&tc"
    echo "tcross_high = $&tx"
    echo "tap_delay_high = $&delay"
    echo "gain_high = $&g"
    echo "charge_high = $&q"
    let k = k + 1
  end
end
let qend = -1
meas tran qend integ i(vdd_high) from=0 to=$&tend
let qend = -qend
echo "charge_end_high = $&qend"
echo "time_end_high = $&tend"
rusage all
.endc
.end
