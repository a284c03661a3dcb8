Noise into each node of the forward path at its switching points
* ==============================================================================
* model_isf_noise.sp     .noise at the bias points of each node's switching
* ==============================================================================
* model/isf.py sets the parameters, writes force.spice beside the deck and puts
* its noise runs in the control block. Each run forces one node and the net
* that drives its stage to their levels at one instant of the pilot's cycle,
* and reads the node's short-circuit noise current. The line's bias nodes and
* the arm flop's output are held at their pilot levels, so that the bias noise,
* which the model takes on its own, stays out. The default solver is kept,
* since KLU breaks .noise.
*
* A forced node's load does not change the current into its source, so the
* detector's clock inputs sit on a quiet net. A receiver output forced between
* the rails otherwise holds the detector's flops at their trip point, where the
* operating point often failed. The pump is left out for the same reason and
* a source sinks the line's ibias leg.

.param band   = 0                   ; set by the driver
.param vc     = 0.6                 ; set by the driver, the band's lock point
.param b0     = {band - 2 * floor(band / 2)}
.param b1     = {floor(band / 2)}

vsup   vdda    0 {vdd}
vref   ref_s   0 dc 0
rref   ref_s   ref_in 50
cpad   ref_in  0 50f
varm   arm_s   0 {vdd}
rarm   arm_s   arm 200
vb0    band0_s 0 {b0 * vdd}
rb0    band0_s band0 200
vb1    band1_s 0 {b1 * vdd}
rb1    band1_s band1 200
vctl   vctrl   0 dc {vc} ac 1

* ------------------------------------------------------------------------------
* Forward path as in benches/loop_forward.spice, detector clocks quiet
* ------------------------------------------------------------------------------

.subckt noise_forward ref_in far arm band0 band1 vctrl vdd vss
xrx_ref  ref_in rref rrefbuf vdd vdd vss  dll_rx
xrx_fb   far    rfb  rfbbuf  vdd vdd vss  dll_rx
xpfd     vss rrefbuf vss arm linein up upb dn dnb early vdd vss  dll_pfd
vib      ibias   vss 0.5
xline    linein lineout vctrl band0 band1 vdd ibias vdd vss  dll_vcdl
xdrv     lineout near vdd vdd vss  dll_spine_drv
xspine   near far vss  dll_spine
.ends noise_forward

xfwd   ref_in far arm band0 band1 vctrl vdda 0  noise_forward
.include force.spice

.options rshunt=1e9 gmin=1e-10
.control
set wr_singlescale
set wr_vecnames
set numdgt=9
set appendwrite
* noise runs
rusage all
.endc
.end
