mitdrop phase tap delays

* at the default reltol one 1 ns step carried an edge through the whole fine line at ff, so
* the deck runs at 1e-4
.option reltol=1e-4

vdd vdd 0 {vdd}

* run through the core's input driver; one rising edge a run
vin in_s 0 pwl(0 0 2n 0 2.2n {vdd})
rin in_s in_r 1k
xdin vdd 0 in_r in mitdrop_core_drive

* selects are static in every run, so they skip the core's drivers
vph0 ph0_s 0 0
vph1 ph1_s 0 0
vph2 ph2_s 0 0
vph3 ph3_s 0 0
vph4 ph4_s 0 0
vph5 ph5_s 0 0
vph6 ph6_s 0 0
vph7 ph7_s 0 0
vph8 ph8_s 0 0
rph0 ph0_s ph0 1k
rph1 ph1_s ph1 1k
rph2 ph2_s ph2 1k
rph3 ph3_s ph3 1k
rph4 ph4_s ph4 1k
rph5 ph5_s ph5 1k
rph6 ph6_s ph6 1k
rph7 ph7_s ph7 1k
rph8 ph8_s ph8 1k

xdut vdd 0 in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 out mitdrop_phase

* leg enables and the logic's driver
xleg0 vdd 0 vdd out leg0 mitdrop_core_and
xleg1 vdd 0 vdd out leg1 mitdrop_core_and
xleg2 vdd 0 vdd out leg2 mitdrop_core_and
xleg3 vdd 0 vdd out leg3 mitdrop_core_and
xleg4 vdd 0 vdd out leg4 mitdrop_core_and
xleg5 vdd 0 vdd out leg5 mitdrop_core_and
xleg6 vdd 0 vdd out leg6 mitdrop_core_and
xleg7 vdd 0 vdd out leg7 mitdrop_core_and
xdout vdd 0 out out_logic mitdrop_core_drive

.include $ROOT/spice/mitdrop_core.spice

.control
set num_threads=1
save v(in) v(out)

* vectors made after a tran vanish with its plot, so every vector kept across runs is made here
let supply = @vdd[dc]
let half = supply/2
let high = 0.9*supply
let period = 62.5e-9
let groups = 24
let taps = 16*groups
let codes = vector(64)*0
let delays = vector(512)*0 - 1
let queued = vector(512)*0
let n = 0
let i = 0

* a run for every tap would take about ten CPU-minutes, so the runs sample the first tap of
* every third group of sixteen, the last tap, and then three taps either side of one and of
* two clocks with the group boundary nearest to each
let g = 0
while g < groups
  let codes[n] = 16*g
  let queued[16*g] = 1
  let n = n + 1
  let g = g + 3
end
let codes[n] = taps - 1
let queued[taps - 1] = 1
let n = n + 1
let first_pass = n

stop when v(out) > $&high
while i < n
  let code = codes[i]
  let b = 0
  let weight = 1
  while b < 9
    let level = supply*(floor(code/weight) - 2*floor(code/(2*weight)))
    alter vph$&b dc = $&level
    let weight = 2*weight
    let b = b + 1
  end
  tran 20p 2u 0 1n
  meas tran td trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
  let delays[code] = td
  unlet td
  let i = i + 1

  if i = first_pass
    let multiple = 1
    while multiple <= 2
      let target = multiple*period
      let below = 0
      let above = -1
      let k = 0
      while k < taps
        if delays[k] >= 0
          if delays[k] < target
            let below = k
          else
            if above < 0
              let above = k
            end
          end
        end
        let k = k + 1
      end
      if above > 0
        let centre = floor(below + (above - below)*(target - delays[below])/(delays[above] - delays[below]) + 0.5)
        let boundary = 16*floor(centre/16 + 0.5)
        let picks = vector(9)
        let k = 0
        while k < 7
          let picks[k] = centre - 3 + k
          let k = k + 1
        end
        let picks[7] = boundary - 1
        let picks[8] = boundary
        let k = 0
        while k < 9
          let code = picks[k]
          if code > 0
            if code < taps - 1
              if queued[code] = 0
                let queued[code] = 1
                let codes[n] = code
                let n = n + 1
              end
            end
          end
          let k = k + 1
        end
      end
      let multiple = multiple + 1
    end
  end
end

* last code, past the last tap, with a falling edge after the rising one
delete all
let fall_at = delays[taps - 1] + 30e-9
let fall_end = fall_at + 0.2e-9
let stop_at = fall_at + 1.5*delays[taps - 1] + 20e-9
alter @vin[pwl] = [ 0 0 2e-9 0 2.2e-9 $&supply $&fall_at $&supply $&fall_end 0 ]
let b = 0
while b < 9
  alter vph$&b dc = $&supply
  let b = b + 1
end
tran 20p $&stop_at 0 1n
meas tran past trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran fall trig v(in) val=$&half fall=1 targ v(out) val=$&half fall=1

* sampled taps in code order, against the line through the first and the last
let first = delays[0]
let last = delays[taps - 1]
let span = last - first
let mean = span/(taps - 1)
let sampled = 0
let falling_steps = 0
let deviation = 0
let previous = first
let taps_t = -1
let taps_2t = -1
let k = 0
while k < taps
  if delays[k] >= 0
    let sampled = sampled + 1
    if k > 0
      if delays[k] <= previous
        let falling_steps = falling_steps + 1
      end
    end
    let previous = delays[k]
    let offset = abs(delays[k] - first - k*mean)/mean
    if offset > deviation
      let deviation = offset
    end
    if taps_t < 0
      if delays[k] >= period
        let taps_t = k
      end
    end
    if taps_2t < 0
      if delays[k] >= 2*period
        let taps_2t = k
      end
    end
  end
  let k = k + 1
end

let k = 0
while k < taps
  if delays[k] >= 0
    let ns = delays[k]*1e9
    echo "tap $&k: $&ns ns"
  end
  let k = k + 1
end

let insertion_ns = first*1e9
let tap_mean_ps = mean*1e12
let taps_per_clock = period/mean
let tap_span_clocks = span/period
let deviation_taps = deviation
let past_last_ns = (past - last)*1e9
let fall_last_ns = fall*1e9
echo "taps_sampled = $&sampled"
echo "insertion_ns = $&insertion_ns"
echo "tap_mean_ps = $&tap_mean_ps"
echo "taps_per_clock = $&taps_per_clock"
echo "tap_span_clocks = $&tap_span_clocks"
echo "deviation_taps = $&deviation_taps"
echo "falling_steps = $&falling_steps"
echo "past_last_ns = $&past_last_ns"
echo "fall_last_ns = $&fall_last_ns"

* a crossing counts only where the tap before it was run too
if taps_t > 0
  if delays[taps_t - 1] >= 0
    echo "taps_t = $&taps_t"
  end
end
if taps_2t > 0
  if delays[taps_2t - 1] >= 0
    echo "taps_2t = $&taps_2t"
  end
else
  echo "the line ends before two clocks"
end
.endc
.end
