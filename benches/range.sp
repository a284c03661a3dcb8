Forward path, receiver to receiver, every band at seven vctrl points
* ==============================================================================
* range.sp               Forward delay of every band at one corner
* ==============================================================================
* Models, temperature and vdd come from signoff or benches/deck.py, and
* benches/range_post.py turns the delays into the range figures. d<band><point>
* is the delay at point 0 to 6: 0.30 V, the window bottom, 0.45 V, v_mid,
* vdd - 0.45 V, the window top and vdd - 0.30 V.

.param period  = 2.5n
.param edge    = 6
.param t_gate  = {period * 4.1}
.param t_stop  = {period * (edge + 3)}
.param v_floor = 0.30
.param v_low   = 0.35
.param v_mid   = {vdd / 2}
.param v_high  = {vdd - 0.35}
.param v_ceil  = {vdd - 0.30}

* ------------------------------------------------------------------------------
* Forward path with its own receivers, detector gate and spine
* ------------------------------------------------------------------------------
* The line starts empty, so the n-th edge into it is the n-th out of the
* feedback receiver. The disabled pump is the line's ibias sink.

.subckt forward ref_in vctrl band0 band1 vdd vss
xrx_ref  ref_in rref rrefbuf vdd vdd vss  dll_rx
xrx_fb   far    rfb  rfbbuf  vdd vdd vss  dll_rx
xpfd     rref rrefbuf rfb vdd linein up upb dn dnb early vdd vss  dll_pfd
xcp      up upb dn dnb vss ibias vctrl vdd vss  dll_cp
xline    linein lineout vctrl band0 band1 vdd ibias vdd vss  dll_vcdl
xdrv     lineout near vdd vdd vss  dll_spine_drv
xspine   near far vss  dll_spine
cdiv     rrefbuf vss 6f
cdivf    rfbbuf  vss 6f
.ends forward

* ------------------------------------------------------------------------------
* Supply, reference and band levels
* ------------------------------------------------------------------------------

vsup   vdd   0 {vdd}
vref   ref_s 0 pulse(0 {vdd} {period / 4} 80p 80p {period / 2 - 80p} {period})
rref   ref_s ref_in 50
cpad   ref_in 0 50f
vhi    hi    0 {vdd}
vlo    lo    0 0

* ------------------------------------------------------------------------------
* Band and vctrl points
* ------------------------------------------------------------------------------

* band 0
vc00  vc00 0 {v_floor}
x00   ref_in vc00 lo lo vdd 0  forward
vc01  vc01 0 {v_low}
x01   ref_in vc01 lo lo vdd 0  forward
vc02  vc02 0 {v_low + 0.1}
x02   ref_in vc02 lo lo vdd 0  forward
vc03  vc03 0 {v_mid}
x03   ref_in vc03 lo lo vdd 0  forward
vc04  vc04 0 {v_high - 0.1}
x04   ref_in vc04 lo lo vdd 0  forward
vc05  vc05 0 {v_high}
x05   ref_in vc05 lo lo vdd 0  forward
vc06  vc06 0 {v_ceil}
x06   ref_in vc06 lo lo vdd 0  forward

* band 1
vc10  vc10 0 {v_floor}
x10   ref_in vc10 hi lo vdd 0  forward
vc11  vc11 0 {v_low}
x11   ref_in vc11 hi lo vdd 0  forward
vc12  vc12 0 {v_low + 0.1}
x12   ref_in vc12 hi lo vdd 0  forward
vc13  vc13 0 {v_mid}
x13   ref_in vc13 hi lo vdd 0  forward
vc14  vc14 0 {v_high - 0.1}
x14   ref_in vc14 hi lo vdd 0  forward
vc15  vc15 0 {v_high}
x15   ref_in vc15 hi lo vdd 0  forward
vc16  vc16 0 {v_ceil}
x16   ref_in vc16 hi lo vdd 0  forward

* band 2
vc20  vc20 0 {v_floor}
x20   ref_in vc20 lo hi vdd 0  forward
vc21  vc21 0 {v_low}
x21   ref_in vc21 lo hi vdd 0  forward
vc22  vc22 0 {v_low + 0.1}
x22   ref_in vc22 lo hi vdd 0  forward
vc23  vc23 0 {v_mid}
x23   ref_in vc23 lo hi vdd 0  forward
vc24  vc24 0 {v_high - 0.1}
x24   ref_in vc24 lo hi vdd 0  forward
vc25  vc25 0 {v_high}
x25   ref_in vc25 lo hi vdd 0  forward
vc26  vc26 0 {v_ceil}
x26   ref_in vc26 lo hi vdd 0  forward

* band 3
vc30  vc30 0 {v_floor}
x30   ref_in vc30 hi hi vdd 0  forward
vc31  vc31 0 {v_low}
x31   ref_in vc31 hi hi vdd 0  forward
vc32  vc32 0 {v_low + 0.1}
x32   ref_in vc32 hi hi vdd 0  forward
vc33  vc33 0 {v_mid}
x33   ref_in vc33 hi hi vdd 0  forward
vc34  vc34 0 {v_high - 0.1}
x34   ref_in vc34 hi hi vdd 0  forward
vc35  vc35 0 {v_high}
x35   ref_in vc35 hi hi vdd 0  forward
vc36  vc36 0 {v_ceil}
x36   ref_in vc36 hi hi vdd 0  forward

.options method=trap reltol=1e-3 rshunt=1e12

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.tran {period / 50} {t_stop} 0 {period / 50}
.meas tran g00 trig v(x00.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x00.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l00 trig v(x00.linein) val={vdd / 2} rise={edge} targ v(x00.rfb) val={vdd / 2} rise={edge}
.meas tran d00 param='g00 + l00'
.meas tran g01 trig v(x01.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x01.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l01 trig v(x01.linein) val={vdd / 2} rise={edge} targ v(x01.rfb) val={vdd / 2} rise={edge}
.meas tran d01 param='g01 + l01'
.meas tran g02 trig v(x02.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x02.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l02 trig v(x02.linein) val={vdd / 2} rise={edge} targ v(x02.rfb) val={vdd / 2} rise={edge}
.meas tran d02 param='g02 + l02'
.meas tran g03 trig v(x03.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x03.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l03 trig v(x03.linein) val={vdd / 2} rise={edge} targ v(x03.rfb) val={vdd / 2} rise={edge}
.meas tran d03 param='g03 + l03'
.meas tran g04 trig v(x04.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x04.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l04 trig v(x04.linein) val={vdd / 2} rise={edge} targ v(x04.rfb) val={vdd / 2} rise={edge}
.meas tran d04 param='g04 + l04'
.meas tran g05 trig v(x05.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x05.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l05 trig v(x05.linein) val={vdd / 2} rise={edge} targ v(x05.rfb) val={vdd / 2} rise={edge}
.meas tran d05 param='g05 + l05'
.meas tran g06 trig v(x06.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x06.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l06 trig v(x06.linein) val={vdd / 2} rise={edge} targ v(x06.rfb) val={vdd / 2} rise={edge}
.meas tran d06 param='g06 + l06'

.meas tran g10 trig v(x10.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x10.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l10 trig v(x10.linein) val={vdd / 2} rise={edge} targ v(x10.rfb) val={vdd / 2} rise={edge}
.meas tran d10 param='g10 + l10'
.meas tran g11 trig v(x11.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x11.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l11 trig v(x11.linein) val={vdd / 2} rise={edge} targ v(x11.rfb) val={vdd / 2} rise={edge}
.meas tran d11 param='g11 + l11'
.meas tran g12 trig v(x12.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x12.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l12 trig v(x12.linein) val={vdd / 2} rise={edge} targ v(x12.rfb) val={vdd / 2} rise={edge}
.meas tran d12 param='g12 + l12'
.meas tran g13 trig v(x13.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x13.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l13 trig v(x13.linein) val={vdd / 2} rise={edge} targ v(x13.rfb) val={vdd / 2} rise={edge}
.meas tran d13 param='g13 + l13'
.meas tran g14 trig v(x14.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x14.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l14 trig v(x14.linein) val={vdd / 2} rise={edge} targ v(x14.rfb) val={vdd / 2} rise={edge}
.meas tran d14 param='g14 + l14'
.meas tran g15 trig v(x15.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x15.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l15 trig v(x15.linein) val={vdd / 2} rise={edge} targ v(x15.rfb) val={vdd / 2} rise={edge}
.meas tran d15 param='g15 + l15'
.meas tran g16 trig v(x16.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x16.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l16 trig v(x16.linein) val={vdd / 2} rise={edge} targ v(x16.rfb) val={vdd / 2} rise={edge}
.meas tran d16 param='g16 + l16'

.meas tran g20 trig v(x20.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x20.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l20 trig v(x20.linein) val={vdd / 2} rise={edge} targ v(x20.rfb) val={vdd / 2} rise={edge}
.meas tran d20 param='g20 + l20'
.meas tran g21 trig v(x21.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x21.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l21 trig v(x21.linein) val={vdd / 2} rise={edge} targ v(x21.rfb) val={vdd / 2} rise={edge}
.meas tran d21 param='g21 + l21'
.meas tran g22 trig v(x22.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x22.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l22 trig v(x22.linein) val={vdd / 2} rise={edge} targ v(x22.rfb) val={vdd / 2} rise={edge}
.meas tran d22 param='g22 + l22'
.meas tran g23 trig v(x23.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x23.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l23 trig v(x23.linein) val={vdd / 2} rise={edge} targ v(x23.rfb) val={vdd / 2} rise={edge}
.meas tran d23 param='g23 + l23'
.meas tran g24 trig v(x24.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x24.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l24 trig v(x24.linein) val={vdd / 2} rise={edge} targ v(x24.rfb) val={vdd / 2} rise={edge}
.meas tran d24 param='g24 + l24'
.meas tran g25 trig v(x25.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x25.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l25 trig v(x25.linein) val={vdd / 2} rise={edge} targ v(x25.rfb) val={vdd / 2} rise={edge}
.meas tran d25 param='g25 + l25'
.meas tran g26 trig v(x26.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x26.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l26 trig v(x26.linein) val={vdd / 2} rise={edge} targ v(x26.rfb) val={vdd / 2} rise={edge}
.meas tran d26 param='g26 + l26'

.meas tran g30 trig v(x30.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x30.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l30 trig v(x30.linein) val={vdd / 2} rise={edge} targ v(x30.rfb) val={vdd / 2} rise={edge}
.meas tran d30 param='g30 + l30'
.meas tran g31 trig v(x31.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x31.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l31 trig v(x31.linein) val={vdd / 2} rise={edge} targ v(x31.rfb) val={vdd / 2} rise={edge}
.meas tran d31 param='g31 + l31'
.meas tran g32 trig v(x32.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x32.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l32 trig v(x32.linein) val={vdd / 2} rise={edge} targ v(x32.rfb) val={vdd / 2} rise={edge}
.meas tran d32 param='g32 + l32'
.meas tran g33 trig v(x33.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x33.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l33 trig v(x33.linein) val={vdd / 2} rise={edge} targ v(x33.rfb) val={vdd / 2} rise={edge}
.meas tran d33 param='g33 + l33'
.meas tran g34 trig v(x34.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x34.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l34 trig v(x34.linein) val={vdd / 2} rise={edge} targ v(x34.rfb) val={vdd / 2} rise={edge}
.meas tran d34 param='g34 + l34'
.meas tran g35 trig v(x35.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x35.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l35 trig v(x35.linein) val={vdd / 2} rise={edge} targ v(x35.rfb) val={vdd / 2} rise={edge}
.meas tran d35 param='g35 + l35'
.meas tran g36 trig v(x36.rref) val={vdd / 2} rise=1 td={t_gate} targ v(x36.linein) val={vdd / 2} rise=1 td={t_gate}
.meas tran l36 trig v(x36.linein) val={vdd / 2} rise={edge} targ v(x36.rfb) val={vdd / 2} rise={edge}
.meas tran d36 param='g36 + l36'
.end
