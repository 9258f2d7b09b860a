noise_ktc_hot: 100 kOhm on 4 pF at 70 C, through benches/noise.inc
* sqrt(kT/C) is 34.414 uV; the band ends 25000 times above the pole: 34.413 uV.
v1 a 0 dc 0.5 ac 0
r1 a vout 100k
c1 vout 0 4p
.temp 70

.control
set num_threads=1
save v(vout)
op
set noise_source = v1
set noise_points = 50
.endc
.include ../../benches/noise.inc
.control
echo "vout_v = $noise_vout"
.endc
.end
