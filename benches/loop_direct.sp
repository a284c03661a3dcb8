Deskew loop on transistors with its pins driven directly
* ==============================================================================
* loop_direct.sp         dll_core from a preset vctrl, arm and pump driven by the bench
* ==============================================================================
* Models, temperature, vdd, the cells, band, vpreset, period, steps and
* t_stop come from the driver, under signoff or by hand: model/agree.py for
* the frequency step from lock, benches/loop.py (rearm_loop) for the arming
* test. The driver writes stimulus.spice beside the deck: vref, the reference
* at the pad (pulse or PWL), and varm and vcp, the arm and pump enable pins.
* The pins that the logic would hold run from fixed levels here.

.param band    = 0                  ; set by the driver
.param vpreset = 0.6                ; vctrl at the start, set by the driver
.param period  = 2n                 ; shortest reference period of the run
.param steps   = 100                ; time steps a period
.param t_stop  = 300n               ; set by the driver
.param b0      = {band - 2 * floor(band / 2)}
.param b1      = {floor(band / 2)}

* ------------------------------------------------------------------------------
* Supply through its bond wire, reference pad, pins
* ------------------------------------------------------------------------------

vsup   vdd_s  0 {vdd}
vmeas  vdd_s  vdd_m 0               ; supply current probe
rsup   vdd_m  vdd_l 1               ; supply feed
lsup   vdd_l  vdda 1n               ; bond wire

.include stimulus.spice
rref   ref_s  ref_in 50             ; 50 ohm reference source
cpad   ref_in 0 50f                 ; pad

* control pins through 200 ohm, as logic outputs drive them
rarm   arm_s    arm      200
rcp    cp_en_s  cp_en    200
vb0    band0_s  0 {b0 * vdd}
rb0    band0_s  band0    200
vb1    band1_s  0 {b1 * vdd}
rb1    band1_s  band1    200
von    on_s     0 {vdd}
rlen   on_s     line_en  200
rrxen  on_s     rx_en    200
rspen  on_s     spine_en 200
rchen  on_s     chk_en   200
voff   off_s    0 0
rpre   off_s    preset   200
rpch   off_s    prechg   200
rtop   off_s    top      200

xcore  ref_in far arm band0 band1 preset prechg top cp_en line_en rx_en spine_en
+      chk_en pass lead_ok lag_ok early clk_div vdda 0  dll_core
cclk   clk_div 0 10f                ; divider load

.ic v(xcore.vctrl)={vpreset}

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
wrdata wave.txt v(ref_in) v(far) v(xcore.rref) v(xcore.rfb) v(xcore.linein) v(xcore.vctrl) v(pass) v(lead_ok) v(lag_ok) v(early) v(xcore.up) v(xcore.dn) v(clk_div) i(vmeas)
.endc
.end
