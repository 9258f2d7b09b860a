.subckt popfe_pad pad vsub q=1000 t0=200n per=1 fs=0.1 tion=40n cdet=10f ileak=0
.param qc = {q*1.602177e-19}
cdet pad vsub {cdet}
ilk pad vsub dc {ileak}

* SIGNAL, DRAWN OUT OF THE PAD
* electron spike, a 1 ns triangle holding fs of the charge (fs = 1 for a delta-like pulse)
* A zero PULSE width is read as tstop, and ngspice loses the breakpoints of a repeated pulse whose top
* is 10 fs wide or less (later pulses came out 3600 to 4200 e), so the top is 100 fs wide.
ispk pad vsub dc 0 pulse(0 {2*fs*qc/1n} {t0} 0.5n 0.5n 100f {per})
* ion tail, falling linearly over tion (ions crossing a 50 um gap at 400 V)
iion pad vsub dc 0 pulse(0 {2*(1-fs)*qc/tion} {t0} 0.1n {tion-0.1n} 100f {per})
.ends popfe_pad
