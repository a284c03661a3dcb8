* ==============================================================================
* dll_spine.spice        Clock spine model, four RC segments
* ==============================================================================

.subckt dll_spine near far vss

* ------------------------------------------------------------------------------
* Segments, near to far
* ------------------------------------------------------------------------------
xr1     near  s1    vss   rppd w=18u l=0.4u                    ; 10 ohm, 18 um wide: far-end edge near the pad's
xc1     s1    vss   cap_cmim w=8.16u l=8.16u                   ; 100 fF segment load
xr2     s1    s2    vss   rppd w=18u l=0.4u                    ; 10 ohm, 18 um wide: far-end edge near the pad's
xc2     s2    vss   cap_cmim w=8.16u l=8.16u                   ; 100 fF segment load
xr3     s2    s3    vss   rppd w=18u l=0.4u                    ; 10 ohm, 18 um wide: far-end edge near the pad's
xc3     s3    vss   cap_cmim w=8.16u l=8.16u                   ; 100 fF segment load
xr4     s3    far   vss   rppd w=18u l=0.4u                    ; 10 ohm, 18 um wide: far-end edge near the pad's
xc4     far   vss   cap_cmim w=8.16u l=8.16u                   ; 100 fF segment load

.ends dll_spine
