* bias start-up from a supply ramp, with detector and divider

.param tramp=10u
.param vtop={vdd}

vsup vdd 0 pwl(0 0 {tramp} {vtop})

* separate supply pins so each block's current is read alone
vbias vdd vdd_bias 0
vdet vdd vdd_det 0
vdiv vdd vdd_div 0

xbias vdd_bias 0 pbias mitdrop_bias
xdiv vdd_div 0 vth mitdrop_divider
xdut vdd_det 0 inp vth pbias det mitdrop_detector

* stack side held cleared, so the detector draws its tail current alone
rclear inp 0 20k
cnode inp 0 2p

xloadp detb det vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn detb det 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

.control
* a bias that never started leaves a final current near zero, which the 10% band would pass,
* so each ramp first checks that the detector draws at least 0.2 uA at the end

* 10 us ramp to the corner supply
tran 10n 40u uic
linearize i(vdet) i(vbias) i(vdiv) v(xbias.start)
let idet = i(vdet)
let n = length(idet)
let ifinal = mean(idet[n-101,n-1])
if ifinal < 0.2e-6
  echo "error: the bias did not start on the 10 us ramp"
else
  let t_on_us = vecmax((abs(idet - ifinal) gt 0.1*ifinal)*time)*1e6
  let idet_ua = ifinal*1e6
  let ibias_ua = mean(i(vbias)[n-101,n-1])*1e6
  let idiv_ua = mean(i(vdiv)[n-101,n-1])*1e6
  let idle_ua = idet_ua + ibias_ua + idiv_ua
  echo "t_on_us = $&t_on_us"
  echo "idle_ua = $&idle_ua"
  echo "idet_ua = $&idet_ua"
  echo "ibias_ua = $&ibias_ua"
  echo "idiv_ua = $&idiv_ua"
end
let start_mv = 1000*mean(v(xbias.start)[n-101,n-1])
echo "start_mv = $&start_mv"

* slow ramps
alterparam tramp=1m
reset
tran 100n 1.04m uic
linearize i(vdet)
let idet = i(vdet)
let n = length(idet)
let ifinal = mean(idet[n-101,n-1])
if ifinal < 0.2e-6
  echo "error: the bias did not start on the 1 ms ramp"
else
  let t_on_1ms_us = vecmax((abs(idet - ifinal) gt 0.1*ifinal)*time)*1e6
  echo "t_on_1ms_us = $&t_on_1ms_us"
end

alterparam tramp=100m
reset
tran 10u 104m uic
linearize i(vdet)
let idet = i(vdet)
let n = length(idet)
let ifinal = mean(idet[n-101,n-1])
if ifinal < 0.2e-6
  echo "error: the bias did not start on the 100 ms ramp"
else
  let t_on_100ms_us = vecmax((abs(idet - ifinal) gt 0.1*ifinal)*time)*1e6
  echo "t_on_100ms_us = $&t_on_100ms_us"
end

* ramp that stops at the low end of the supply range
alterparam tramp=10u
alterparam vtop=1.62
reset
tran 10n 40u uic
linearize i(vdet)
let idet = i(vdet)
let n = length(idet)
let ifinal = mean(idet[n-101,n-1])
if ifinal < 0.2e-6
  echo "error: the bias did not start on the ramp to 1.62 V"
else
  let t_on_low_us = vecmax((abs(idet - ifinal) gt 0.1*ifinal)*time)*1e6
  echo "t_on_low_us = $&t_on_low_us"
end
.endc

.end
