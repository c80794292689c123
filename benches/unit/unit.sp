stack unit current against node voltage
.lib LIBRARY CORNER
.option gmin=1e-15

* one diode-connected pfet with its well on its source; the unit's two equal devices have no
* body effect, so the unit at V carries the current of one device at V/2
.subckt device top bottom width=0.5 length=0.15
xdevice bottom bottom top top sky130_fd_pr__pfet_01v8 w={width} l={length} nf=1
+ ad={width*0.29} as={width*0.29} pd={2*(width+0.29)} ps={2*(width+0.29)}
.ends

vhalf half 0 0.25
GEOMETRIES

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach temperature 0 27 35 70
  option temp=$temperature
  dc vhalf 0.05 0.5 0.0025
  wrdata OUTPUT_{$temperature}.txt CURRENTS
end
quit
.endc
.end
