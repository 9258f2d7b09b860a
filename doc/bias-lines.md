# popfe bias lines

popfe_bias makes every bias of the channel from the reference current iref, 250 nA flowing into the
iref pin. A current line is the gate of an NMOS mirror (sky130_fd_pr__nfet_01v8, source and body at
avss, the deep n-well p-well), so a block copies a line with NMOS units of the stated size and gets the
stated current a unit. The mode pin (1 = fast) sets the current a unit; I_K and the servo current are
the same in both modes. In power-down (pd = 1) every current line below is pulled to avss, except vbs,
and the voltage lines stay live from a master that pd and mode never switch, so the channel wakes in
a few microseconds.

| line | unit (nfet_01v8, body avss) | current a unit, fast / slow | consumers |
|---|---|---|---|
| vbn | W=1 L=2 | 100 nA / 34 nA | preamp tail, 35 units (3.5 / 1.2 uA) |
| vbf | W=1 L=2 | 100 nA / 37 nA | preamp follower sink, 15 units (1.5 / 0.55 uA) |
| vbd | W=1 L=2 | 100 nA / 50 nA | discriminator, 12 units at most (1.2 / 0.6 uA) |
| vbk | W=1 L=4 | 2.5 nA / 2.5 nA | Krummenacher tail I_K and its fixed-load replica |
| vbs | W=0.5 L=8 | 100 pA / 100 pA | servo sense-pair tail; stays on in power-down |

| line | level at tt | window over the corners | consumer |
|---|---|---|---|
| vcm | 0.87 V | 0.82 to 0.90 V, at most 0.90 V at ss_cold | preamp (+) input, through its low-pass |
| vbc | 1.07 V | 1.05 to 1.13 V at ss_cold, tracking the cascode's lower edge | preamp NMOS cascodes (W=2 L=0.5 over a W=4 L=0.3 nf=2 input device) |
| vref | 0.50 V | 0.41 to 0.52 V | Krummenacher pair and servo, the output's DC reference |
| vinj | 0.24 V | 0.22 to 0.27 V | far plate of Cinj (1 x 1 um cap_mim_m3_1), 4000 e |

The pd and mode pins are digital (dvdd levels); popfe_bias decodes them with kit inverters. popfe_krum
and popfe_disc take pd directly.
