noise_wideband: 100 Ohm on 1 fF, a pole at 1.6 THz, far above the band: must fail
v1 a 0 dc 0.5 ac 0
r1 a vout 100
c1 vout 0 1f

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
