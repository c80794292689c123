mitdrop phase tap delays

.param period=400n
vdd vdd 0 {vdd}
vconn conn_s 0 pulse(0 {vdd} 200n 2n 2n 100n {period})
vp0 p0_s 0 pulse(0 {vdd} {period} 2n 2n {period - 2n} {2*period})
vp1 p1_s 0 pulse(0 {vdd} {2*period} 2n 2n {2*period - 2n} {4*period})
vp2 p2_s 0 pulse(0 {vdd} {4*period} 2n 2n {4*period - 2n} {8*period})
vp3 p3_s 0 pulse(0 {vdd} {8*period} 2n 2n {8*period - 2n} {16*period})
rconn conn_s conn 1k
rp0 p0_s p0 1k
rp1 p1_s p1 1k
rp2 p2_s p2 1k
rp3 p3_s p3 1k
xdut vdd 0 conn p0 p1 p2 p3 conn_d mitdrop_phase
* stand-in for the conn switch gates in the stack
cload conn_d 0 10f

.control
tran 1n 6.4u
let half = v(vdd)[0]/2
let k = 0
let first = 0
let last = 0
while k < 16
  unlet td
  let n = k + 1
  meas tran td trig v(conn) val=$&half rise=$&n targ v(conn_d) val=$&half rise=$&n
  if k = 0
    let first = td
  end
  let last = td
  echo "tap $&k delay_ns = $&td"
  let k = k + 1
end
let span_ns = (last - first)*1e9
let span_clocks = span_ns/62.5
echo "tap_span_ns = $&span_ns"
echo "tap_span_clocks = $&span_clocks"
.endc
.end
