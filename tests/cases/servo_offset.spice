Servo current with vout 30 mV above vref: the servo has not settled, so it must fail
iserv 0 loopa dc 0.4n
vprobe loopb loopa dc 0
rload loopb 0 1meg
vvref vref 0 0.5
vvout vout 0 0.53
.control
set num_threads=1
.endc
.include ../../benches/servo.inc
.end
