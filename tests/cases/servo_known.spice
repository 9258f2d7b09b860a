Servo current on a known leg: 0.4 nA into loopa must read 0.4 nA
iserv 0 loopa dc 0.4n
vprobe loopb loopa dc 0
rload loopb 0 1meg
vvref vref 0 0.5
vvout vout 0 0.505
.control
set num_threads=1
.endc
.include ../../benches/servo.inc
.end
