Servo current on a leg that sinks 0.4 nA: must read -0.4 nA, not its magnitude
iserv 0 loopa dc -0.4n
vprobe loopb loopa dc 0
rload loopb 0 1meg
vvref vref 0 0.5
vvout vout 0 0.495
.control
set num_threads=1
.endc
.include ../../benches/servo.inc
.end
