popfe_bias bench: every line on its consumers, power-down, release and a mode toggle
.param vdd=1.8 fast=1
.param tpd=4u tmode=15u
.param itail={fast*3.5u+(1-fast)*1.2u}

* SUPPLIES AND PINS
vavdd avdd0 0 {vdd}
ravdd avdd0 avdd 1
cavdd avdd 0 100p
vdvdd dvdd0 0 {vdd}
rdvdd dvdd0 dvdd 1
cdvdd dvdd 0 100p
viref irefsup 0 {vdd}
iiref irefsup iref 250n
riref irefsup iref 1G
ciref irefsup iref 200f
vmode mode0 0 pwl(0 {fast*vdd} {tmode} {fast*vdd} {tmode+1n} {(1-fast)*vdd})
rmode mode0 mode 1k
vpd pd0 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
rpd pd0 pd 1k

xdut iref mode pd vbn vbc vbf vbk vbs vbd vcm vref vinj avdd 0 dvdd 0 0 popfe_bias
xwires vbn vbc vbf vbk vbs vbd vcm vref vinj 0 popfe_bias_wires
.include $ROOT/spice/wires/popfe_bias_wires.spice

* CURRENT-LINE CONSUMERS
* unit mirrors, drains at 0.4 V
vdn dn 0 0.4
xun dn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=35
vdf df 0 0.4
xuf df vbf 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20
vdd0 dd 0 0.4
xud dd vbd 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12
vdk dk 0 0.4
xuk dk vbk 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
vds ds 0 0.4
xus ds vbs 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2

* VBC CONSUMERS
* preamp input devices on an ideal tail
itail tail 0 {itail}
xin1 s1 vcm tail 0 sky130_fd_pr__nfet_01v8 L=0.3 W=4 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
xin2 s2 vcm tail 0 sky130_fd_pr__nfet_01v8 L=0.3 W=4 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
xcas1 x1 vbc s1 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas2 x2 vbc s2 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vx1 x1 0 {vdd-0.6}
vx2 x2 0 {vdd-0.6}

* VOLTAGE-LINE CONSUMERS
* vcm: (+) gate behind its filter
xgcm avdd vcm avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
ccm vcm 0 50f
* vref: pair and servo gates
xgr1 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgr2 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgr3 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vinj: far plate and open switch
xsw vinj 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cinj vinj 0 3f

* KNOWN CASE
* A 1 us RC stepped with pd's release comes within 2% after ln(50) us = 3.912 us.
vck ck0 0 pwl(0 0 {tpd} 0 {tpd+1n} 1)
rck ck0 ck 1meg
cck ck 0 1p

vfast fst 0 {fast}

.save v(fst) v(vbn) v(vbf) v(vbd) v(vbk) v(vbs) v(vbc) v(vcm) v(vref) v(vinj) v(ck) v(tail) v(s1) v(x1)
.save i(vdn) i(vdf) i(vdd0) i(vdk) i(vds) i(vavdd) i(vdvdd) i(viref)
.save @m.xin1.msky130_fd_pr__nfet_01v8[vdsat]
.option method=gear
.control
set num_threads=1
tran 5n 25u 0 10n

* unit currents (nA), supplies (uA)
let in_vbn = -i(vdn)/35*1e9
let in_vbf = -i(vdf)/20*1e9
let in_vbd = -i(vdd0)/12*1e9
let in_vbk = -i(vdk)/3*1e9
let in_vbs = -i(vds)/2*1e9
let idd_bank = -(i(vavdd)+i(vdvdd))*1e6
let idd_all = idd_bank-i(viref)*1e6
let ck = v(ck)
let vdsat = @m.xin1.msky130_fd_pr__nfet_01v8[vdsat]

* FINAL VALUES
meas tran m_vbn avg in_vbn from=12u to=13u
meas tran m_vbf avg in_vbf from=12u to=13u
meas tran m_vbd avg in_vbd from=12u to=13u
meas tran m_vbk avg in_vbk from=12u to=13u
meas tran m_vbs avg in_vbs from=12u to=13u
meas tran m_vcm avg v(vcm) from=12u to=13u
meas tran m_vbc avg v(vbc) from=12u to=13u
meas tran m_vref avg v(vref) from=12u to=13u
meas tran m_vinj avg v(vinj) from=12u to=13u
meas tran m_tail avg v(tail) from=12u to=13u
meas tran m_s1 avg v(s1) from=12u to=13u
meas tran m_x1 avg v(x1) from=12u to=13u
meas tran m_vdsat avg vdsat from=12u to=13u
meas tran m_idd avg idd_bank from=12u to=13u
meas tran m_idd_all avg idd_all from=12u to=13u
meas tran m_ck avg ck from=12u to=13u
meas tran m_fast avg v(fst) from=12u to=13u

* POWER-DOWN
meas tran m_idd_pd avg idd_all from=3u to=3.9u
meas tran m_vbn_pd max v(vbn) from=3u to=3.9u
meas tran m_vbf_pd max v(vbf) from=3u to=3.9u
meas tran m_vbd_pd max v(vbd) from=3u to=3.9u
meas tran m_vbk_pd max v(vbk) from=3u to=3.9u
meas tran m_vbs_pd avg in_vbs from=3u to=3.9u
meas tran m_vcm_pd avg v(vcm) from=3u to=3.9u
meas tran m_vref_pd avg v(vref) from=3u to=3.9u

* MODE TOGGLE
meas tran m_vref_hi max v(vref) from=15u to=25u
meas tran m_vref_lo min v(vref) from=15u to=25u
meas tran m_vbn_t avg in_vbn from=24u to=25u
meas tran m_vbf_t avg in_vbf from=24u to=25u
meas tran m_vbd_t avg in_vbd from=24u to=25u

* SETTLING AFTER PD FALLS
* Settled is the last time a line leaves its band: 2% of a current, 2 mV of a voltage.
let tpd = 4e-6
let win = (time gt tpd)*(time lt 13e-6)
let sv = vector(9)
let sv[0] = vecmax(time*win*(abs(in_vbn-m_vbn) gt 0.02*m_vbn))
let sv[1] = vecmax(time*win*(abs(in_vbf-m_vbf) gt 0.02*m_vbf))
let sv[2] = vecmax(time*win*(abs(in_vbd-m_vbd) gt 0.02*m_vbd))
let sv[3] = vecmax(time*win*(abs(in_vbk-m_vbk) gt 0.02*m_vbk))
let sv[4] = vecmax(time*win*(abs(in_vbs-m_vbs) gt 0.02*m_vbs))
let sv[5] = vecmax(time*win*(abs(v(vcm)-m_vcm) gt 2e-3))
let sv[6] = vecmax(time*win*(abs(v(vbc)-m_vbc) gt 2e-3))
let sv[7] = vecmax(time*win*(abs(v(vref)-m_vref) gt 2e-3))
let sv[8] = vecmax(time*win*(abs(v(vinj)-m_vinj) gt 2e-3))
let sv = (sv-tpd)*(sv gt tpd)*1e6
let settle_us = vecmax(sv)
let settle_vbn_us = sv[0]
let settle_vbf_us = sv[1]
let settle_vbd_us = sv[2]
let settle_vbk_us = sv[3]
let wt = (time gt 15e-6)
let st = vector(3)
let st[0] = vecmax(time*wt*(abs(in_vbn-m_vbn_t) gt 0.02*m_vbn_t))
let st[1] = vecmax(time*wt*(abs(in_vbf-m_vbf_t) gt 0.02*m_vbf_t))
let st[2] = vecmax(time*wt*(abs(in_vbd-m_vbd_t) gt 0.02*m_vbd_t))
let settle_mode_us = (vecmax(st)-15e-6)*1e6
let settle_check_us = (vecmax(time*win*(abs(ck-m_ck) gt 0.02*m_ck))-tpd)*1e6

* The settling measure must read the RC's 3.912 us, or none of its figures is printed.
if abs(settle_check_us-3.912) gt 0.05
  echo "Error: the settling measure reads $&settle_check_us us on the 1 us RC"
  quit 1
end

* A measure whose window missed the run reads exactly 0: stop before printing any figure.
let ok = m_vbn*m_vbf*m_vbd*m_vbk*m_vbs*m_vcm*m_vbc*m_vref*m_vinj*m_tail*m_s1*m_vdsat*m_idd
let ok = ok*m_idd_pd*m_vcm_pd*m_vref_pd*m_vref_hi*m_vref_lo*m_vbn_t*m_vbf_t*m_vbd_t
if ok eq 0
  echo "Error: a measure window missed the run"
  quit 1
end

* FIGURES
let target_vbn = 100*m_fast+34*(1-m_fast)
let target_vbf = 100*m_fast+37*(1-m_fast)
let target_vbd = 100*m_fast+50*(1-m_fast)
let vbn_err_pct = abs(m_vbn/target_vbn-1)*100
let vbf_err_pct = abs(m_vbf/target_vbf-1)*100
let vbd_err_pct = abs(m_vbd/target_vbd-1)*100
let vbk_err_pct = abs(m_vbk/2.5-1)*100
let vbs_err_pct = abs(m_vbs/0.1-1)*100
* vbc margin: input device's vds above vdsat
let vbc_margin_v = m_s1-m_tail-m_vdsat
let cascode_vds_v = m_x1-m_s1
let vref_kick_mv = (m_vref_hi-m_vref_lo)*1e3

echo "vbn_na = $&m_vbn"
echo "vbf_na = $&m_vbf"
echo "vbd_na = $&m_vbd"
echo "vbk_na = $&m_vbk"
echo "vbs_na = $&m_vbs"
echo "vbn_err_pct = $&vbn_err_pct"
echo "vbf_err_pct = $&vbf_err_pct"
echo "vbd_err_pct = $&vbd_err_pct"
echo "vbk_err_pct = $&vbk_err_pct"
echo "vbs_err_pct = $&vbs_err_pct"
echo "vcm_v = $&m_vcm"
echo "vbc_v = $&m_vbc"
echo "vbc_margin_v = $&vbc_margin_v"
echo "cascode_vds_v = $&cascode_vds_v"
echo "vref_v = $&m_vref"
echo "vinj_v = $&m_vinj"
echo "idd_ua = $&m_idd"
echo "idd_with_iref_ua = $&m_idd_all"
echo "idd_pd_ua = $&m_idd_pd"
echo "vbn_pd_v = $&m_vbn_pd"
echo "vbf_pd_v = $&m_vbf_pd"
echo "vbd_pd_v = $&m_vbd_pd"
echo "vbk_pd_v = $&m_vbk_pd"
echo "vbs_pd_na = $&m_vbs_pd"
echo "vcm_pd_v = $&m_vcm_pd"
echo "vref_pd_v = $&m_vref_pd"
echo "settle_us = $&settle_us"
echo "settle_vbn_us = $&settle_vbn_us"
echo "settle_vbf_us = $&settle_vbf_us"
echo "settle_vbd_us = $&settle_vbd_us"
echo "settle_vbk_us = $&settle_vbk_us"
echo "settle_check_us = $&settle_check_us"
echo "settle_mode_us = $&settle_mode_us"
echo "vref_kick_mv = $&vref_kick_mv"
.endc
.end
