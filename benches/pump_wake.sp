Pump wake, dll_cp on the bias of a line leaving standby
* ==============================================================================
* pump_wake.sp           Pump currents when dll_ctrl arms after a wake
* ==============================================================================
* Models, temperature, vdd and fref_mhz come from signoff or benches/deck.py.

* dll_ctrl counts both waits in clk_div cycles. line_en to cp_en is BIAS_WAIT
* less PUMP_WAIT, and cp_en to arm is PUMP_WAIT. clk_div is written without
* spaces, because signoff only finds fref_mhz in it that way.
.param clk_div   = {4u/fref_mhz}
.param wake_wait = 3
.param pump_wait = 3
.param t_line    = 20n
.param t_cp      = {t_line + wake_wait * clk_div}
.param t_arm     = {t_cp + pump_wait * clk_div}
.param t_set0    = {t_line + 380n}
.param t_set1    = {t_line + 400n}
.param t_stop    = {t_set1 + 2n}
.param v_low     = 0.35
.param v_mid     = {vdd / 2}
.param v_top     = {vdd - 0.35}
.param i_dead    = 1u

* ------------------------------------------------------------------------------
* One pump on the bias of its own line
* ------------------------------------------------------------------------------
* The line's input is held low and its enable is the wake's line_en, so ibias
* starts from standby as it does in the loop.

.subckt pump_leg vctrl line_en cp_en up upb dn dnb vdd vss
xline  vss lout vctrl vss vss line_en ibias vdd vss  dll_vcdl
xcp    up upb dn dnb cp_en ibias vctrl vdd vss       dll_cp
cload  lout  vss 10f
cibias ibias vss 3f
.ends pump_leg

* ------------------------------------------------------------------------------
* Supply and drives
* ------------------------------------------------------------------------------
* Both enables are low at the operating point, which is the settled standby
* state.

vsup   vdd    0 {vdd}
vline  line_s 0 pwl(0 0 {t_line} 0 {t_line + 100p} {vdd})
rline  line_s line 200
vcp    cp_s   0 pwl(0 0 {t_cp} 0 {t_cp + 100p} {vdd})
rcp    cp_s   cp 200
vhi    hi_s   0 {vdd}
rhi    hi_s   hi 200
vlo    lo_s   0 0
rlo    lo_s   lo 200

* ------------------------------------------------------------------------------
* Wake: up or dn held on, vctrl held at the window ends and v_mid
* ------------------------------------------------------------------------------

vlu    vlu 0 {v_low}
vmu    vmu 0 {v_mid}
vtu    vtu 0 {v_top}
vld    vld 0 {v_low}
vmd    vmd 0 {v_mid}
vtd    vtd 0 {v_top}
xlu    vlu line cp hi lo lo hi vdd 0  pump_leg
xmu    vmu line cp hi lo lo hi vdd 0  pump_leg
xtu    vtu line cp hi lo lo hi vdd 0  pump_leg
xld    vld line cp lo hi hi lo vdd 0  pump_leg
xmd    vmd line cp lo hi hi lo vdd 0  pump_leg
xtd    vtd line cp lo hi hi lo vdd 0  pump_leg

.options method=trap reltol=1e-3 rshunt=1e12

* counts of iterations and equations, printed after the run for CI's budget
.options acct

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.tran 10p {t_stop} 0 100p
.meas tran i_lu_arm find i(vlu) at={t_arm}
.meas tran i_mu_arm find i(vmu) at={t_arm}
.meas tran i_tu_arm find i(vtu) at={t_arm}
.meas tran i_ld_arm find i(vld) at={t_arm}
.meas tran i_md_arm find i(vmd) at={t_arm}
.meas tran i_td_arm find i(vtd) at={t_arm}
.meas tran i_lu avg i(vlu) from={t_set0} to={t_set1}
.meas tran i_mu avg i(vmu) from={t_set0} to={t_set1}
.meas tran i_tu avg i(vtu) from={t_set0} to={t_set1}
.meas tran i_ld avg i(vld) from={t_set0} to={t_set1}
.meas tran i_md avg i(vmd) from={t_set0} to={t_set1}
.meas tran i_td avg i(vtd) from={t_set0} to={t_set1}
* A leg that settles below i_dead is a dead pump and reads as a failure.
.meas tran e_lu param='abs(i_lu) > i_dead ? abs(i_lu_arm / i_lu - 1) * 100 : 1000'
.meas tran e_mu param='abs(i_mu) > i_dead ? abs(i_mu_arm / i_mu - 1) * 100 : 1000'
.meas tran e_tu param='abs(i_tu) > i_dead ? abs(i_tu_arm / i_tu - 1) * 100 : 1000'
.meas tran e_ld param='abs(i_ld) > i_dead ? abs(i_ld_arm / i_ld - 1) * 100 : 1000'
.meas tran e_md param='abs(i_md) > i_dead ? abs(i_md_arm / i_md - 1) * 100 : 1000'
.meas tran e_td param='abs(i_td) > i_dead ? abs(i_td_arm / i_td - 1) * 100 : 1000'
.meas tran wake_error_pct param='max(max(max(e_lu, e_mu), max(e_tu, e_ld)), max(e_md, e_td))'
.meas tran arm_ns param='(t_arm - t_line) * 1e9'
.meas tran i_standby avg i(vsup) from=2n to={t_line - 2n}
.meas tran standby_leg_na param='abs(i_standby) / 6 * 1e9'
.meas tran up_mid_ua param='abs(i_mu) * 1e6'
.meas tran dn_mid_ua param='abs(i_md) * 1e6'

.end
