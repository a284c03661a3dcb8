* ==============================================================================
* dll_vcdl.spice         Eight-stage current-starved delay line with band
* ==============================================================================

* ------------------------------------------------------------------------------
* One starved stage with its band capacitors
* ------------------------------------------------------------------------------

.subckt dll_vcdl_stage in out pbias nbias band0 band1 vdd vss
xp_starve  sp    pbias vdd vdd sg13_lv_pmos w=7.5u l=0.26u ng=6  ; 3.75x bias diode, long for flicker
xp_switch  out   in    sp  vdd sg13_lv_pmos w=1.2u l=0.13u       ; narrower than the NMOS to even out rise and fall
xn_switch  out   in    sn  vss sg13_lv_nmos w=1.5u l=0.13u       ; early turn-on balances the PMOS, duty near 50%
xn_starve  sn    nbias vss vss sg13_lv_nmos w=3.75u l=0.26u ng=6 ; 3.75x bias diode, long for flicker

* band capacitors
xn_band0   out   band0 cap0  vss sg13_lv_nmos w=0.3u l=0.13u     ; about 10 ps of RC into one unit
xc_band0   cap0  vss   cap_cmim w=1.45u l=1.45u                  ; one unit, about 3.4 fF, band step near 1.19
xn_band1   out   band1 cap1  vss sg13_lv_nmos w=0.6u l=0.13u     ; twice the unit switch
xc_band1a  cap1  vss   cap_cmim w=1.45u l=1.45u                  ; unit repeated for matching
xc_band1b  cap1  vss   cap_cmim w=1.45u l=1.45u                  ; unit repeated for matching

cwire_out  out   vss   1.5f                                      ; wire estimate
.ends dll_vcdl_stage

* ------------------------------------------------------------------------------
* Delay line with V-to-I bias
* ------------------------------------------------------------------------------

.subckt dll_vcdl in out vctrl band0 band1 en ibias vdd vss

* enable
xp_enb     enb   en    vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; static control
xn_enb     enb   en    vss vss sg13_lv_nmos w=0.15u l=0.13u      ; static control

* V-to-I
xn_enable  pbias en    vi_d  vss sg13_lv_nmos w=2u   l=0.13u     ; series switch, wide to keep the mirror headroom
xn_vtoi    vi_d  vctrl vi_s  vss sg13_lv_nmos w=4u   l=0.5u      ; wide for a low VGS, long for matching
xr_degen   vi_s  vss   vss rppd w=0.5u l=28u                     ; about 15 kohm sets the 1/R gain and the range top
xr_floor   vi_d  vss   vss rppd w=0.5u l=370u                    ; 3.1 uA floor keeps the delay finite and sets the range bottom
xp_diode   pbias pbias vdd vdd sg13_lv_pmos w=2u   l=0.26u ng=2  ; reference of every mirror leg
xp_park    pbias en    vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; turns every PMOS leg off

* NMOS bias leg
xp_nleg    nbias pbias vdd vdd sg13_lv_pmos w=2u   l=0.26u ng=2  ; 1x copy of the reference
xn_diode   nbias nbias vss vss sg13_lv_nmos w=1u   l=0.26u ng=2  ; reference of the NMOS starvers
xn_park    nbias enb   vss vss sg13_lv_nmos w=0.3u l=0.13u       ; turns every NMOS starver off

* pump bias leg
xp_ibias   ibias pbias vdd vdd sg13_lv_pmos w=2.6u l=0.26u ng=2  ; 1.3x copy, about 20 uA at v_mid

* stages
x1  in  n1  pbias nbias band0 band1 vdd vss dll_vcdl_stage
x2  n1  n2  pbias nbias band0 band1 vdd vss dll_vcdl_stage
x3  n2  n3  pbias nbias band0 band1 vdd vss dll_vcdl_stage
x4  n3  n4  pbias nbias band0 band1 vdd vss dll_vcdl_stage
x5  n4  n5  pbias nbias band0 band1 vdd vss dll_vcdl_stage
x6  n5  n6  pbias nbias band0 band1 vdd vss dll_vcdl_stage
x7  n6  n7  pbias nbias band0 band1 vdd vss dll_vcdl_stage
x8  n7  out pbias nbias band0 band1 vdd vss dll_vcdl_stage

* output park
xn_outpark out   enb   vss vss sg13_lv_nmos w=0.3u l=0.13u       ; holds out low while the line is off

cwire_pbias pbias vss  3f                                        ; wire estimate
cwire_nbias nbias vss  3f                                        ; wire estimate
.ends dll_vcdl
