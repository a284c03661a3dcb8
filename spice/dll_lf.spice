* ==============================================================================
* dll_lf.spice           Loop filter capacitor with preset and precharge
* ==============================================================================

.subckt dll_lf vctrl preset prechg top vdd vss

* ------------------------------------------------------------------------------
* Filter capacitor
* ------------------------------------------------------------------------------

xc1     vctrl vss   cap_cmim w=16u l=16u                              ; quarter of 1.5 pF
xc2     vctrl vss   cap_cmim w=16u l=16u                              ; quarter of 1.5 pF
xc3     vctrl vss   cap_cmim w=16u l=16u                              ; quarter of 1.5 pF
xc4     vctrl vss   cap_cmim w=16u l=16u                              ; quarter of 1.5 pF

* ------------------------------------------------------------------------------
* Control decode
* ------------------------------------------------------------------------------

xppreb  presetb preset vdd vdd  sg13_lv_pmos w=1u    l=0.13u          ; drives the preset gate
xnpreb  presetb preset vss vss  sg13_lv_nmos w=0.5u  l=0.13u          ; drives the preset gate
xppchb  prechgb prechg vdd vdd  sg13_lv_pmos w=1u    l=0.13u          ; drives the divider head
xnpchb  prechgb prechg vss vss  sg13_lv_nmos w=0.5u  l=0.13u          ; drives the divider head
xptopb  topb  top   vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u          ; static select
xntopb  topb  top   vss   vss   sg13_lv_nmos w=0.15u l=0.13u          ; static select

* midb = nand(prechg, topb), highb = nand(prechg, top)
xpmid1  midb  prechg vdd  vdd   sg13_lv_pmos w=0.6u  l=0.13u          ; gate drive into 6u of gates
xpmid2  midb  topb  vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u          ; gate drive into 6u of gates
xnmid1  midb  prechg nm   vss   sg13_lv_nmos w=0.6u  l=0.13u          ; gate drive into 6u of gates
xnmid2  nm    topb  vss   vss   sg13_lv_nmos w=0.6u  l=0.13u          ; gate drive into 6u of gates
xpmid3  mid   midb  vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u          ; gate drive into 6u of gates
xnmid3  mid   midb  vss   vss   sg13_lv_nmos w=0.3u  l=0.13u          ; gate drive into 6u of gates

xphi1   highb prechg vdd  vdd   sg13_lv_pmos w=0.6u  l=0.13u          ; gate drive into 6u of gates
xphi2   highb top   vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u          ; gate drive into 6u of gates
xnhi1   highb prechg nh   vss   sg13_lv_nmos w=0.6u  l=0.13u          ; gate drive into 6u of gates
xnhi2   nh    top   vss   vss   sg13_lv_nmos w=0.6u  l=0.13u          ; gate drive into 6u of gates
xphi3   high  highb vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u          ; gate drive into 6u of gates
xnhi3   high  highb vss   vss   sg13_lv_nmos w=0.3u  l=0.13u          ; gate drive into 6u of gates

cwire_presetb presetb vss 2f                                          ; wire estimate
cwire_prechgb prechgb vss 2f                                          ; wire estimate
cwire_topb    topb    vss 1f                                          ; wire estimate
cwire_midb    midb    vss 1f                                          ; wire estimate
cwire_mid     mid     vss 2f                                          ; wire estimate
cwire_highb   highb   vss 1f                                          ; wire estimate
cwire_high    high    vss 2f                                          ; wire estimate
cwire_nm      nm      vss 1f                                          ; wire estimate
cwire_nh      nh      vss 1f                                          ; wire estimate

* ------------------------------------------------------------------------------
* Preset
* ------------------------------------------------------------------------------

xpset   vctrl presetb vdd vdd   sg13_lv_pmos w=3u    l=0.13u          ; 1% of vdd within 20 ns, small drain for leakage

* ------------------------------------------------------------------------------
* Precharge divider
* ------------------------------------------------------------------------------
* Ten equal rppd units. Tap t5 is vdd/2. Tap t9 is 0.9 vdd, above the pump's
* window on purpose: the top test must find band 0 at ss and 600 MHz early by
* more than the detector's offset and three sigma, and the dn sink still pulls
* vctrl down from there.

xphead  d10   prechgb vdd vdd   sg13_lv_pmos w=8u    l=0.13u          ; small against one unit
xr10    d10   t9    vss   rppd  w=1u l=3u                             ; unit, 140 uA string at tt
xr9     t9    d8    vss   rppd  w=1u l=3u                             ; unit
xr8     d8    d7    vss   rppd  w=1u l=3u                             ; unit
xr7     d7    d6    vss   rppd  w=1u l=3u                             ; unit
xr6     d6    t5    vss   rppd  w=1u l=3u                             ; unit
xr5     t5    d4    vss   rppd  w=1u l=3u                             ; unit
xr4     d4    d3    vss   rppd  w=1u l=3u                             ; unit
xr3     d3    d2    vss   rppd  w=1u l=3u                             ; unit
xr2     d2    d1    vss   rppd  w=1u l=3u                             ; unit
xr1     d1    d0    vss   rppd  w=1u l=3u                             ; unit
xnfoot  d0    prechg vss  vss   sg13_lv_nmos w=4u    l=0.13u          ; same on-resistance as the head

* ------------------------------------------------------------------------------
* Transmission gates
* ------------------------------------------------------------------------------

xntgm   vctrl mid   t5    vss   sg13_lv_nmos w=4u    l=0.13u          ; settles 1.5 pF within 40 ns at ss
xptgm   vctrl midb  t5    vdd   sg13_lv_pmos w=4u    l=0.13u          ; settles 1.5 pF within 40 ns at ss
xntgh   vctrl high  t9    vss   sg13_lv_nmos w=4u    l=0.13u          ; settles 1.5 pF within 40 ns at ss
xptgh   vctrl highb t9    vdd   sg13_lv_pmos w=4u    l=0.13u          ; settles 1.5 pF within 40 ns at ss

cwire_t5    t5    vss  2f                                             ; wire estimate
cwire_t9    t9    vss  2f                                             ; wire estimate

.ends dll_lf
