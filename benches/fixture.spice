.subckt popfe_fixture avdd dvdd iref mode pd strobe vout hit vdd=1.8 fast=1 pd_from=1 pd_to=2 mode_at=1 strobe_from=1 strobe_to=2
* SUPPLIES
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 1
cavdd avdd 0 100p
vdvdd dvdd_source 0 {vdd}
rdvdd dvdd_source dvdd 1
cdvdd dvdd 0 100p

* REFERENCE CURRENT
iiref 0 iref 250n
riref iref 0 1g
ciref iref 0 200f

* CONTROLS
* mode toggles to the other speed at mode_at
vmode mode_source 0 dc {fast*vdd} pwl(0 {fast*vdd} {mode_at} {fast*vdd} {mode_at+1n} {(1-fast)*vdd})
rmode mode_source mode 1k
vpd pd_source 0 pwl(0 0 {pd_from} 0 {pd_from+1n} {vdd} {pd_to} {vdd} {pd_to+1n} 0)
rpd pd_source pd 1k
vstrobe strobe_source 0 dc 0 pwl(0 0 {strobe_from} 0 {strobe_from+1n} {vdd} {strobe_to} {vdd} {strobe_to+1n} 0)
rstrobe strobe_source strobe 1k

* LOADS
cvout vout 0 50f
xflop hit 0 0 0 dvdd dvdd q sky130_fd_sc_hd__dfxtp_1
.ends
