tspc_dff toggle frequency, divide by two with an inverter in the loop as in clk_div
.include benches/behavioural/dmx_conv.spice

.param fdiv = 4e9

vdd vdd 0 {vdd}

vt ts 0 pulse({vdd} 0 20p {min(30p, 0.25/fdiv)} {min(30p, 0.25/fdiv)} {0.5/fdiv - min(30p, 0.25/fdiv)} {1/fdiv})
xt ts tck vdd 0 dmx_conv
xtff tdn tck tq vdd 0 tspc_dff
xtinv tq tdn vdd 0 cmos_inv
ctq tq 0 4f

.control
* highest clock frequency, in 0.25 GHz steps, at which tq runs at exactly half rate
let fmax = 0
let f = 2e9
while f < 12.1e9
  alterparam fdiv = $&f
  reset
  let tstop = 24/f
  tran 0.5p $&tstop 0 0.5p
  let t0 = 8/f
  let n = length(time)
  let qhi = v(tq) gt 0.6
  let ckhi = v(tck) gt 0.6
  let late = time[1,n-1] gt t0
  let qrises = (n-1)*mean(((qhi[1,n-1] - qhi[0,n-2]) gt 0.5)*late)
  let ckrises = (n-1)*mean(((ckhi[1,n-1] - ckhi[0,n-2]) gt 0.5)*late)
  set m_q = "$&qrises"
  set m_ck = "$&ckrises"
  setplot const
  destroy all
  if (abs(2*$m_q - $m_ck) < 1.5) and ($m_ck > 12)
    let fmax = f
  else
    break
  end
  let f = f + 0.25e9
end
let toggle_ghz = fmax/1e9
echo "toggle_ghz = $&toggle_ghz"
.endc
.end
