stack unit current against node voltage
.lib LIBRARY CORNER

* one unit: upper pfet on the node, lower pfet on mid, each well on its own source
.subckt unit node vss width=0.5 length=0.15
xupper mid mid node node sky130_fd_pr__pfet_01v8 w={width} l={length} nf=1
+ ad={width*0.29} as={width*0.29} pd={2*(width+0.29)} ps={2*(width+0.29)}
xlower vss vss mid mid sky130_fd_pr__pfet_01v8 w={width} l={length} nf=1
+ ad={width*0.29} as={width*0.29} pd={2*(width+0.29)} ps={2*(width+0.29)}
.ends

vnode node 0 0.5
GEOMETRIES

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach temperature 0 27 35 70
  option temp=$temperature
  dc vnode 0.1 1.0 0.005
  wrdata OUTPUT_{$temperature}.txt CURRENTS
end
quit
.endc
.end
