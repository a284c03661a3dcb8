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
* A unit is a long bottom device under a short top device on the same gate.
* The top device holds the bottom drain, which raises the output resistance
* and keeps the switch nodes small. The sink and the up source are exactly two
* units each, and the up side is fed by one nmos unit, so both currents are
* 2 x I(ibias).
* The mirrors are never parked. Their gates carry several pF and took 100 to
* 250 ns to slew from the rails, so en only steers the settled currents. With
* the line disabled ibias carries no current and the mirrors draw none.

xnreft  ibias ibias rm    vss   sg13_lv_nmos w=6u    l=0.5u           ; unit top, holds the bottom drain
xnref   rm    ibias vss   vss   sg13_lv_nmos w=6u    l=4u             ; unit bottom, ibias near 0.5 V at 20 uA

xnlegt  vbp   ibias lm    vss   sg13_lv_nmos w=6u    l=0.5u           ; unit top, holds the bottom drain
xnleg   lm    ibias vss   vss   sg13_lv_nmos w=6u    l=4u             ; unit, feeds the pmos diode
xpdiot  vbp   vbp   dm    vdd   sg13_lv_pmos w=16u   l=0.5u           ; unit top, small drain at the switch
xpdio   dm    vbp   vdd   vdd   sg13_lv_pmos w=40u   l=4u             ; unit, low vdsat for the window top

cwire_vbp   vbp   vss  2f                                             ; wire estimate

* ------------------------------------------------------------------------------
* Current sources
* ------------------------------------------------------------------------------

xpsrc1t pu    vbp   um    vdd   sg13_lv_pmos w=16u   l=0.5u           ; unit top, small drain at the switch
xpsrc1  um    vbp   vdd   vdd   sg13_lv_pmos w=40u   l=4u             ; unit of the up source
xpsrc2t pu    vbp   um    vdd   sg13_lv_pmos w=16u   l=0.5u           ; unit top, small drain at the switch
xpsrc2  um    vbp   vdd   vdd   sg13_lv_pmos w=40u   l=4u             ; unit of the up source
xnsnk1t pn    ibias nm    vss   sg13_lv_nmos w=6u    l=0.5u           ; unit top, holds the bottom drain
xnsnk1  nm    ibias vss   vss   sg13_lv_nmos w=6u    l=4u             ; unit of the dn sink
xnsnk2t pn    ibias nm    vss   sg13_lv_nmos w=6u    l=0.5u           ; unit top, holds the bottom drain
xnsnk2  nm    ibias vss   vss   sg13_lv_nmos w=6u    l=4u             ; unit of the dn sink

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

xpenu   vctrl enb   su    vdd   sg13_lv_pmos w=4u    l=0.13u          ; static gate, a few mV at 60 uA
xnenu   vctrl en    su    vss   sg13_lv_nmos w=2u    l=0.13u          ; static gate, conducts at the window bottom
xpend   vctrl enb   sd    vdd   sg13_lv_pmos w=4u    l=0.13u          ; static gate, conducts at the window top
xnend   vctrl en    sd    vss   sg13_lv_nmos w=2u    l=0.13u          ; static gate, a few mV at 60 uA
xpoffu  dummy en    pu    vdd   sg13_lv_pmos w=1u    l=0.13u          ; holds pu while the pump is off
xnoffd  dummy enb   pn    vss   sg13_lv_nmos w=1u    l=0.13u          ; holds pn while the pump is off

* ------------------------------------------------------------------------------
* Replica buffer
* ------------------------------------------------------------------------------
* Two follower stages with nmos and pmos inputs share the output, so the dummy
* node follows vctrl over the whole window at 1.14 V, within a few tens of mV.

xnta    ta    ibias vss   vss   sg13_lv_nmos w=3u    l=4u             ; half unit, 10 uA tail
xna1    a1    vctrl ta    vss   sg13_lv_nmos w=2u    l=0.5u           ; input pair, weak inversion
xna2    dummy dummy ta    vss   sg13_lv_nmos w=2u    l=0.5u           ; input pair, weak inversion
xpa1    a1    a1    vdd   vdd   sg13_lv_pmos w=2u    l=1u             ; mirror load
xpa2    dummy a1    vdd   vdd   sg13_lv_pmos w=2u    l=1u             ; mirror load

xptb    tb    vbp   vdd   vdd   sg13_lv_pmos w=20u   l=4u             ; half unit, 10 uA tail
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
