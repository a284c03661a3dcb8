Disabled pump hold, dll_cp on the line's bias
* ==============================================================================
* pump_hold.sp           vctrl hold with the pump disabled
* ==============================================================================
* Models, temperature, vdd and fref_mhz come from signoff or benches/deck.py.

.param period  = {1u / fref_mhz}
.param t_hold0 = 40n
.param t_hold1 = {t_hold0 + 100 * period}
.param t_stop  = {t_hold1 + 2n}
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
voff   off_s 0 0
roff   off_s off 200
vhi    hi_s  0 {vdd}
rhi    hi_s  hi 200
vlo    lo_s  0 0
rlo    lo_s  lo 200

* reference and a feedback 600 ps late, through 50 ohm with 80 ps edges
vref   ref_s 0 pulse(0 {vdd} 1n 80p 80p {period / 2 - 80p} {period})
rref   ref_s ref 50
vfb    fb_s  0 pulse(0 {vdd} 1.6n 80p 80p {period / 2 - 80p} {period})
rfb    fb_s  fb 50
xpfd   ref ref fb hi linein up upb dn dnb early vdd 0  dll_pfd
clin   linein 0 5f

* ------------------------------------------------------------------------------
* Hold: pump disabled, detector switching, vctrl on the filter
* ------------------------------------------------------------------------------
* The pump at the window bottom takes up and dn crossed, so it sees long dn
* pulses, and the other two long up pulses.

xhl    hl off dn dnb up upb vdd 0  pump_leg
xhm    hm off up upb dn dnb vdd 0  pump_leg
xht    ht off up upb dn dnb vdd 0  pump_leg
xfl    hl lo lo lo vdd 0  dll_lf
xfm    hm lo lo lo vdd 0  dll_lf
xft    ht lo lo lo vdd 0  dll_lf
.ic v(hl)={v_low} v(hm)={v_mid} v(ht)={v_top}

.options method=trap reltol=1e-3 rshunt=1e12

* counts of iterations and equations, printed after the run for CI's budget
.options acct

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.tran 10p {t_stop} 0 40p
.meas tran d_hl find v(hl) at={t_hold0}
.meas tran d_hm find v(hm) at={t_hold0}
.meas tran d_ht find v(ht) at={t_hold0}
.meas tran e_hl find v(hl) at={t_hold1}
.meas tran e_hm find v(hm) at={t_hold1}
.meas tran e_ht find v(ht) at={t_hold1}
.meas tran hold_drift_mv param='max(max(abs(e_hl - d_hl), abs(e_hm - d_hm)), abs(e_ht - d_ht)) * 1000'

.end
