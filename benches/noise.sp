* detector noise at the threshold, an estimate from .noise

vsup vdd 0 {vdd}
vdet vdd vdd_det 0
vdiv vdd vdd_div 0

xbias vdd 0 pbias mitdrop_bias
xdiv vdd_div 0 vth mitdrop_divider
xdut vdd_det 0 inp vth pbias det mitdrop_detector

* the node, held where det crosses half the supply
vin inp 0 0.18 ac 1

* the simulation temperature, for the divider check
btemp celsius 0 v = temper

* logic input on det
xloadp detb det vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn detb det 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

.control
op
let idet_ua = i(vdet)*1e6
let half = v(vdd)/2
let low = v(vth) - 0.02
let high = v(vth) + 0.02
* thermal noise of the divider at vth, for the check below
let rth = v(vth)*(v(vdd) - v(vth))/(v(vdd)*i(vdiv))
let density = sqrt(4*1.380649e-23*(v(celsius) + 273.15)*rth)
set vth = "$&v(vth)"
set idet_ua = "$&idet_ua"
set half = "$&half"
set low = "$&low"
set high = "$&high"
set divider_density = "$&density"

if $idet_ua < 0.2
  echo "error: the bias did not start"
else
  * trip point, coarse then fine
  dc vin $low $high 100u
  meas dc coarse when v(det)=$half rise=1
  let low = coarse - 200u
  let high = coarse + 200u
  set low = "$&low"
  set high = "$&high"
  dc vin $low $high 0.1u
  meas dc trip when v(det)=$half rise=1
  set trip = "$&trip"
  alter vin dc = $trip

  * gain and bandwidth at the trip point
  op
  set det_v = "$&v(det)"
  ac dec 200 0.1 1g
  let gain = abs(v(det))
  meas ac gain0 find gain at=0.1
  let corner = gain0/sqrt(2)
  meas ac bandwidth when gain=$&corner fall=1
  let gain_db = 20*log10(gain0)
  set gain_db = "$&gain_db"
  set bandwidth = "$&bandwidth"

  * input-referred noise from 1 Hz and from 100 Hz to the bandwidth
  * the integral needs 1000 points a decade to settle within 0.1%, and reads 1.5% low at 50
  noise v(det) vin dec 1000 1 $bandwidth
  let noise_1hz_uv = inoise_total*1e6
  set noise_1hz_uv = "$&noise_1hz_uv"
  noise v(det) vin dec 1000 100 $bandwidth
  let noise_100hz_uv = inoise_total*1e6
  set noise_100hz_uv = "$&noise_100hz_uv"

  * the poly resistors must make thermal noise, or the estimate misses the divider
  noise v(vth) vin lin 2 1 2
  setplot previous
  let divider_ratio = onoise_spectrum[0]/$divider_density
  set divider_ratio = "$&divider_ratio"

  let offset_mv = 1000*($trip - $vth)
  let bandwidth_khz = $bandwidth/1000
  echo "vth_v = $vth"
  echo "trip_offset_mv = $&offset_mv"
  echo "det_v = $det_v"
  echo "idet_ua = $idet_ua"
  echo "gain_db = $gain_db"
  echo "bandwidth_khz = $&bandwidth_khz"
  echo "divider_noise_ratio = $divider_ratio"
  echo "noise_1hz_uv = $noise_1hz_uv"
  echo "noise_100hz_uv = $noise_100hz_uv"
end
.endc

.end
