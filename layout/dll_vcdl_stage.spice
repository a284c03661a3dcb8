* ==============================================================================
* dll_vcdl_stage.spice   Line stage and row of eight for LVS, no wire estimate
* ==============================================================================
* Written by layout/stage_schematic.py from spice/dll_vcdl.spice: do not edit.
* LVS refuses ideal capacitors, so the stage's cwire lines are left out. The
* row holds the line's own stage instances with the bias nets as ports.
* Dropped: cwire_out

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

.ends dll_vcdl_stage

.subckt dll_vcdl_row in out pbias nbias band0 band1 vdd vss
x1  in  n1  pbias nbias band0 band1 vdd vss dll_vcdl_stage
x2  n1  n2  pbias nbias band0 band1 vdd vss dll_vcdl_stage
x3  n2  n3  pbias nbias band0 band1 vdd vss dll_vcdl_stage
x4  n3  n4  pbias nbias band0 band1 vdd vss dll_vcdl_stage
x5  n4  n5  pbias nbias band0 band1 vdd vss dll_vcdl_stage
x6  n5  n6  pbias nbias band0 band1 vdd vss dll_vcdl_stage
x7  n6  n7  pbias nbias band0 band1 vdd vss dll_vcdl_stage
x8  n7  out pbias nbias band0 band1 vdd vss dll_vcdl_stage
.ends dll_vcdl_row
