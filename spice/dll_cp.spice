* ==============================================================================
* dll_cp.spice           Current-steering charge pump with replica buffer
* ==============================================================================

.subckt dll_cp up upb dn dnb en ibias vctrl vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

xpenb   enb   en    vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u          ; static gate, leakage only
xnenb   enb   en    vss   vss   sg13_lv_nmos w=0.15u l=0.13u          ; static gate, leakage only

* ------------------------------------------------------------------------------
* Reference and mirror gates
* ------------------------------------------------------------------------------
* A unit is a bottom device under a shorter top device on the same gate.
* The top device holds the bottom drain, which raises the output resistance
* and keeps the switch nodes small. The sink and the up source are two units
* each, and the pmos diode is two units fed by two nmos units, so both currents
* are 2 x I(ibias). The doubled diode feed charges vbp twice as fast after a
* wake, which matters most at the window bottom, where the line's leg carries
* least current. The nmos bottoms are 1.5u long, at the W/L of the 2u units,
* because their gate charge on ibias sets the last of the start there.
* The mirrors are never parked, so en only steers the settled currents. With
* the line disabled ibias carries no current, the mirrors draw none, and both
* gates drift towards their rails. The units are kept short so that both gates
* slew back and settle before dll_ctrl arms, 40 ns after the line's enable at
* 600 MHz, even at the window bottom where the leg carries least current.
* Units 4u long put several pF on vbp, which then took over 100 ns.

xnreft  ibias ibias rm    vss   sg13_lv_nmos w=6u    l=0.5u           ; unit top, holds the bottom drain
xnref   rm    ibias vss   vss   sg13_lv_nmos w=2.25u l=1.5u           ; unit bottom, ibias near 0.5 V at 20 uA

xnleg1t vbp   ibias lm    vss   sg13_lv_nmos w=6u    l=0.5u           ; unit top, holds the bottom drain
xnleg1  lm    ibias vss   vss   sg13_lv_nmos w=2.25u l=1.5u           ; unit, feeds the pmos diode
xnleg2t vbp   ibias lm    vss   sg13_lv_nmos w=6u    l=0.5u           ; unit top, holds the bottom drain
xnleg2  lm    ibias vss   vss   sg13_lv_nmos w=2.25u l=1.5u           ; unit, feeds the pmos diode
xpdio1t vbp   vbp   dm    vdd   sg13_lv_pmos w=16u   l=0.5u           ; unit top, small drain at the switch
xpdio1  dm    vbp   vdd   vdd   sg13_lv_pmos w=8u    l=0.8u           ; unit, W/L 10 for a low vdsat at the window top
xpdio2t vbp   vbp   dm    vdd   sg13_lv_pmos w=16u   l=0.5u           ; unit top, small drain at the switch
xpdio2  dm    vbp   vdd   vdd   sg13_lv_pmos w=8u    l=0.8u           ; unit, W/L 10 for a low vdsat at the window top

cwire_vbp   vbp   vss  2f                                             ; wire estimate

* ------------------------------------------------------------------------------
* Current sources
* ------------------------------------------------------------------------------

xpsrc1t pu    vbp   um    vdd   sg13_lv_pmos w=16u   l=0.5u           ; unit top, small drain at the switch
xpsrc1  um    vbp   vdd   vdd   sg13_lv_pmos w=8u    l=0.8u           ; unit of the up source
xpsrc2t pu    vbp   um    vdd   sg13_lv_pmos w=16u   l=0.5u           ; unit top, small drain at the switch
xpsrc2  um    vbp   vdd   vdd   sg13_lv_pmos w=8u    l=0.8u           ; unit of the up source
xnsnk1t pn    ibias nm    vss   sg13_lv_nmos w=6u    l=0.5u           ; unit top, holds the bottom drain
xnsnk1  nm    ibias vss   vss   sg13_lv_nmos w=2.25u l=1.5u           ; unit of the dn sink
xnsnk2t pn    ibias nm    vss   sg13_lv_nmos w=6u    l=0.5u           ; unit top, holds the bottom drain
xnsnk2  nm    ibias vss   vss   sg13_lv_nmos w=2.25u l=1.5u           ; unit of the dn sink

cwire_pu    pu    vss  2f                                             ; wire estimate
cwire_pn    pn    vss  2f                                             ; wire estimate

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
* Each pair commutes at the crossing of its complementary inputs, so the up and
* dn pairs switch together when their edges arrive together.

xpup    su    upb   pu    vdd   sg13_lv_pmos w=4u    l=0.13u          ; 40 uA near vctrl, small charge
xpupd   dummy up    pu    vdd   sg13_lv_pmos w=4u    l=0.13u          ; matches xpup
xndn    sd    dn    pn    vss   sg13_lv_nmos w=6u    l=0.13u          ; keeps pn near vctrl at the window top
xndnd   dummy dnb   pn    vss   sg13_lv_nmos w=6u    l=0.13u          ; matches xndn

cwire_su    su    vss  1f                                             ; wire estimate
cwire_sd    sd    vss  1f                                             ; wire estimate

* ------------------------------------------------------------------------------
* Enable gates
* ------------------------------------------------------------------------------
* With en low the vctrl side of both pairs is open whatever up and dn do, and
* both currents flow into the replica node, so they are settled when en rises.
* The gates are wide because the drop across them moves the switch nodes
* between the replica and vctrl phases, and the charge that takes is lost
* from the pulse, most at the ends of the window.

xpenu   vctrl enb   su    vdd   sg13_lv_pmos w=12u   l=0.13u          ; static gate, small drop at the window top
xnenu   vctrl en    su    vss   sg13_lv_nmos w=6u    l=0.13u          ; static gate, small drop at the window bottom
xpend   vctrl enb   sd    vdd   sg13_lv_pmos w=12u   l=0.13u          ; static gate, small drop at the window top
xnend   vctrl en    sd    vss   sg13_lv_nmos w=6u    l=0.13u          ; static gate, small drop at the window bottom
xpoffu  dummy en    pu    vdd   sg13_lv_pmos w=1u    l=0.13u          ; holds pu while the pump is off
xnoffd  dummy enb   pn    vss   sg13_lv_nmos w=1u    l=0.13u          ; holds pn while the pump is off

* ------------------------------------------------------------------------------
* Replica buffer
* ------------------------------------------------------------------------------
* Two follower stages with nmos and pmos inputs share the output, so the dummy
* node follows vctrl over the whole window at 1.14 V, within a few tens of mV.

xnta    ta    ibias vss   vss   sg13_lv_nmos w=1.125u l=1.5u           ; half unit, 10 uA tail
xna1    a1    vctrl ta    vss   sg13_lv_nmos w=2u    l=0.5u           ; input pair, weak inversion
xna2    dummy dummy ta    vss   sg13_lv_nmos w=2u    l=0.5u           ; input pair, weak inversion
xpa1    a1    a1    vdd   vdd   sg13_lv_pmos w=2u    l=1u             ; mirror load
xpa2    dummy a1    vdd   vdd   sg13_lv_pmos w=2u    l=1u             ; mirror load

xptb    tb    vbp   vdd   vdd   sg13_lv_pmos w=4u    l=0.8u           ; half unit, 10 uA tail
xpb1    b1    vctrl tb    vdd   sg13_lv_pmos w=4u    l=0.5u           ; input pair, weak inversion
xpb2    dummy dummy tb    vdd   sg13_lv_pmos w=4u    l=0.5u           ; input pair, weak inversion
xnb1    b1    b1    vss   vss   sg13_lv_nmos w=1u    l=1u             ; mirror load
xnb2    dummy b1    vss   vss   sg13_lv_nmos w=1u    l=1u             ; mirror load

xcdum   dummy vss   cap_cmim w=12u l=12u                              ; holds dummy through unequal pulses

cwire_ta    ta    vss  1f                                             ; wire estimate
cwire_tb    tb    vss  1f                                             ; wire estimate
cwire_a1    a1    vss  1f                                             ; wire estimate
cwire_b1    b1    vss  1f                                             ; wire estimate
cwire_dummy dummy vss  3f                                             ; wire estimate

.ends dll_cp
