* ==============================================================================
* dll_rx.spice           Replica-biased clock receiver with output buffer
* ==============================================================================

.subckt dll_rx in out buf en vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xpenb   enb   en    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u   ; static control, no speed need
xnenb   enb   en    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u   ; static control, no speed need
xpenl   enl   enb   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u   ; drives the start-up kick into xcvbn
xnenl   enl   enb   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u   ; drives the start-up kick into xcvbn

* ------------------------------------------------------------------------------
* Mid-supply reference
* ------------------------------------------------------------------------------
xrtop   vdd   vref  vss   rppd w=0.5u l=100u                   ; 52 k each half, 12 uA
xrbot   vref  rsw   vss   rppd w=0.5u l=100u                   ; same as top, ratio sets vdd/2
xnrsw   rsw   en    vss   vss   sg13_lv_nmos w=4u    l=0.13u   ; on-resistance under 0.5% of the half

* ------------------------------------------------------------------------------
* Replica of the input stage, input at vref
* ------------------------------------------------------------------------------
* The replica output is the starving gate vbn itself. A trip point above vref
* raises vbn, which strengthens the pull-down until the trip point sits at vref.
xpr1    vbn   vref  vdd   vdd   sg13_lv_pmos w=2u    l=0.52u   ; xp1's W/L over four, long: its trip sets vbn
xnr1    vbn   vref  rn1   vss   sg13_lv_nmos w=1.6u  l=0.52u   ; xn1's W/L over four, long: its trip sets vbn
xnr2    rn1   vbn   vss   vss   sg13_lv_nmos w=3.2u  l=0.52u   ; quarter of xn2, same length to match it
xnvoff  vbn   enb   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u   ; parks vbn at vss when disabled
* The hold capacitor returns to enl, not vss. The replica pull-up carries only
* a few uA, so from vss vbn took over 20 ns to settle. The rising enl lifts vbn
* close to its working point, and the replica pull-down trims the rest.
xcvbn   vbn   enl   cap_cmim w=5u l=5u                         ; 38 fF, holds vbn and kicks it at enable
cwire_vbn   vbn   vss   2f                                     ; wire estimate
cwire_vref  vref  vss   1f                                     ; wire estimate

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* No series enable on the pull-up: with vbn parked at vss the stage has no path
* to vss, and vref at vdd turns the replica pull-up off.
xp1     n1    in    vdd   vdd   sg13_lv_pmos w=2u    l=0.13u   ; rise edge into 6 fF
xn1     n1    in    n2    vss   sg13_lv_nmos w=1.6u  l=0.13u   ; fall edge into 6 fF
xn2     n2    vbn   vss   vss   sg13_lv_nmos w=12.8u l=0.52u   ; starving device set by replica, 16x area for matching
xpup    n1    en    vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u   ; holds n1 high so out is low when disabled
cwire_n1    n1    vss   1f                                     ; wire estimate

* ------------------------------------------------------------------------------
* Output and buffer
* ------------------------------------------------------------------------------
* xpo is skewed strong because n1 falls through the starved pull-down.
xpo     out   n1    vdd   vdd   sg13_lv_pmos w=4u    l=0.13u   ng=2  ; 20 fF, skewed for the slow n1 fall
xno     out   n1    vss   vss   sg13_lv_nmos w=1.4u  l=0.13u   ; 20 fF: detector, checker, buffer
xpb1    b1    out   vdd   vdd   sg13_lv_pmos w=2u    l=0.13u   ; fanout 3 into xpb2 and xnb2
xnb1    b1    out   vss   vss   sg13_lv_nmos w=1u    l=0.13u   ; fanout 3 into xpb2 and xnb2
xpb2    buf   b1    vdd   vdd   sg13_lv_pmos w=6u    l=0.13u   ng=2  ; 15 fF: line gate and divider
xnb2    buf   b1    vss   vss   sg13_lv_nmos w=3u    l=0.13u   ng=2  ; 15 fF: line gate and divider
cwire_out   out   vss   2f                                     ; wire estimate
cwire_b1    b1    vss   1f                                     ; wire estimate

.ends dll_rx
