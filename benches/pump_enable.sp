Pump enable, dll_cp on the line's bias
* ==============================================================================
* pump_enable.sp         Pump currents after the enable edge
* ==============================================================================
* Models, temperature, vdd and fref_mhz come from signoff or benches/deck.py.

.param t_en    = 100n
.param t_late  = {t_en + 20n}
.param t_set0  = {t_en + 230n}
.param t_set1  = {t_en + 250n}
.param t_stop  = {t_set1 + 2n}
.param v_low   = 0.35
.param v_mid   = {vdd / 2}
.param v_top   = {vdd - 0.35}

* ------------------------------------------------------------------------------
* One pump on its own line bias
* ------------------------------------------------------------------------------
* The line is enabled with its input low, so its bias leg feeds ibias exactly
* as in the loop. The pump's output is the vctrl port.

.subckt pump_leg vctrl en up upb dn dnb vdd vss
xline  vss lout vctrl vss vss vdd ibias vdd vss  dll_vcdl
xcp    up upb dn dnb en ibias vctrl vdd vss      dll_cp
cload  lout  vss 10f
cibias ibias vss 3f
.ends pump_leg

* ------------------------------------------------------------------------------
* Supply and drives
* ------------------------------------------------------------------------------

vsup   vdd   0 {vdd}
ven    en_s  0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
ren    en_s  en 200
vhi    hi_s  0 {vdd}
rhi    hi_s  hi 200
vlo    lo_s  0 0
rlo    lo_s  lo 200

* ------------------------------------------------------------------------------
* Enable: up or dn held on, vctrl held, en rises at t_en
* ------------------------------------------------------------------------------

vlu    vlu 0 {v_low}
vmu    vmu 0 {v_mid}
vtu    vtu 0 {v_top}
vld    vld 0 {v_low}
vmd    vmd 0 {v_mid}
vtd    vtd 0 {v_top}
xlu    vlu en hi lo lo hi vdd 0  pump_leg
xmu    vmu en hi lo lo hi vdd 0  pump_leg
xtu    vtu en hi lo lo hi vdd 0  pump_leg
xld    vld en lo hi hi lo vdd 0  pump_leg
xmd    vmd en lo hi hi lo vdd 0  pump_leg
xtd    vtd en lo hi hi lo vdd 0  pump_leg

.options method=trap reltol=1e-3 rshunt=1e12

* counts of iterations and equations, printed after the run for CI's budget
.options acct

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.tran 10p {t_stop} 0 100p
.meas tran i_lu_late find i(vlu) at={t_late}
.meas tran i_mu_late find i(vmu) at={t_late}
.meas tran i_tu_late find i(vtu) at={t_late}
.meas tran i_ld_late find i(vld) at={t_late}
.meas tran i_md_late find i(vmd) at={t_late}
.meas tran i_td_late find i(vtd) at={t_late}
.meas tran i_lu avg i(vlu) from={t_set0} to={t_set1}
.meas tran i_mu avg i(vmu) from={t_set0} to={t_set1}
.meas tran i_tu avg i(vtu) from={t_set0} to={t_set1}
.meas tran i_ld avg i(vld) from={t_set0} to={t_set1}
.meas tran i_md avg i(vmd) from={t_set0} to={t_set1}
.meas tran i_td avg i(vtd) from={t_set0} to={t_set1}
.meas tran e_lu param='abs(i_lu_late / i_lu - 1) * 100'
.meas tran e_mu param='abs(i_mu_late / i_mu - 1) * 100'
.meas tran e_tu param='abs(i_tu_late / i_tu - 1) * 100'
.meas tran e_ld param='abs(i_ld_late / i_ld - 1) * 100'
.meas tran e_md param='abs(i_md_late / i_md - 1) * 100'
.meas tran e_td param='abs(i_td_late / i_td - 1) * 100'
.meas tran enable_error_pct param='max(max(max(e_lu, e_mu), max(e_tu, e_ld)), max(e_md, e_td))'
.meas tran up_low_ua param='abs(i_lu) * 1e6'
.meas tran dn_low_ua param='abs(i_ld) * 1e6'
.meas tran up_top_ua param='abs(i_tu) * 1e6'
.meas tran dn_top_ua param='abs(i_td) * 1e6'

.end
