noise_no_vout: the output node is not named vout: must fail
v1 a 0 dc 0.5 ac 0
r1 a out 100k
c1 out 0 1p

.control
set num_threads=1
op
set noise_source = v1
set noise_points = 50
.endc
.include ../../benches/noise.inc
.control
echo "vout_v = $noise_vout"
.endc
.end
