Detector and pump offset through both receivers
* ==============================================================================
* pdcp.sp                Net pump charge against phase error, one sample
* ==============================================================================
* Models, temperature, vdd, the cells, period and t_stop come from
* benches/pdcp.py, under signoff or by hand. The driver writes stimulus.spice
* beside the deck: vref and vfb, PWL sources whose rises hold zero error while
* the detector, bias and replica settle, then step the feedback through
* -30, 0 and +30 ps, a few cycles each. The run ends just after the last
* reading of vctrl, a quarter period before the next rise would come.

.param steps  = 100                 ; time steps a cycle
.param period = 2n                  ; set by the driver, 500 MHz
.param t_stop = 40n                 ; set by the driver, after the last reading of vctrl

* ------------------------------------------------------------------------------
* Supply, pads and receivers
* ------------------------------------------------------------------------------

vsup   vdd    0 {vdd}
.include stimulus.spice
rref   sref   ref_in 50
cpr    ref_in 0 50f
rfb    sfb    fb_in  50
cpf    fb_in  0 50f
xrxr   ref_in rref rrefbuf vdd vdd 0  dll_rx
xrxf   fb_in  rfb  rfbbuf  vdd vdd 0  dll_rx
crb    rrefbuf 0 12f                ; line gate and divider on the reference side
cfb    rfbbuf  0 12f                ; the same load on the feedback side

* ------------------------------------------------------------------------------
* Detector, pump, filter, and the line for the pump's bias
* ------------------------------------------------------------------------------

xpfd   rref rrefbuf rfb vdd linein up upb dn dnb early vdd 0  dll_pfd
xcp    up upb dn dnb vdd ibias vctrl vdd 0  dll_cp
xlf    vctrl 0 0 0 vdd 0  dll_lf
xline  0 lout vctrl 0 0 vdd ibias vdd 0  dll_vcdl
clin   linein 0 5f                  ; line input gate
clout  lout   0 10f                 ; spine driver input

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
wrdata pdcp.dat v(vctrl) v(ref_in)
.endc
.end
