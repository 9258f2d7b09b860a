* popfe detector pad model (bench only, never part of the IP).
* cdet to vsub, detector leakage ileak, and a signal of q electrons that leaves node pad as the
* anode current does: a share fs in a 1 ns electron spike (triangle), the rest as an ion tail that
* starts at its peak and falls linearly to zero over tion (ions crossing a 50 um avalanche gap at
* 400 V take about 40 ns). Pulses start at t0 and repeat every per.
* peak bench: fs=1 gives the 1 ns delta-like triangle.
.subckt popfe_pad pad vsub q=1000 t0=200n per=1 fs=0.1 tion=40n cdet=10f ileak=0
.param qc = {q*1.602177e-19}
cdet pad vsub {cdet}
ilk pad vsub dc {ileak}
* PULSE(v1 v2 delay rise fall width period); a zero width would be read as the default (tstop), so 1 fs.
ispk pad vsub dc 0 pulse(0 {2*fs*qc/1n} {t0} 0.5n 0.5n 1f {per})
iion pad vsub dc 0 pulse(0 {2*(1-fs)*qc/tion} {t0} 0.1n {tion-0.1n} 1f {per})
.ends popfe_pad
