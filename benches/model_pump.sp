Pump currents and filter capacitance against vctrl, on the line's bias
* ==============================================================================
* model_pump.sp          Pump current and vctrl capacitance for the model
* ==============================================================================

.param v_op   = {vdd / 2}
.csparam v_low  = 0.2
.csparam v_high = {vdd - 0.2}

.subckt pump_leg vctrl en up upb dn dnb vdd vss
xline  vss lout vctrl vss vss vdd ibias vdd vss  dll_vcdl
xcp    up upb dn dnb en ibias vctrl vdd vss      dll_cp
cload  lout  vss 10f
cibias ibias vss 3f
.ends pump_leg

vsup   vdd 0 {vdd}
vhi    hi  0 {vdd}
vlo    lo  0 0

* up held on and dn held on, both at the same vctrl
vu     vu  0 dc {v_op}
evd    vde 0 vu 0 1
vdm    vde vd 0
xu     vu  hi hi lo lo hi vdd 0  pump_leg
xd     vd  hi lo hi hi lo vdd 0  pump_leg

* loop node alone, pump enabled with both switches off, filter, line gate
vac    vn  0 dc {v_op} ac 1
xn     vn  hi lo hi lo hi vdd 0  pump_leg
xlf    vn  lo lo lo vdd 0  dll_lf

.options rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
set numdgt=9
dc vu $&v_low $&v_high 0.01
wrdata pump.txt i(vu) i(vdm)
ac lin 1 1meg 1meg
let c_vctrl = abs(imag(i(vac))) / (2 * pi * 1e6)
print c_vctrl
.endc
.end
