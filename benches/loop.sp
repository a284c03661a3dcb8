Closed deskew loop on transistors with dll_ctrl by d_cosim
* ==============================================================================
* loop.sp                Closed loop, dll_ctrl cosimulated on vddd
* ==============================================================================
* Models, temperature, vdd, vddd and fref_mhz come from benches/loop.py, which
* also compiles dll_ctrl into dll_ctrl.vvp in the run folder. With force = 1
* the bench forces band_code through the register port and dll_ctrl then
* precharges, arms, enables the pump and sets lock. With force = 0 cfg_we
* never rises and dll_ctrl searches the band by itself. standby is high from
* t_sleep to t_wake, after the run's end unless benches/loop.py sets them, and
* the reference reaches the line only through dll_ctrl's own rx_en.

.param period    = {1u / fref_mhz}
.param band_code = 0
.param force     = 1
.param steps     = 100
.param cycles    = 300
.param t_stop    = {cycles * period}
.param t_rst     = {2 * period}
.param t_band    = {t_rst + 12 * period}
.param t_force   = {t_rst + 20 * period}
.param t_done    = {t_rst + 28 * period}
.param t_sleep   = {2 * t_stop}
.param t_wake    = {3 * t_stop}
.param b0        = {band_code - 2 * floor(band_code / 2)}
.param b1        = {floor(band_code / 2)}
.param edge      = 100p
* end of settings

* ------------------------------------------------------------------------------
* Supplies, analog through 1 ohm and 1 nH
* ------------------------------------------------------------------------------

vsup   vdd_s  0 {vdd}
vmeas  vdd_s  vdd_m 0
rsup   vdd_m  vdd_l 1
lsup   vdd_l  vdda 1n
vddd   vddd   0 {vddd}

* ------------------------------------------------------------------------------
* Reference through 50 ohm with 80 ps edges
* ------------------------------------------------------------------------------

vref   ref_s  0 pulse(0 {vdd} {period / 4} 80p 80p {period / 2 - 80p} {period})
rref   ref_s  ref_in 50
cpad   ref_in 0 50f

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------

xcore  ref_in far arm band0 band1 preset prechg top cp_en line_en rx_en spine_en
+      chk_en pass lead_ok lag_ok early clk_div vdda 0  dll_core

* ------------------------------------------------------------------------------
* Logic interface, kit cells on vddd
* ------------------------------------------------------------------------------
* Every logic output reaches its pin through a buffer, and every flag enters a
* buffer before its bridge.

.subckt logic_out d_in pin vddd vss
xbuf   pin d_in vddd vss  sg13g2_buf_1
.ends logic_out

.subckt logic_in pin d_out vddd vss
xbuf   d_out pin vddd vss  sg13g2_buf_1
.ends logic_in

xob1   band1_l  band1    vddd 0  logic_out
xob0   band0_l  band0    vddd 0  logic_out
xopre  preset_l preset   vddd 0  logic_out
xopch  prechg_l prechg   vddd 0  logic_out
xotop  top_l    top      vddd 0  logic_out
xoarm  arm_l    arm      vddd 0  logic_out
xocp   cp_en_l  cp_en    vddd 0  logic_out
xolin  line_en_l line_en vddd 0  logic_out
xorx   rx_en_l  rx_en    vddd 0  logic_out
xospn  spine_en_l spine_en vddd 0  logic_out
xochk  chk_en_l chk_en   vddd 0  logic_out
xolck  lock_l   lock     vddd 0  logic_out
xocf   cal_fail_l cal_fail vddd 0  logic_out
clock  lock     0 5f
ccf    cal_fail 0 5f

xiclk  clk_div  clk_div_b vddd 0  logic_in
xipas  pass     pass_b    vddd 0  logic_in
xilea  lead_ok  lead_b    vddd 0  logic_in
xilag  lag_ok   lag_b     vddd 0  logic_in
xiear  early    early_b   vddd 0  logic_in

* ------------------------------------------------------------------------------
* Bench stimulus: reset, then band_code and band_force when forced
* ------------------------------------------------------------------------------

vrst   rst_n  0 pwl(0 0 {t_rst} 0 {t_rst + edge} {vddd})
vstby  standby 0 pwl(0 0 {t_sleep} 0 {t_sleep + edge} {vddd} {t_wake} {vddd} {t_wake + edge} 0)
vwe    cfg_we 0 pwl(0 0 {t_band} 0 {t_band + edge} {force * vddd} {t_done} {force * vddd} {t_done + edge} 0)
va0    cfg_a0 0 pwl(0 0 {t_band} 0 {t_band + edge} {vddd} {t_force} {vddd} {t_force + edge} 0)
vw0    cfg_w0 0 pwl(0 0 {t_band} 0 {t_band + edge} {b0 * vddd} {t_force} {b0 * vddd} {t_force + edge} {vddd} {t_done} {vddd} {t_done + edge} 0)
vw1    cfg_w1 0 pwl(0 0 {t_band} 0 {t_band + edge} {b1 * vddd} {t_force} {b1 * vddd} {t_force + edge} 0)
vlow   low    0 0

* ------------------------------------------------------------------------------
* dll_ctrl
* ------------------------------------------------------------------------------
* No analog flag reports an up or dn pulse longer than a period yet, so slip is
* held low.

.model to_logic adc_bridge(in_low = {0.45 * vddd} in_high = {0.55 * vddd} rise_delay = 1p fall_delay = 1p)
.model to_pin   dac_bridge(out_low = 0 out_high = {vddd} t_rise = 20p t_fall = 20p)
.model ctrl     d_cosim(simulation = "ivlng" sim_args = ["dll_ctrl.vvp"] delay = 1p)

ain    [clk_div_b rst_n standby pass_b lead_b lag_b early_b low
+       low cfg_a0 low low low low low low cfg_w1 cfg_w0 cfg_we]
+      [d_clk d_rst d_stby d_pass d_lead d_lag d_early d_slip
+       d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_we]  to_logic

actrl  [d_clk d_rst d_stby d_pass d_lead d_lag d_early d_slip
+       d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_we]
+      [q_b1 q_b0 q_pre q_pch q_top q_arm q_cp q_lin q_rx q_spn q_chk q_lck q_cf
+       q_r7 q_r6 q_r5 q_r4 q_r3 q_r2 q_r1 q_r0]  ctrl

aout   [q_b1 q_b0 q_pre q_pch q_top q_arm q_cp q_lin q_rx q_spn q_chk q_lck q_cf]
+      [band1_l band0_l preset_l prechg_l top_l arm_l cp_en_l line_en_l rx_en_l
+       spine_en_l chk_en_l lock_l cal_fail_l]  to_pin

.options method=trap reltol=1e-3 rshunt=1e12

.csparam t_step = {period / steps}
.csparam t_end  = {t_stop}

.control
* ngspice drops trtol from 7 to 1 for the whole circuit once XSPICE devices are
* in it, which sets the step everywhere. trtol 3 keeps lock and the static error.
set xtrtol=3
set wr_singlescale
set wr_vecnames
set numdgt=12
tran $&t_step $&t_end 0 $&t_step
wrdata wave.txt v(ref_in) v(far) v(xcore.rref) v(xcore.rfb) v(xcore.linein) v(xcore.vctrl) v(pass) v(lead_ok) v(lag_ok) v(early) v(xcore.up) v(xcore.dn) v(clk_div) i(vmeas) v(arm) v(lock) v(cal_fail) i(vddd) v(band0) v(band1) v(cp_en) v(top) v(rst_n)
.endc
.end
