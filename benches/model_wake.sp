Wake-up of receiver, line bias and precharge
* ==============================================================================
* model_wake.sp          Start-up times after standby for the model
* ==============================================================================

.param period = {1u / fref_mhz}
.param t_en   = 20n

vsup   vdd   0 {vdd}
vhi    hi    0 {vdd}
vlo    lo    0 0
ven    en_s  0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
ren    en_s  en 200

* reference through 50 ohm with 80 ps edges
vref   ref_s 0 pulse(0 {vdd} 1n 80p 80p {period / 2 - 80p} {period})
rref   ref_s ref 50
cpad   ref   0 50f

* receiver enabled at t_en
xrx    ref rout rbuf en vdd 0  dll_rx
crout  rout 0 12f
crbuf  rbuf 0 15f

* line enabled at t_en, vctrl precharged from either rail
xlo    rbuf lo_out vlo  lo lo en ibias_lo vdd 0  dll_vcdl
xhi    rbuf hi_out vhi  lo lo en ibias_hi vdd 0  dll_vcdl
xflo   vlo lo en lo vdd 0  dll_lf
xfhi   vhi lo en lo vdd 0  dll_lf
xplo   lo hi lo hi en ibias_lo vlo vdd 0  dll_cp
xphi   lo hi lo hi en ibias_hi vhi vdd 0  dll_cp
clo    lo_out 0 15f
chi    hi_out 0 15f
.ic v(vlo)=0 v(vhi)={vdd}

* The pump's start from standby is in model_wake_pump.sp. The line at ss,
* the slowest start here, settles by about 55 ns.
.options method=trap reltol=1e-3 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p 100n 0 20p
wrdata wake.txt v(ref) v(rout) v(rbuf) v(lo_out) v(hi_out) v(vlo) v(vhi)
.endc
.end
