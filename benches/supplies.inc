* supplies, reference current and the tester's meter, shared by the whole-IP benches

vcc vcc 0 {vdd}
vdd vdd 0 {vdd_dig}

* 100 uA from the chip's reference, with its output resistance
vref vref 0 {vdd}
iref vref iref 100u
rref vref iref 1meg

rmeter test 0 1meg
cmeter test 0 20p
