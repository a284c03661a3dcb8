* ==============================================================================
* dll_spine.spice        Clock spine model, four RC segments
* ==============================================================================

.subckt dll_spine near far vss

* ------------------------------------------------------------------------------
* Segments, near to far
* ------------------------------------------------------------------------------
xr1     near  s1    vss   rppd w=6u l=0.4u                     ; 29 ohm, 6 um wide for 8 mA edge peaks
xc1     s1    vss   cap_cmim w=8.16u l=8.16u                   ; 100 fF segment load
xr2     s1    s2    vss   rppd w=6u l=0.4u                     ; 29 ohm, 6 um wide for 8 mA edge peaks
xc2     s2    vss   cap_cmim w=8.16u l=8.16u                   ; 100 fF segment load
xr3     s2    s3    vss   rppd w=6u l=0.4u                     ; 29 ohm, 6 um wide for 8 mA edge peaks
xc3     s3    vss   cap_cmim w=8.16u l=8.16u                   ; 100 fF segment load
xr4     s3    far   vss   rppd w=6u l=0.4u                     ; 29 ohm, 6 um wide for 8 mA edge peaks
xc4     far   vss   cap_cmim w=8.16u l=8.16u                   ; 100 fF segment load

.ends dll_spine
