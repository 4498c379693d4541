* ==============================================================================
* flop_supply.sp  --  Lowest working supply of the sequencer's flip-flop
* ==============================================================================

* ------------------------------------------------------------------------------
* Divide-by-two at 50 MHz, supply stepped from 0.35 to 0.65 V
* ------------------------------------------------------------------------------
.param vs=1.0
vsup   vsup  0  {vs}
vclk   clksrc 0 pulse(0 {vs} 10n 200p 200p 9.8n 20n)
vrst   rstsrc 0 pwl(0 0 90n 0 90.2n {vs})
* kit buffers shape the edges as the sequencer clock gate would
xbclk  clk   clksrc vsup 0 sg13g2_buf_1
xbrst  rstb  rstsrc vsup 0 sg13g2_buf_1
xff    q     clk d rstb vsup 0 sg13g2_dfrbpq_1
xinv   d     q vsup 0 sg13g2_inv_1
xload  qn    q vsup 0 sg13g2_inv_1
.option klu

* bad: 1 not held in reset, 10 no high level, 100 no low level
.control
save v(q) v(clk) v(rstb)
let supplies = vector(31)*0.01 + 0.35
let n = 0
while n < 31
  let v = supplies[n]
  alterparam vs = $&v
  reset
  tran 0.1n 420n 0 0.1n
  let hi = 0.9*v
  let lo = 0.1*v
  let half = v/2
  meas tran qrst max v(q) from=5n to=88n
  meas tran qmax max v(q) from=100n to=420n
  meas tran qmin min v(q) from=150n to=420n
  let tr1 = 0
  let tr8 = 0
  let tr9 = 0
  meas tran tr8 when v(q)=$&half rise=8
  meas tran tr9 when v(q)=$&half rise=9
  meas tran tr1 when v(q)=$&half rise=1
  let bad = 0
  if qrst > lo
    let bad = 1
  end
  if qmax < hi
    let bad = bad + 10
  end
  if qmin > lo
    let bad = bad + 100
  end
  let dly = 1e9*(tr1 - 110n)
  let span = 1e9*(tr8 - tr1)
  echo "vs $&v qrst $&qrst bad $&bad delay_ns $&dly span_ns $&span"
  destroy all
  let n = n + 1
end
.endc
.end
