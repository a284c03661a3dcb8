* ==============================================================================
* dll_buf_load.spice     Twin of the reference buffer's fan-out, on the feedback buffer
* ==============================================================================
* The reference buffer drives the detector's line gate, its arm-flop clock and
* the divider's clock. This cell gives the feedback buffer the same gates, each
* with a like load behind it, so both buffers carry equal loads. The
* receivers' comparison edge is on out, which the buffer load does not move
* (rx bench, sens_out_per_buf), so the twin needs only the gates, not the
* detector and divider behind them.

.subckt dll_buf_load in vdd vss

* ------------------------------------------------------------------------------
* Line gate: NAND with arm, then the inverter into the line input
* ------------------------------------------------------------------------------
* arm is high in lock, so its input is tied on.
xng1    lgb   in    gx    vss   sg13_lv_nmos w=4u    l=0.13u   ; same as the line gate's clock input
xng2    gx    vdd   vss   vss   sg13_lv_nmos w=4u    l=0.13u   ; same as the line gate's arm input, on
xpg1    lgb   in    vdd   vdd   sg13_lv_pmos w=2u    l=0.13u   ; same as the line gate's clock input
xpg2    lgb   vdd   vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u   ; same as the line gate's arm input, off
xng3    lin   lgb   vss   vss   sg13_lv_nmos w=4u    l=0.13u   ; same as the line gate's output stage
xpg3    lin   lgb   vdd   vdd   sg13_lv_pmos w=8u    l=0.13u   ; same as the line gate's output stage
clin    lin   vss   6f                                         ; the line's input inverter

* ------------------------------------------------------------------------------
* Arm-flop clock: its inverter, and the flop's master clock pair
* ------------------------------------------------------------------------------
xnb     rbn   in    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u   ; same as the arm-flop clock inverter
xpb     rbn   in    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u   ; same as the arm-flop clock inverter
crbn    rbn   vss   1f                                         ; the arm flop's slave clock pair
xnm     mx    in    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u   ; same as the arm flop's master clock
xpm     mx    in    vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u   ; same as the arm flop's master clock
cmx     mx    vss   0.5f                                       ; wire estimate

* ------------------------------------------------------------------------------
* Divider clock: the four clocked devices of its first stage
* ------------------------------------------------------------------------------
xnd1    nd    in    vss   vss   sg13_lv_nmos w=0.6u  l=0.13u   ; same as the divider's evaluate clock
xnd2    nd    in    vss   vss   sg13_lv_nmos w=0.6u  l=0.13u   ; same as the divider's output clock
xpd1    nd    in    vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; same as the divider's data clock
xpd2    nd    in    vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; same as the divider's precharge clock
cnd     nd    vss   1f                                         ; the divider's internal nodes

.ends dll_buf_load
