# popfe bias lines

popfe_bias (the bias bank) makes every bias of the channel from the reference current iref, nominally
250 nA into the iref pin. Every current line is the gate of an NMOS mirror whose source and body are
avss (deep n-well p-well), so a block copies a line with NMOS of the stated size and gets the stated
current. The mode pin (1 = fast) selects mirror legs inside popfe_bias; pd = 1 steers iref into a
dummy diode and pulls every current line to avss.

| line | consumer device (sky130_fd_pr__nfet_01v8, body avss) | current at tt, fast / slow | used by |
|---|---|---|---|
| vbn | W=1 L=2, mult 20 (preamp tail) | 4.0 uA / 1.6 uA (200 / 80 nA a unit) | popfe_preamp |
| vbf | W=1 L=2, mult 10 (follower sink) | 1.0 uA / 0.5 uA | popfe_preamp |
| vbd | W=1 L=2, mult 10 (disc tail); mult 5 (starved inverter) | 1.0 / 0.5 uA; 0.5 / 0.25 uA | popfe_disc |
| vbk | W=1 L=4, one device (Krummenacher tail I_K) | 4 nA / 2 nA | popfe_krum |
| vbs | W=0.5 L=8, one device (servo transconductor tail) | 100 pA / 100 pA | popfe_krum |

| line | voltage at tt | what sets it | used by |
|---|---|---|---|
| vbc | about 1.05 V | gate of the preamp's NMOS cascodes, about vcm + 0.35 V | popfe_preamp |
| vcm | about 0.70 V | DC of the input node, through the preamp's (+) input and its low-pass | popfe_preamp |
| vref | about 0.70 V | the output's DC reference; the Krummenacher pair and its servo return vout to it | popfe_krum |
| vinj | about 0.24 V | the injection capacitor's rest level: 2.65 fF x 0.24 V is 4000 e | popfe_inj |
