smidge-bias start-up sense node with the loop running
.include $ROOT/circuit/smidge_core.spice

* SUPPLY, CORE AND DUT
* The start-up senses the loop current on PG, so it is loaded by the real core (schematic),
* which it must also start from the supply ramp.
Vdd VDD 0 {vdd} PWL(0 0 100u {vdd})
XCORE VDD 0 PG PC SU G4 DA EN ENB smidge_core
XDUT VDD 0 PG PC G4 DA 0 EN ENB smidge_startup

.control
save v(xdut.sn) v(su)
tran 10u 3m
meas tran sn_end find v(xdut.sn) at=3m
meas tran su_end find v(su) at=3m
if su_end < 0.9
  echo "error: SU ends at $&su_end V, the core did not start"
  quit 1
end
let sn_mv = sn_end * 1e3
echo "sn_mv = $&sn_mv"
.endc
.end
