* Ortiva comparator input offset, driven by the last limiter stage

* Tighten the tolerances, because at the defaults a decision on a few mV follows numerical noise
.option reltol=1e-5 vntol=1e-9 abstol=1e-14

vsupply vdd 0 {vdd}

* Bias current, 100 MOhm across
ibias_source vdd ibias 20u
rbias_shunt vdd ibias 100meg
xbias ibias vb pbias nbias vdd 0 bias

* Common mode of a la_stage output: a balanced stage with its inputs on one output
xcommon common common common common_n nbias vdd 0 la_stage

* Last limiter stage, its input ramped from -15 to +15 mV about that common
* mode through 100 Ohm, 0.2 mV a clock cycle
vramp ramp 0 PWL(0 -15m 1u -15m 16u 15m)
bdrive_p drive_p 0 V = v(common) + v(ramp) / 2
bdrive_n drive_n 0 V = v(common) - v(ramp) / 2
rdrive_p drive_p stage_p 100
rdrive_n drive_n stage_n 100
xstage stage_p stage_n limit_p limit_n nbias vdd 0 la_stage

* Comparator and buffer on the stage, as in the limiter
xcomparator limit_p limit_n clk busy decision vdd 0 strongarm
xbuffer limit_p limit_n data nbias vdd 0 out_buffer
cwire_out_p limit_p 0 5f
cwire_out_n limit_n 0 5f
cdata data 0 50f
cdecision decision 0 5f

* Clock at 10 MHz through 50 Ohm, falling at 50 ns + k 100 ns; busy high through 100 Ohm
vclock clock_drive 0 PULSE({vdd} 0 50n 1n 1n 49n 100n)
rclock clock_drive clk 50
vbusy busy_drive 0 {vdd}
rbusy busy_drive busy 100

.control
set num_threads=1
save clk decision limit_p limit_n
tran 1n 16.2u
let input_difference = v(limit_p) - v(limit_n)

* Find the first evaluation that decides high once the ramp is under way
meas tran decision_rise when v(decision)=0.9 rise=1 td=1u
let cycle = floor((decision_rise - 50n) / 100n)
let evaluation = 50n + cycle * 100n
let before_high = evaluation - 2n
let before_low = evaluation - 102n

* Take the input difference just ahead of that edge and of the one before
meas tran input_high find input_difference at=$&before_high
meas tran input_low find input_difference at=$&before_low
meas tran decision_low find v(decision) at=$&evaluation
let offset_mv = abs(input_high + input_low) / 2 * 1e3
let step_mv = (input_high - input_low) * 1e3
echo "strongarm_offset: decided high at $&decision_rise s, input $&input_low V then $&input_high V"
if decision_low lt 0.9
  print offset_mv
end
print step_mv
.endc
.end
