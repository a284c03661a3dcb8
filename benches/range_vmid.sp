Forward delay of one band at v_mid, armed once on an empty line
* ==============================================================================
* range_vmid.sp          Receiver-to-receiver delay of one band at v_mid
* ==============================================================================
* Models, temperature, vdd, the cells, period and t_stop come from
* benches/range.py, and so does the forward path (benches/loop_forward.spice).
* The driver writes stimulus.spice beside the deck: varm, vb0 and vb1. The
* line is empty from the operating point and is armed once.

.param period = 1.6667n             ; set by the driver, 600 MHz
.param t_stop = 25n                 ; set by the driver
.param steps  = 50                  ; time steps a cycle
.param edge   = 80p                 ; reference rise and fall at the pad

* ------------------------------------------------------------------------------
* Supply, reference, control pins
* ------------------------------------------------------------------------------

vsup   vdda    0 {vdd}
vref   ref_s   0 pulse(0 {vdd} {period / 4} {edge} {edge} {period / 2 - edge} {period})
rref   ref_s   ref_in 50
cpad   ref_in  0 50f
vhold  vctrl   0 {vdd / 2}
.include stimulus.spice
rarm   arm_s   arm 200              ; control pins driven like logic outputs
rb0    band0_s band0 200
rb1    band1_s band1 200

xfwd   ref_in far arm band0 band1 vctrl vdda 0  loop_forward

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
wrdata vmid.txt v(xfwd.rref) v(xfwd.linein) v(xfwd.rfb)
.endc
.end
