Pad model: 4000 e pulses 100 us apart in a 4.2 ms run with a 50 ps top, as the leakage-step bench runs them
.include ../../benches/pad.spice
xpad a 0 popfe_pad q=4000 t0=500n per=100u fs=0.1 tion=40n cdet=10f top=50p
va a 0 0
.option method=gear
.control
set num_threads=1
tran 10n 4.22m 0 0.5u
let charge_e = -integ(i(va))/1.602177e-19
meas tran first find charge_e at=50u
meas tran before_last find charge_e at=4.1m
meas tran last find charge_e at=4.15m
let q1_e = first
let q_last_e = last - before_last
let pulses = last/4000
echo "q1_e = $&q1_e"
echo "q_last_e = $&q_last_e"
echo "pulses = $&pulses"
.endc
.end
