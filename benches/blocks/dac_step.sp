DAC step settling at the replica output
.include $ROOT/netlist/frontend.spice

Vdd vdd 0 {vdd}

* Dark photodiode
Cpd pd 0 2p
Rpd pd in 100

* Bias and threshold currents
Iibias vdd ibias 20u
Ribias vdd ibias 100meg
Iith vdd ith 7.9u
Rith vdd ith 100meg

* Step the code from 31 to 32 at 20 ns, the largest carry
Vrise rise 0 pulse(0 {vdd} 20n 100p 100p 1u 2u)
Vfall fall 0 pulse({vdd} 0 20n 100p 100p 1u 2u)
Rcode5 rise code5 100
Rcode4 fall code4 100
Rcode3 fall code3 100
Rcode2 fall code2 100
Rcode1 fall code1 100
Rcode0 fall code0 100
Rbusy 0 busy 100
Rrange 0 range 100

xfrontend in ith ibias busy code5 code4 code3 code2 code1 code0 range out ref_out nbias vdd 0 frontend

* Stand-in for the la_input load, to be replaced by la_input
Cload_out out 0 40f
Cload_ref_out ref_out 0 40f

.control
save out ref_out
tran 20p 100n

* Band of 0.25 LSB, referred to the output through the replica transimpedance
meas tran before avg v(ref_out) from=15n to=19n
meas tran after avg v(ref_out) from=90n to=100n
let band = abs(after - before) / 4
let t = time
let deviation = abs(v(ref_out) - after)
let count = length(t)
let settle_ns = 0
let i = count - 1
while i > 0
  if deviation[i] > band
    let settle_ns = (t[i] - 20e-9) * 1e9
    break
  end
  let i = i - 1
end
let step_mv = (after - before) * 1000
print step_mv settle_ns
.endc

.end
