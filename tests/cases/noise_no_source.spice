noise_no_source: the input source named is not in the circuit: must fail
v1 a 0 dc 0.5 ac 0
r1 a vout 100k
c1 vout 0 1p

.control
set num_threads=1
save v(vout)
op
set noise_source = v2
set noise_points = 50
.endc
.include ../../benches/noise.inc
.control
echo "vout_v = $noise_vout"
.endc
.end
