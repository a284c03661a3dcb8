* ==============================================================================
* dll_spine_drv.spice    Tapered spine driver, parked low when disabled
* ==============================================================================

.subckt dll_spine_drv in out en vdd vss

* ------------------------------------------------------------------------------
* Taper with the enable gate in the third stage
* ------------------------------------------------------------------------------
* The NAND with en sits in the third stage, where its series pull-down costs
* little, so a low en parks out low through static gates and no node floats.
xp1     g1    in    vdd   vdd   sg13_lv_pmos w=4u    l=0.13u   ng=2  ; keeps in under 10 fF
xn1     g1    in    vss   vss   sg13_lv_nmos w=2u    l=0.13u         ; keeps in under 10 fF
xp2     g2    g1    vdd   vdd   sg13_lv_pmos w=20u   l=0.13u   ng=8  ; taper of 5
xn2     g2    g1    vss   vss   sg13_lv_nmos w=10u   l=0.13u   ng=4  ; taper of 5
xpg1    g3    g2    vdd   vdd   sg13_lv_pmos w=48u   l=0.13u   ng=16 ; taper of 3 for the NAND input
xpg2    g3    en    vdd   vdd   sg13_lv_pmos w=2u    l=0.13u         ; static, only holds g3 high when disabled
xng1    g3    g2    ng    vss   sg13_lv_nmos w=40u   l=0.13u   ng=16 ; two in series, sized as one 20 um
xng2    ng    en    vss   vss   sg13_lv_nmos w=40u   l=0.13u   ng=16 ; two in series, sized as one 20 um
xp4     out   g3    vdd   vdd   sg13_lv_pmos w=88u   l=0.13u   ng=32 ; about 27 ohm: far-end edge near the pad's
xn4     out   g3    vss   vss   sg13_lv_nmos w=44u   l=0.13u   ng=16 ; about 27 ohm: far-end edge near the pad's
cwire_g1    g1    vss   1f                                     ; wire estimate
cwire_g2    g2    vss   2f                                     ; wire estimate
cwire_g3    g3    vss   3f                                     ; wire estimate

.ends dll_spine_drv
