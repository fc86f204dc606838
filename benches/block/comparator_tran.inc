vsupply vdd 0 {vdd}
iptat pbp 0 {iptat}
iflat pbf 0 {iflat}
vrefsource vrefs 0 0.5
* the tap steps from the start state to its hold level at 1 us and to its final level at 40 us.
* a step, because a ramp through the trip stopped the run at the crossing ('timestep too small'
* at ss and 0 C)
vtap taps 0 dc {tap_start} pwl(0 {tap_start} 1u {tap_start} 1.01u {tap_hold} 40u {tap_hold} 40.01u {tap_final})
.include $ROOT/benches/block/comparator_circuit.inc

.control
set num_threads=1
* 1 tohm at every node: without a shunt the run found no pivot at the nand stack's middle node,
* and 100 gohm moved the decision at 0.3 mV overdrive by 5%
option reltol=1e-4 method=gear rshunt=1e12
option gminsteps=0 srcsteps=0
optran 1 0 0 0 1u 0
save v(comp) i(vcmpmeter) i(vdacmeter)
tran 0.05u 80u

* held state
meas tran comp_before find v(comp) at=39.9u
meas tran icmp avg i(vcmpmeter) from=30u to=40u
meas tran idac avg i(vdacmeter) from=30u to=40u
let comp_before_v = comp_before
let idd_comparator_ua = icmp*1e6
let idd_dac_ua = idac*1e6
echo "comp_before_v = $&comp_before_v"
echo "idd_comparator_ua = $&idd_comparator_ua"
echo "idd_dac_ua = $&idd_dac_ua"

* decision, timed to 90% of the supply rising and 10% falling
if $&edge gt 0
  let level = 0.9*$&supply
  set level = $&level
  meas tran decided when v(comp)=$level rise=1 from=40u
end
if $&edge lt 0
  let level = 0.1*$&supply
  set level = $&level
  meas tran decided when v(comp)=$level fall=1 from=40u
end
if $&edge ne 0
  let decision_us = (decided - 40u)*1e6
  echo "decision_us = $&decision_us"
end
.endc
