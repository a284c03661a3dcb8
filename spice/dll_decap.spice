* ==============================================================================
* dll_decap.spice        Damped MIM decoupling of the analog supply
* ==============================================================================

.subckt dll_decap vdd vss

* ------------------------------------------------------------------------------
* Eighteen damped squares
* ------------------------------------------------------------------------------
* Each square carries its own damping resistor, so the 4.5 ohm is spread over
* the array and no single resistor sees the full supply ripple current.
xr1     vdd   d1    vss   rppd w=2u l=0.36u                    ; 82 ohm, eighteen in parallel give 4.5 ohm
xc1     d1    vss   cap_cmim w=30u l=30u                       ; 1.35 pF square
xr2     vdd   d2    vss   rppd w=2u l=0.36u                    ; 82 ohm, eighteen in parallel give 4.5 ohm
xc2     d2    vss   cap_cmim w=30u l=30u                       ; 1.35 pF square
xr3     vdd   d3    vss   rppd w=2u l=0.36u                    ; 82 ohm, eighteen in parallel give 4.5 ohm
xc3     d3    vss   cap_cmim w=30u l=30u                       ; 1.35 pF square
xr4     vdd   d4    vss   rppd w=2u l=0.36u                    ; 82 ohm, eighteen in parallel give 4.5 ohm
xc4     d4    vss   cap_cmim w=30u l=30u                       ; 1.35 pF square
xr5     vdd   d5    vss   rppd w=2u l=0.36u                    ; 82 ohm, eighteen in parallel give 4.5 ohm
xc5     d5    vss   cap_cmim w=30u l=30u                       ; 1.35 pF square
xr6     vdd   d6    vss   rppd w=2u l=0.36u                    ; 82 ohm, eighteen in parallel give 4.5 ohm
xc6     d6    vss   cap_cmim w=30u l=30u                       ; 1.35 pF square
xr7     vdd   d7    vss   rppd w=2u l=0.36u                    ; 82 ohm, eighteen in parallel give 4.5 ohm
xc7     d7    vss   cap_cmim w=30u l=30u                       ; 1.35 pF square
xr8     vdd   d8    vss   rppd w=2u l=0.36u                    ; 82 ohm, eighteen in parallel give 4.5 ohm
xc8     d8    vss   cap_cmim w=30u l=30u                       ; 1.35 pF square
xr9     vdd   d9    vss   rppd w=2u l=0.36u                    ; 82 ohm, eighteen in parallel give 4.5 ohm
xc9     d9    vss   cap_cmim w=30u l=30u                       ; 1.35 pF square
xr10    vdd   d10   vss   rppd w=2u l=0.36u                    ; 82 ohm, eighteen in parallel give 4.5 ohm
xc10    d10   vss   cap_cmim w=30u l=30u                       ; 1.35 pF square
xr11    vdd   d11   vss   rppd w=2u l=0.36u                    ; 82 ohm, eighteen in parallel give 4.5 ohm
xc11    d11   vss   cap_cmim w=30u l=30u                       ; 1.35 pF square
xr12    vdd   d12   vss   rppd w=2u l=0.36u                    ; 82 ohm, eighteen in parallel give 4.5 ohm
xc12    d12   vss   cap_cmim w=30u l=30u                       ; 1.35 pF square
xr13    vdd   d13   vss   rppd w=2u l=0.36u                    ; 82 ohm, eighteen in parallel give 4.5 ohm
xc13    d13   vss   cap_cmim w=30u l=30u                       ; 1.35 pF square
xr14    vdd   d14   vss   rppd w=2u l=0.36u                    ; 82 ohm, eighteen in parallel give 4.5 ohm
xc14    d14   vss   cap_cmim w=30u l=30u                       ; 1.35 pF square
xr15    vdd   d15   vss   rppd w=2u l=0.36u                    ; 82 ohm, eighteen in parallel give 4.5 ohm
xc15    d15   vss   cap_cmim w=30u l=30u                       ; 1.35 pF square
xr16    vdd   d16   vss   rppd w=2u l=0.36u                    ; 82 ohm, eighteen in parallel give 4.5 ohm
xc16    d16   vss   cap_cmim w=30u l=30u                       ; 1.35 pF square
xr17    vdd   d17   vss   rppd w=2u l=0.36u                    ; 82 ohm, eighteen in parallel give 4.5 ohm
xc17    d17   vss   cap_cmim w=30u l=30u                       ; 1.35 pF square
xr18    vdd   d18   vss   rppd w=2u l=0.36u                    ; 82 ohm, eighteen in parallel give 4.5 ohm
xc18    d18   vss   cap_cmim w=30u l=30u                       ; 1.35 pF square

.ends dll_decap
