Edge sensitivity of the forward path to charge kicks
* ==============================================================================
* model_isf.sp           Charge kicks on the open forward path at its lock bias
* ==============================================================================
* model/isf.py sets the parameters and writes kicks.spice beside the deck: one
* current pulse a kick, each at a chosen phase of one cycle. A run with an
* empty kicks.spice is the pilot that places the kicks.

.param band   = 0                   ; set by the driver
.param vc     = 0.6                 ; set by the driver, the band's lock point
.param period = 2n                  ; set by the driver
.param t_stop = 40n                 ; set by the driver
.param steps  = 200                 ; time steps a cycle, as for jitter
.param edge   = 80p                 ; reference rise and fall at the pad
.param t_arm  = 3n                  ; line armed once the bias has its operating point
.param b0     = {band - 2 * floor(band / 2)}
.param b1     = {floor(band / 2)}

* ------------------------------------------------------------------------------
* Supply, reference, control pins
* ------------------------------------------------------------------------------

vsup   vdda    0 {vdd}
vref   ref_s   0 pulse(0 {vdd} {period / 4} {edge} {edge} {period / 2 - edge} {period})
rref   ref_s   ref_in 50
cpad   ref_in  0 50f
varm   arm_s   0 pulse(0 {vdd} {t_arm} 100p 100p 1 2)
rarm   arm_s   arm 200              ; control pins driven like logic outputs
vb0    band0_s 0 {b0 * vdd}
rb0    band0_s band0 200
vb1    band1_s 0 {b1 * vdd}
rb1    band1_s band1 200
vctl   vctrl   0 {vc}

xfwd   ref_in far arm band0 band1 vctrl vdda 0  loop_forward
.include kicks.spice

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.csparam t_step = {period / steps}
.csparam t_end  = {t_stop}
.options method=trap reltol=1e-3 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran $&t_step $&t_end 0 $&t_step
wrdata isf.txt v(ref_in) v(xfwd.xrx_ref.n1) v(xfwd.rref) v(xfwd.xrx_ref.b1) v(xfwd.rrefbuf) v(xfwd.xpfd.lgb) v(xfwd.linein) v(xfwd.xline.n1) v(xfwd.xline.n2) v(xfwd.xline.n3) v(xfwd.xline.n4) v(xfwd.xline.n5) v(xfwd.lineout) v(xfwd.xdrv.g1) v(xfwd.xdrv.g2) v(xfwd.xdrv.g3) v(xfwd.near) v(far) v(xfwd.xrx_fb.n1) v(xfwd.rfb) v(xfwd.xline.pbias) v(xfwd.xline.nbias)
rusage all
.endc
.end
