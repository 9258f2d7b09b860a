.subckt peak_shaper in vout base sign=1 tau_highpass=40n tau_lowpass=40n
* charge amplifier, Cf 5 fF
ecsa amp 0 0 in 1e5
cf in amp 5f
rf in amp 100g

* CR
chigh amp high {tau_highpass/4k}
rhigh high 0 4k

* RC around base, unity gain
ebuffer buffered base high 0 {sign}
rlow buffered vout 4k
clow vout base {tau_lowpass/4k}
.ends
