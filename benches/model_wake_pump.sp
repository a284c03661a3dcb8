Wake-up of the pump for the model
* ==============================================================================
* model_wake_pump.sp     Pump start after standby for the model
* ==============================================================================

.param period    = {1u / fref_mhz}
.param clk_div   = {4 * period}
.param wake_wait = 3
.param t_en      = 20n
.param t_pump    = {t_en + wake_wait * clk_div}
.param v_mid     = {vdd / 2}

.subckt pump_leg vctrl line_en cp_en up upb dn dnb vdd vss
xline  vss lout vctrl vss vss line_en ibias vdd vss  dll_vcdl
xcp    up upb dn dnb cp_en ibias vctrl vdd vss       dll_cp
cload  lout  vss 10f
cibias ibias vss 3f
.ends pump_leg

vsup   vdd   0 {vdd}
vhi    hi    0 {vdd}
vlo    lo    0 0
ven    en_s  0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
ren    en_s  en 200
vpen   pen_s 0 pwl(0 0 {t_pump} 0 {t_pump + 100p} {vdd})
rpen   pen_s pen 200

* line leaves standby at t_en, pump enabled wake_wait clk_div later
vpu    vpu 0 {v_mid}
vpd    vpd 0 {v_mid}
xpu    vpu en pen hi lo lo hi vdd 0  pump_leg
xpd    vpd en pen lo hi hi lo vdd 0  pump_leg

* Nothing here switches at the reference, so the step can be long. Trap
* integration rang on the held currents at steps of 25 ps and more (0.6% to
* 3% over the flat tail), so the deck uses gear, which holds them to 1e-5.
.options method=gear reltol=1e-3 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p 100n 0 100p
wrdata pump.txt i(vpu) i(vpd)
.endc
.end
