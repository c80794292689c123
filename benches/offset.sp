* detector offset and rise from a cleared input

.param vstep=0.07
.param span=0.02

* supply from zero, so the bias starts as it does at power-up
vsup vdd 0 pwl(0 0 10u {vdd})

xbias vdd 0 pbias mitdrop_bias
xdiv vdd 0 vth mitdrop_divider
xdut vdd 0 inpdut vth pbias det mitdrop_detector
vprobe inp inpdut 0

* input relative to the divider output: cleared, stepped to vth + vstep at 25 us, then down
* and up through vth at 1 mV/us, the discharge rate at tt
venable enable 0 pwl(0 0 25u 0 25.01u 1)
voffset offset 0 pwl(0 0 25u 0 25.01u {vstep} 35u {vstep} 40u {span} 80u {-span} 120u {span})
bsource source 0 v = v(enable)*(v(vth) + v(offset))

* stack side of the conn switch: its on resistance and the discharge capacitor
rsource source inp 20k
cnode inp 0 2p

* logic input on det
xloadp detb det vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn detb det 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

.control
tran 20n 122u uic
let half = v(vdd)[length(time) - 1]/2

* step from a cleared input
meas tran cleared find v(det) at=24u
meas tran toggled find v(det) at=34u
meas tran trise when v(det)=$&half rise=1 td=24u
meas tran inpbefore find v(inp) at=24.9u
meas tran inpafter find v(inp) at=30u
meas tran charge integ i(vprobe) from=24.9u to=30u
meas tran vthbefore find v(vth) at=24.9u
meas tran vthhigh max v(vth) from=25u to=30u
meas tran vthlow min v(vth) from=25u to=30u

* trip points on the slow ramps
meas tran tdown when v(det)=$&half fall=1 td=36u
meas tran tup when v(det)=$&half rise=1 td=$&tdown
meas tran pdown find v(inp) at=$&tdown
meas tran mdown find v(vth) at=$&tdown
meas tran pup find v(inp) at=$&tup
meas tran mup find v(vth) at=$&tup
meas tran vthtriphigh max v(vth) from=$&tdown to=$&tup
meas tran vthtriplow min v(vth) from=$&tdown to=$&tup

* skew is half the gap between the two trips; it must stay small against the span
if cleared > half
  echo "error: det is high on a cleared input"
else
  if toggled < half
    echo "error: det did not rise after the step"
  else
    let vos_mv = 500*(pdown - mdown + pup - mup)
    let skew_mv = 500*(pup - mup - pdown + mdown)
    let t_rise_us = (trise - 25e-6)*1e6
    let cin_ff = 1e15*charge/(inpafter - inpbefore)
    let kick_mv = 1000*max(vthhigh - vthbefore, vthbefore - vthlow)
    let trip_kick_mv = 1000*max(vthtriphigh - mdown, mdown - vthtriplow)
    echo "vos_mv = $&vos_mv"
    echo "skew_mv = $&skew_mv"
    echo "t_rise_us = $&t_rise_us"
    echo "cin_ff = $&cin_ff"
    echo "kick_mv = $&kick_mv"
    echo "trip_kick_mv = $&trip_kick_mv"
  end
end
.endc

.end
