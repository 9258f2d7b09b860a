Tian's probe on a two-pole loop: T = wu/s / (1 + s/p2), wu = p2 = 2 pi 10 MHz, so ugf 7.8615 MHz and 51.827 deg
* integrator
g1 a1 0 n 0 251.327u
c1 a1 0 1p
r1 a1 0 1e9
* second pole at 10 MHz, unity gain, loaded by the divider
g2 0 loopa a1 0 62.832u
r2 loopa 0 15.9155k
c2 loopa 0 0.5p
vprobe loopb loopa dc 0 ac 0
iprobe 0 loopb dc 0 ac 0
* feedback divider, beta 0.5
cf loopb n 1p
cn n 0 1p
rn n 0 1e12
.control
set num_threads=1
alias tian_sweep ac dec 40 10 10g
op
.endc
.include ../../benches/tian.inc
.end
