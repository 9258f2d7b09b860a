Leak measurement with no source named ishift: the leakage is never applied, so it must fail
.include ../../benches/pad.spice
xpad x 0 popfe_pad q=1000 t0=200n per=10u fs=1 cdet=1f
cx x 0 3f
rx x 0 1e12
ishiftx y 0 dc 0
ry y 0 2meg
bout vout 0 v = 0.5 - v(x) - v(y)
.control
set num_threads=1
save v(vout)
.endc
.include ../../benches/leak.inc
.end
