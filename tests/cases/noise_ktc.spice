noise_ktc: 100 kOhm on 1 pF at 27 C, through benches/noise.inc
* sqrt(kT/C) is 64.374 uV; the band ends 6300 times above the pole, which leaves out 1e-4 of the
* power: 64.371 uV. The operating point's vout is v1's 0.5 V.
v1 a 0 dc 0.5 ac 0
r1 a vout 100k
c1 vout 0 1p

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
