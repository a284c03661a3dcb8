* ==============================================================================
* dll_core.spice         Wiring of the deskew loop's analog cells
* ==============================================================================
* Decks include this level after the leaf cells. It is never listed as a cell,
* so the leaf cells keep their own views.

.subckt dll_core ref_in far arm band0 band1 preset prechg top cp_en line_en
+ rx_en spine_en chk_en pass lead_ok lag_ok early clk_div vdd vss

* ------------------------------------------------------------------------------
* Receivers
* ------------------------------------------------------------------------------
* Both receivers drive the detector, the checker and one equal buffer, so their
* delays cancel at lock.
xrx_ref     ref_in rref rrefbuf rx_en vdd vss   dll_rx
xrx_fb      far    rfb  rfbbuf  rx_en vdd vss   dll_rx
cwire_rref  rref   vss  4f                         ; wire estimate
cwire_rfb   rfb    vss  4f                         ; wire estimate
cwire_rrefb rrefbuf vss 3f                         ; wire estimate
cwire_rfbb  rfbbuf vss  3f                         ; wire estimate

* ------------------------------------------------------------------------------
* Detector, pump, filter
* ------------------------------------------------------------------------------
xpfd   rref rrefbuf rfb arm linein up upb dn dnb early vdd vss   dll_pfd
xcp    up upb dn dnb cp_en ibias vctrl vdd vss                   dll_cp
xlf    vctrl preset prechg top vdd vss                           dll_lf
cwire_vctrl vctrl vss 5f                           ; wire estimate
cwire_ibias ibias vss 3f                           ; wire estimate

* ------------------------------------------------------------------------------
* Line and spine
* ------------------------------------------------------------------------------
xline  linein lineout vctrl band0 band1 line_en ibias vdd vss   dll_vcdl
xdrv   lineout near spine_en vdd vss                             dll_spine_drv
xspine near far vss                                              dll_spine
cwire_linein  linein  vss 2f                       ; wire estimate
cwire_lineout lineout vss 2f                       ; wire estimate

* ------------------------------------------------------------------------------
* Divider, and the twin of the reference buffer's fan-out
* ------------------------------------------------------------------------------
* The feedback buffer sees the same gates of line gate, arm flop and divider
* as the reference buffer, in dll_buf_load.
xdiv      rrefbuf clk_div rx_en vdd vss                          dll_div4
xbufload  rfbbuf  vdd vss                                        dll_buf_load
cwire_div     clk_div vss 3f                       ; wire estimate

* ------------------------------------------------------------------------------
* Checker and decoupling
* ------------------------------------------------------------------------------
xchk   rref rfb chk_en pass lead_ok lag_ok vdd vss               dll_chk
xdecap vdd vss                                                   dll_decap

.ends dll_core
