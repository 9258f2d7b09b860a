.subckt popfe_pad pad vsub q=1000 t0=200n per=1 fs=0.1 tion=40n cdet=10f ileak=0 top=100f
.param qc = {q*1.602177e-19}
cdet pad vsub {cdet}
ilk pad vsub dc {ileak}

* SIGNAL, DRAWN OUT OF THE PAD
* electron spike, a 1 ns triangle holding fs of the charge (fs = 1 for a delta-like pulse)
* A zero PULSE width is read as tstop, and ngspice loses the breakpoints of a repeated pulse whose top
* is too narrow for the run's length (10 fs in a 20 us run: later pulses came out 3600 to 4200 e; 100 fs
* in a 3.6 ms run: no later pulse at all), so the top is a parameter, 100 fs by default. The
* amplitudes count the top's charge.
ispk pad vsub dc 0 pulse(0 {fs*qc/(0.5n+top)} {t0} 0.5n 0.5n {top} {per})
* ion tail, falling linearly over tion (ions crossing a 50 um gap at 400 V)
iion pad vsub dc 0 pulse(0 {(1-fs)*qc/(tion/2+top)} {t0} 0.1n {tion-0.1n} {top} {per})
.ends popfe_pad
