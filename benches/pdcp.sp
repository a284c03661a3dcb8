Detector and pump offset through both receivers
* ==============================================================================
* pdcp.sp                Net pump charge against phase error, one sample
* ==============================================================================

.param steps  = 100                 ; time steps a cycle
.param period = 2n                  ; set by the driver, 500 MHz
.param t_stop = 40n                 ; set by the driver, after the last reading of vctrl
.param t_arm  = 1n                  ; set by the driver, before the first falling edge

* ------------------------------------------------------------------------------
* Supply, pad and receivers
* ------------------------------------------------------------------------------
* The feedback receiver sees the spine's far end, as in the loop, because its
* delay and its offset both follow the slower edge there. The supply comes
* through 1 ohm and 1 nH onto the decoupling, as in the loop bench, because the
* cells' switching current bounces vdd while the receivers trip, which moves
* the far end and scales the offset.

vsup   vdd_s  0 {vdd}
rsup   vdd_s  vdd_l 1               ; supply feed
lsup   vdd_l  vdd   1n              ; bond wire
.include stimulus.spice
rref   sref   ref_in 50
cpr    ref_in 0 50f
xrxr   ref_in rref rrefbuf vdd vdd 0  dll_rx
xrxf   far    rfb  rfbbuf  vdd vdd 0  dll_rx
crb    rrefbuf 0 12f                ; line gate and divider on the reference side
cfb    rfbbuf  0 12f                ; the same load on the feedback side

* ------------------------------------------------------------------------------
* Detector, pump, filter, and the line for the pump's bias
* ------------------------------------------------------------------------------

* The detector is armed after the start, as the logic arms it. Armed from the
* operating point, its flops could start set and the pump would move vctrl
* before the first reset.
varm   arm_s  0 pwl(0 0 {t_arm} 0 {t_arm + 100p} {vdd})
rarm   arm_s  arm 200               ; logic output
xpfd   rref rrefbuf rfb arm linein up upb dn dnb early vdd 0  dll_pfd
xcp    up upb dn dnb vdd ibias vctrl vdd 0  dll_cp
xlf    vctrl 0 0 0 vdd 0  dll_lf
xline  0 lout vctrl 0 0 vdd ibias vdd 0  dll_vcdl
clin   linein 0 5f                  ; line input gate
clout  lout   0 10f                 ; spine driver input

* ------------------------------------------------------------------------------
* Spine driver and spine for the feedback
* ------------------------------------------------------------------------------
* Placed after the cells above, so that they draw the same mismatch for a seed
* as in a deck without the spine, and in dll_core's order.

rline  sfb    lineout 50            ; line output stage
clo    lineout 0 2f                 ; wire estimate, as in dll_core
xdrv   lineout near vdd vdd 0  dll_spine_drv
xspine near   far  0  dll_spine
xdecap vdd    0  dll_decap          ; decoupling of dll_core, last as there

* vctrl starts at v_mid, the centre of the lock points over bands and range
.ic v(vctrl)={vdd / 2}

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
wrdata pdcp.dat v(vctrl) v(ref_in) v(far)
.endc
.end
