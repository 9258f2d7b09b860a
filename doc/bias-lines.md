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
| vbf | W=1 L=2 | 100 nA / 37 nA | preamp follower sink, 20 units (2.0 / 0.74 uA) |
| vbd | W=1 L=2 | 100 nA / 50 nA | discriminator, 12 units at most (1.2 / 0.6 uA) |
| vbk | W=1 L=4 | 2.5 nA / 2.5 nA | Krummenacher tail I_K and its fixed-load replica |
| vbs | W=0.5 L=8 | 100 pA / 100 pA | servo sense-pair tail (stays on in power-down) |

The currents hold within 10% of the table at every corner, with the unit's drain near 0.4 V. They run
high at ff_hot and low at ss_cold.

| line | level at tt | window over the corners | consumer |
|---|---|---|---|
| vcm | 0.85 V | 0.81 to 0.90 V, at most 0.90 V at every corner | preamp (+) input, through its low-pass |
| vbc | 1.04 V | 0.99 to 1.10 V (at most 1.13 V at ss_cold), 70 mV or more above the input device's saturation edge | preamp NMOS cascodes (W=2 L=0.5 over a W=4 L=0.3 nf=2 input device) |
| vref | 0.48 V | 0.41 to 0.52 V | Krummenacher pair and servo, the output's DC reference |
| vinj | 0.24 V | 0.23 to 0.26 V | far plate of Cinj (1 x 1 um cap_mim_m3_1), 4000 e |

vcm follows the NMOS threshold: it is highest at the ss corners and lowest at the ff corners, where
the preamp's input device needs the least headroom. vbc is made from vcm through a replica of the
input device and its cascode, so its margin above the saturation edge holds within about 40 mV over
the corners. The margin is larger in slow mode, where the input devices run at a third of the current.

## Pins and supply

| pin | level | notes |
|---|---|---|
| iref | about 0.6 V | 250 nA into the pin, always sunk, also in power-down |
| mode, pd | dvdd logic | decoded by kit inverters on dvdd and dvss |
| vsub | | touches no device |

The bank draws 0.52 uA (fast) and 0.44 uA (slow) from avdd at tt, 0.77 and 0.70 uA with iref. In
power-down it draws 0.43 uA with iref, for the master and the voltage lines. The current lines settle
within 3.8 us of pd falling and within 2.6 us of a mode toggle (unit currents within 2%). A mode
toggle moves vref by less than 0.01 mV.

## Mismatch

At tt (30 samples) the unit currents spread by 9 to 11% (one sigma), vref by 4.2 mV, vcm by 11 mV,
vinj by 9 mV and vbc's margin by 11 mV. Most of the current spread comes from the two-unit (8 um2)
devices of the master chain, which every line of a master shares, and the rest from each line's
single diode unit. vref's 4.2 mV exceeds the 3 mV that the offset budget gives the vref and vth
lines together.

The pd and mode pins are digital (dvdd levels); popfe_bias decodes them with kit inverters. popfe_krum
and popfe_disc take pd directly.
