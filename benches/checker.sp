Checker windows and flags through both receivers
* ==============================================================================
* checker.sp             Lead and lag windows of dll_chk behind two dll_rx
* ==============================================================================
* Models, temperature, vdd, the cells and t_stop come from benches/checker.py,
* under signoff or by hand. The driver runs the transient in ngspice's pipe
* mode. It pauses the run at each searched phase error, reads the flags and
* extends vref and vfb, the PWL sources of stimulus.spice, with the cycles that
* follow. Afterwards stimulus.spice holds the walk as applied.

.param steps  = 50                  ; time steps a cycle at 600 MHz
.param t_stop = 500n                ; set by the driver, past the longest walk

* ------------------------------------------------------------------------------
* Supply, pads and receivers
* ------------------------------------------------------------------------------

vsup   vdd    0 {vdd}
.include stimulus.spice
rref   sref   ref_in 50
cpr    ref_in 0 50f
rfb    sfb    fb_in  50
cpf    fb_in  0 50f
xrxr   ref_in ref rbuf vdd vdd 0  dll_rx
xrxf   fb_in  fb  fbuf vdd vdd 0  dll_rx
crb    rbuf   0 15f                 ; line gate and divider on the reference side
cfb    fbuf   0 15f                 ; the same load on the feedback side

* ------------------------------------------------------------------------------
* Checker and the logic's synchroniser inputs
* ------------------------------------------------------------------------------

.subckt chk_load in out vdd vss
xp     out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn     out in vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends chk_load

xchk   ref fb vdd pass lead_ok lag_ok vdd 0  dll_chk
xsp    pass    spass vdd 0  chk_load
xsl    lead_ok slead vdd 0  chk_load
xsg    lag_ok  slag  vdd 0  chk_load

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.csparam t_step = {1u / 600 / steps}
.csparam t_end  = {t_stop}
.options method=trap reltol=1e-3 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
.endc
.end
