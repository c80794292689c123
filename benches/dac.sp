mitdrop dac linearity at the major carries

* vectors written by measure/dacseq.tcl (make vectors): rst set bit share
aseq [ rst_d set_d bit_d share_d ] seq
.model seq d_source (input_file="$ROOT/build/benches/dac.vec")
.model bridge dac_bridge (out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
abr [ rst_d set_d bit_d share_d ] [ rst_s set_s bit_s share_s ] bridge
rrst rst_s rst 1k
rset set_s set 1k
rbit bit_s bit 1k
rshare share_s share 1k

vdd vdd 0 {vdd}
xdut vdd 0 rst set bit share vdis mitdrop_dac

* next stage: the stack with conn open and clr on, select 3
xload vdd 0 vdis 0 vdd vdd vdd vdd vdd 0 0 0 0 top mitdrop_stack

.control
tran 20n 768.1u

* conversion k is sampled 8 clocks before its end
let vout = vector(64)
let k = 0
while k < 64
  let ts = (k*192 + 184)*62.5e-9
  unlet vx
  meas tran vx find v(vdis) at=$&ts
  let vout[k] = vx
  let k = k + 1
end

let lsb = (vout[1] - vout[0])/1023
let worst = 0
let i = 1
while i < 32
  let dnl = (vout[2*i + 1] - vout[2*i])/lsb - 1
  if abs(dnl) > abs(worst)
    let worst = dnl
  end
  let i = i + 1
end
let dnl_major_lsb = abs(worst)

* serial dac: v(256)/v(512) = 1 - a with a = c1/(c1 + c2)
let keep = (vout[17] - vout[0])/(vout[33] - vout[0])
let ratio_error_pct = 100*((1 - keep)/keep - 1)
let lsb_mv = lsb*1000
echo "dnl_major_lsb = $&dnl_major_lsb"
echo "dnl_signed_lsb = $&worst"
echo "ratio_error_pct = $&ratio_error_pct"
echo "lsb_mv = $&lsb_mv"
.endc
.end
