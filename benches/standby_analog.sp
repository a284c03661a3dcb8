Analog cells alone in standby, pins held low by kit buffers on vddd
* ==============================================================================
* standby_analog.sp      Analog cells in standby on both supplies
* ==============================================================================
* The corner, vdd, vddd, the cells and the run's length come from
* benches/standby_analog.py. It writes stimulus.spice beside the deck with the
* reference at the pad (vref) and the logic levels at the buffer inputs. Its
* copy of dll_core carries a 0 V meter in the supply of every cell.

.param vddd   = 1.2
.param period = 2n
.param steps  = 50
.param t_stop = 60n
.param t_max  = 40p

* ------------------------------------------------------------------------------
* Supplies, each through its own meter
* ------------------------------------------------------------------------------

vsup    vdd_s   0       {vdd}
vmeas   vdd_s   vdd_m   0
rsup    vdd_m   vdd_l   1
lsup    vdd_l   vdda    1n
vsupd   vddd_s  0       {vddd}
vmeasd  vddd_s  vddd    0

* ------------------------------------------------------------------------------
* Reference pad and logic levels
* ------------------------------------------------------------------------------

.include stimulus.spice
rref    ref_s   ref_in  50
cpad    ref_in  0       50f

* ------------------------------------------------------------------------------
* Analog cells
* ------------------------------------------------------------------------------

xcore   ref_in far arm band0 band1 preset prechg top cp_en line_en rx_en spine_en
+       chk_en pass lead_ok lag_ok early clk_div vdda 0  dll_core

* ------------------------------------------------------------------------------
* Logic interface, kit cells on vddd
* ------------------------------------------------------------------------------
* As in the loop bench, every pin is driven by a buffer and every flag enters
* one, so the leakage of the logic's own ports is left out.

.subckt logic_out d_in pin vddd vss
xbuf    pin d_in vddd vss  sg13g2_buf_1
.ends logic_out

.subckt logic_in pin d_out vddd vss
xbuf    d_out pin vddd vss  sg13g2_buf_1
.ends logic_in

xob1    band1_l     band1       vddd 0  logic_out
xob0    band0_l     band0       vddd 0  logic_out
xopre   preset_l    preset      vddd 0  logic_out
xopch   prechg_l    prechg      vddd 0  logic_out
xotop   top_l       top         vddd 0  logic_out
xoarm   arm_l       arm         vddd 0  logic_out
xocp    cp_en_l     cp_en       vddd 0  logic_out
xolin   line_en_l   line_en     vddd 0  logic_out
xorx    rx_en_l     rx_en       vddd 0  logic_out
xospn   spine_en_l  spine_en    vddd 0  logic_out
xochk   chk_en_l    chk_en      vddd 0  logic_out

xiclk   clk_div     clk_div_b   vddd 0  logic_in
xipas   pass        pass_b      vddd 0  logic_in
xilea   lead_ok     lead_b      vddd 0  logic_in
xilag   lag_ok      lag_b       vddd 0  logic_in
xiear   early       early_b     vddd 0  logic_in

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.options method=trap reltol=1e-3 rshunt=1e12

.csparam t_step = {period / steps}
.csparam t_end  = {t_stop}
.csparam t_lim  = {t_max}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran $&t_step $&t_end 0 $&t_lim
wrdata wave.txt i(vmeas) i(vmeasd) v(ref_in) v(clk_div) v(xcore.rref) v(xcore.vctrl) v(arm) v(band0) v(band1) v(preset) v(prechg) v(top) v(cp_en) v(line_en) v(rx_en) v(spine_en) v(chk_en)
* cell meters
.endc
.end
