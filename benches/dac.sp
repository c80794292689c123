mitdrop dac linearity at the major carries in both roles

* vectors written by measure/dacseq.tcl (make vectors): rst set bit share swap
aseq [ rst_d set_d bit_d share_d swap_d ] seq
.model seq d_source (input_file="$ROOT/build/benches/dac.vec")
.model bridge dac_bridge (out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
abr [ rst_d set_d bit_d share_d swap_d ] [ rst_s set_s bit_s share_s swap_s ] bridge
rrst rst_s rst 1k
rset set_s set 1k
rbit bit_s bit 1k
rshare share_s share 1k
rswap swap_s swap 1k
rconn conn 0 1k

vdd vdd 0 {vdd}
.option bypass=1
xdac vdd 0 rst set bit share swap conn node mitdrop_dac

* next stage: the stack cleared with legs 0 to 3 on, and the detector on the node
xstack vdd 0 node vdd vdd vdd vdd vdd 0 0 0 0 pbias mitdrop_stack
xdetector vdd 0 node vth pbias det mitdrop_detector
xdivider vdd 0 vth mitdrop_divider
xbias vdd 0 pbias mitdrop_bias

.control
save v(xdac.c1) v(xdac.c2)
tran 20n 352u 0 1u
rusage time

* each role converts 0, 1023, then c - 1 and c for every multiple of 128
let count = 16
let carries = 7
let vout = vector(2*count)
let k = 0
while k < 2*count
  let ts = (k*176 + 175.8)*62.5e-9
  unlet sample
  if k < count
    meas tran sample find v(xdac.c2) at=$&ts
  else
    meas tran sample find v(xdac.c1) at=$&ts
  end
  let vout[k] = sample
  let k = k + 1
end

* serial dac: v(256)/v(512) above v(0) is 1 - a with a = cs/(cs + ca)
let worst = vector(2)*0
let ratio = vector(2)*0
let lsb = vector(2)*0
let role = 0
while role < 2
  let base = role*count
  let lsb[role] = (vout[base + 1] - vout[base])/1023
  let i = 1
  while i <= carries
    let dnl = (vout[base + 2*i + 1] - vout[base + 2*i])/lsb[role] - 1
    if abs(dnl) > abs(worst[role])
      let worst[role] = dnl
    end
    let i = i + 1
  end
  let keep = (vout[base + 5] - vout[base])/(vout[base + 9] - vout[base])
  let ratio[role] = 100*((1 - keep)/keep - 1)
  let role = role + 1
end

let dnl_major_lsb_c2 = abs(worst[0])
let dnl_major_lsb_c1 = abs(worst[1])
let dnl_major_lsb = max(dnl_major_lsb_c1, dnl_major_lsb_c2)
let dnl_signed_lsb_c2 = worst[0]
let dnl_signed_lsb_c1 = worst[1]
let ratio_error_pct_c2 = ratio[0]
let ratio_error_pct_c1 = ratio[1]
let lsb_mv = 500*(lsb[0] + lsb[1])
echo "dnl_major_lsb = $&dnl_major_lsb"
echo "dnl_major_lsb_c1 = $&dnl_major_lsb_c1"
echo "dnl_major_lsb_c2 = $&dnl_major_lsb_c2"
echo "dnl_signed_lsb_c1 = $&dnl_signed_lsb_c1"
echo "dnl_signed_lsb_c2 = $&dnl_signed_lsb_c2"
echo "ratio_error_pct_c1 = $&ratio_error_pct_c1"
echo "ratio_error_pct_c2 = $&ratio_error_pct_c2"
echo "lsb_mv = $&lsb_mv"
.endc
.end
