mitdrop whole circuit over one search step

.include $ROOT/spice/mitdrop_core.spice
.include $ROOT/benches/step_circuit.inc

* logic with its own 16 MHz clock; a first discharge at the widest select picks the select
* that puts the crossing between 200 and 400 us, and a step of more than 200000 clocks
* (12.5 ms, about three times the longest at typical) is not simulated, which bounds the run time
alogic [ det_d run_d_d ] [ rst_d set_d bit_d share_d swap_d clr_d conn_d run_d ph8_d ph7_d ph6_d ph5_d ph4_d ph3_d ph2_d ph1_d ph0_d
+ leg7_d leg6_d leg5_d leg4_d leg3_d leg2_d leg1_d leg0_d finished_d ] logic
.model logic d_cosim simulation="ivlng" irreversible=1 delay=200n
+ sim_args=["$ROOT/build/cosim/mitdrop_cosim.vvp" "+r=380" "+group_log2=0" "+target_count=3200" "+clock_limit=200000"]

vdd vdd 0 {vdd}
xdut vdd det_d run_d_d rst_d set_d bit_d share_d swap_d clr_d conn_d run_d ph8_d ph7_d ph6_d ph5_d ph4_d ph3_d ph2_d ph1_d ph0_d
+ leg7_d leg6_d leg5_d leg4_d leg3_d leg2_d leg1_d leg0_d finished_d finished
+ mitdrop_bench_circuit level={vdd}

.control
stop when v(finished) > 0.9
tran 62.5n 60m

* per discharge: conn, the tap delay of the legs' start, threshold crossing, charge sharing and supply charge;
* times reach meas as six-digit text, so the gain and the tap delay are taken from vectors,
* and a failed meas keeps its old value, so each starts from -1
let half = v(vdd)[0]/2
let dv = v(xdut.xcore.node) - v(xdut.xcore.vth)
let tend = time[length(time) - 1]
let k = 1
let going = 1
while going
  let tc = -1
  meas tran tc when v(xdut.conn)=$&half rise=$&k td=1u
  if tc < 0
    let going = 0
  else
    let tx = -1
    meas tran tx when dv=0 fall=1 td=$&tc
    let trun = -1
    meas tran trun when v(xdut.run)=$&half rise=$&k td=1u
    let tcd = -1
    meas tran tcd when v(xdut.run_delayed)=$&half rise=$&k td=1u
    let delay = tcd - trun
    let ahead = (time gt tc - 200n) * (time lt tc)
    let behind = (time gt tc) * (time lt tc + 200n)
    let g = vecmax(v(xdut.xcore.node)*behind)/vecmax(v(xdut.xcore.xdac.c1)*ahead)
    let q = -1
    meas tran q integ i(vdd) from=0 to=$&tc
    let q = -q
    echo "tconn = $&tc"
    echo "tcross = $&tx"
    echo "tap_delay = $&delay"
    echo "gain = $&g"
    echo "charge = $&q"
    let k = k + 1
  end
end
let qend = -1
meas tran qend integ i(vdd) from=0 to=$&tend
let qend = -qend
echo "charge_end = $&qend"
echo "time_end = $&tend"
rusage all
.endc
.end
