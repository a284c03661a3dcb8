Forward delay against vctrl in one band, open loop
* ==============================================================================
* open_loop.sp           Receiver-to-receiver delay of one band at set vctrl points
* ==============================================================================
* Models, temperature, vdd, the cells, band, period and t_stop come from
* benches/loop.py (open_band), under signoff or by hand, and so does the
* forward path (benches/loop_forward.spice). The driver writes stimulus.spice
* beside the deck: varm and vhold. Each point disarms the line, sets vctrl at
* once so the bias settles while the line empties, then arms.

.param band   = 0                   ; set by the driver
.param period = 2.5n                ; set by the driver, the band's table reference
.param t_stop = 200n                ; set by the driver from the points
.param steps  = 50                  ; time steps a cycle
.param edge   = 80p                 ; reference rise and fall at the pad
.param b0     = {band - 2 * floor(band / 2)}
.param b1     = {floor(band / 2)}

* ------------------------------------------------------------------------------
* Supply, reference, control pins
* ------------------------------------------------------------------------------

vsup   vdda    0 {vdd}
vref   ref_s   0 pulse(0 {vdd} {period / 4} {edge} {edge} {period / 2 - edge} {period})
rref   ref_s   ref_in 50
cpad   ref_in  0 50f
.include stimulus.spice
rarm   arm_s   arm 200              ; control pins driven like logic outputs
vb0    band0_s 0 {b0 * vdd}
rb0    band0_s band0 200
vb1    band1_s 0 {b1 * vdd}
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
wrdata open.txt v(xfwd.rref) v(xfwd.linein) v(xfwd.rfb)
.endc
.end
