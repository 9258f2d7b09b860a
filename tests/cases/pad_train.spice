Pad model: ten 4000 e pulses 2 us apart under the train's 5 ns step limit, each must hold 4000 e
.include ../../benches/pad.spice
xpad a 0 popfe_pad q=4000 t0=500n per=2u fs=0.1 tion=40n cdet=10f
va a 0 0
.control
set num_threads=1
tran 1n 20.3u 0 5n
let charge_e = -integ(i(va))/1.602177e-19
meas tran first find charge_e at=1.5u
meas tran ninth find charge_e at=17.5u
meas tran tenth find charge_e at=19.5u
let q1_e = first
let q10_e = tenth - ninth
echo "q1_e = $&q1_e"
echo "q10_e = $&q10_e"
.endc
.end
