smidge-bias supply and output currents in power-down
.include $ROOT/circuit/smidge_bias_wired.spice

Vdd VDD 0 {vdd}
XDUT VDD 0 PD T0 T1 T2 T3 T4 T5 IOUT1 IOUT2 smidge_bias
RPD PD VDD 1k

* TRIM PINS, MID CODE
RT0 T0 0 1k
RT1 T1 0 1k
RT2 T2 0 1k
RT3 T3 0 1k
RT4 T4 0 1k
RT5 T5 VDD 1k

* OUTPUTS
* Held at 1 V, then each at 0.4 V and at 1.98 V in turn
VO1 IOUT1 0 PWL(0 1 200u 1 201u 0.4 400u 0.4 401u 1.98)
VO2 IOUT2 0 PWL(0 1 200u 1 201u 1.98 400u 1.98 401u 0.4)

* The transient starts from the operating point in power-down and runs 600 us, so a state
* that does not hold shows in the averages.
.control
* Newton's method and gmin stepping can miss the power-down state as they miss the running
* one, so the transient starts from a 10 ms transient at full supply from 0 V.
optran 0 0 0 10u 10m 0

tran 1u 600u
meas tran idd avg i(Vdd) from=100u to=200u
meas tran i1a avg i(VO1) from=150u to=200u
meas tran i2a avg i(VO2) from=150u to=200u
meas tran i1b avg i(VO1) from=350u to=400u
meas tran i2b avg i(VO2) from=350u to=400u
meas tran i1c avg i(VO1) from=550u to=600u
meas tran i2c avg i(VO2) from=550u to=600u
let idd_na = -idd*1e9
let worst = abs(i1a)
foreach leak i2a i1b i2b i1c i2c
  let worst = worst + (abs($leak) - worst) * (abs($leak) gt worst)
end
let iout_pa = worst * 1e12
echo "idd_na = $&idd_na"
echo "iout_pa = $&iout_pa"
.endc
.end
