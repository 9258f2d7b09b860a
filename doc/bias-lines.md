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
| vbs | W=0.5 L=8 | 100 pA / 100 pA | servo sense-pair tail (1 unit), hold follower (5) and release delay (3); stays on in power-down |

The currents hold within 10% of the table at every corner, with the unit's drain near 0.4 V. They run
high at ff_hot and low at ss_cold.

| line | level at tt | window over the corners | consumer |
|---|---|---|---|
| vcm | 0.84 V | 0.80 to 0.88 V, at most 0.90 V at every corner | preamp (+) input, through its low-pass |
| vbc | 1.02 V | 0.97 to 1.08 V (at most 1.13 V at ss_cold), 65 mV or more above the input device's saturation edge | preamp NMOS cascodes (W=2 L=0.5 over a W=4 L=0.3 nf=2 input device) |
| vref | 0.47 V | 0.41 to 0.52 V | Krummenacher pair and servo, the output's DC reference |
| vinj | 0.24 V | 0.226 to 0.253 V, lowest at the ss corners | far plate of Cinj (1 x 1 um cap_mim_m3_1), 4000 e |

vcm follows the NMOS threshold: it is highest at the ss corners and lowest at the ff corners, where
the preamp's input device needs the least headroom. vbc is made from vcm through a replica of the
input device and its cascode, so its margin above the saturation edge holds within about 40 mV over
the corners. The margin is larger in slow mode, where the input devices run at a third of the current.

vref is a W5 L6 nfet_01v8 diode at 37.5 nA, in weak inversion, so it falls with temperature (0.51 V
at ss_cold, 0.42 V at ff_hot). vinj is taken from the same branch: a W2 L4 nfet_01v8 diode stacked on
the vref diode gives vinj_ref, and two low-Vt followers at 12.5 nA each (W2 L4, then W1.4 L2) bring it
down to vinj. The two standard-Vt diodes and the two low-Vt gate-source voltages all sit in weak
inversion and fall with temperature at nearly the same rate, so vinj holds within 2 mV from 0 to 70 C
at each process corner. The low-Vt devices move more with process than the diodes, so vinj is about
10 mV lower at the ss corners and 10 mV higher at the ff corners, the opposite of the MIM capacitance,
which is largest at the ss corners. The injected charge then stays within 2950 to 5010 e at every
corner.

## Pins and supply

| pin | level | notes |
|---|---|---|
| iref | about 0.6 V | 250 nA into the pin, always sunk, also in power-down |
| mode, pd | dvdd logic | decoded by kit inverters on dvdd and dvss |
| vsub | | touches no device |

The bank draws 0.52 uA (fast) and 0.45 uA (slow) from avdd at tt, 0.77 and 0.70 uA with iref. In
power-down it draws 0.43 uA with iref, for the master and the voltage lines. The current lines settle
within 3.8 us of pd falling and within 2.6 us of a mode toggle (unit currents within 2%). A mode
toggle moves vref by less than 0.01 mV.

## Mismatch

At tt (30 samples) the unit currents spread by 10 to 11% (one sigma), vbs by 7%, vref by 1.3 mV,
vcm by 8 mV, vinj by 4.4 mV and vbc's margin by 12 mV. Most of the current spread comes from the
two-unit (8 um2) devices of the current master, which every current line shares, and the rest from
each line's single diode unit. The voltage master, its feed from iref and the vref feed are series
pairs of W1 L4 units (32, 32 and 48 um2), which mirror onto single units at 12.5 nA a unit while
averaging their mismatch over four times the area. With the 30 um2 vref diode they keep vref's
spread within the 1.5 mV that the threshold budget gives it.

The pd and mode pins are digital (dvdd levels); popfe_bias decodes them with kit inverters. popfe_krum
and popfe_disc take pd directly.
