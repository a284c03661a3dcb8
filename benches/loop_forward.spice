* ==============================================================================
* loop_forward.spice     Forward path of the loop, pump parked as bias sink
* ==============================================================================
* Receivers, detector as launcher, line and spine, as wired in dll_core. The
* pump is disabled and only sinks the line's ibias, so vctrl is the bench's.

.subckt loop_forward ref_in far arm band0 band1 vctrl vdd vss
xrx_ref  ref_in rref rrefbuf vdd vdd vss  dll_rx
xrx_fb   far    rfb  rfbbuf  vdd vdd vss  dll_rx
xpfd     rref rrefbuf rfb arm linein up upb dn dnb early vdd vss  dll_pfd
xcp      up upb dn dnb vss ibias vctrl vdd vss  dll_cp
xline    linein lineout vctrl band0 band1 vdd ibias vdd vss  dll_vcdl
xdrv     lineout near vdd vdd vss  dll_spine_drv
xspine   near far vss  dll_spine
.ends loop_forward
