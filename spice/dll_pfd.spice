* ==============================================================================
* dll_pfd.spice          Tri-state detector with arming and line gate
* ==============================================================================

* ------------------------------------------------------------------------------
* Rising-edge set flop with asynchronous clear
* ------------------------------------------------------------------------------
* The data input is tied high. The master is loaded while c is low and cleared
* by rstb, and the slave sets q on the rising edge of c. Both stages are fully
* static, so a clear released while c is high leaves q low until the next edge.

.subckt dll_pfd_dff c cn rstb q qb vdd vss ws=1u wr=0.8u wq=0.5u

* master, mb = not(rstb and (cn or m))
xmn_mr  mb   rstb mx   vss sg13_lv_nmos w=0.3u l=0.13u   ; master only has to load between edges
xmn_mc  mx   cn   vss  vss sg13_lv_nmos w=0.3u l=0.13u   ; master load while c is low
xmn_mm  mx   m    vss  vss sg13_lv_nmos w=0.3u l=0.13u   ; master hold
xmp_mr  mb   rstb vdd  vdd sg13_lv_pmos w=0.3u l=0.13u   ; master clear
xmp_mc  mp   cn   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u   ; master hold path
xmp_mm  mb   m    mp   vdd sg13_lv_pmos w=0.3u l=0.13u   ; master hold path
xmn_mi  m    mb   vss  vss sg13_lv_nmos w=0.3u l=0.13u   ; master inverter, light load
xmp_mi  m    mb   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u   ; master inverter, light load

* slave, qb = not(rstb and (c and m or q))
xmn_sr  qb   rstb sx   vss sg13_lv_nmos w={ws}  l=0.13u  ; three-high stack sets the clock-to-q delay
xmn_sc  sx   c    sy   vss sg13_lv_nmos w={ws}  l=0.13u  ; three-high stack sets the clock-to-q delay
xmn_sm  sy   m    vss  vss sg13_lv_nmos w={ws}  l=0.13u  ; three-high stack sets the clock-to-q delay
xmn_sq  sx   q    vss  vss sg13_lv_nmos w=0.3u  l=0.13u  ; slave hold
xmp_sr  qb   rstb vdd  vdd sg13_lv_pmos w={wr}  l=0.13u  ; clear edge, inside the reset loop
xmp_sc  sp   c    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u  ; slave hold path
xmp_sm  sp   m    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u  ; slave hold path
xmp_sq  qb   q    sp   vdd sg13_lv_pmos w=0.3u  l=0.13u  ; slave hold path
xmn_si  q    qb   vss  vss sg13_lv_nmos w={wq}  l=0.13u  ; output inverter
xmp_si  q    qb   vdd  vdd sg13_lv_pmos w={2*wq} l=0.13u ; output inverter, balanced edges

cwire_mb  mb  vss 0.5f                                   ; wire estimate
cwire_m   m   vss 0.5f                                   ; wire estimate
cwire_qb  qb  vss 0.5f                                   ; wire estimate

.ends dll_pfd_dff

* ------------------------------------------------------------------------------
* Output pair, gated in its last stage
* ------------------------------------------------------------------------------
* The last stage of each output takes the common reset directly, so up and dn
* fall on the same edge whatever the state of the later flop, and the width
* difference is the phase difference. x and y are aligned complements of the
* flop state (pass gate and inverter against two inverters), as are rs and rsr.

.subckt dll_pfd_drv q rs rsr out outb vdd vss wpull=4u

xmn_t   xt   vdd  q    vss sg13_lv_nmos w=0.4u l=0.13u   ; pass gate matched to one inverter delay
xmp_t   xt   vss  q    vdd sg13_lv_pmos w=0.8u l=0.13u   ; pass gate matched to one inverter delay
xmn_x   x    xt   vss  vss sg13_lv_nmos w=1.2u l=0.13u   ; set edge into the output NOR
xmp_x   x    xt   vdd  vdd sg13_lv_pmos w=1.2u l=0.13u   ; release edge, not timed
xmn_a   ya   q    vss  vss sg13_lv_nmos w=0.5u l=0.13u   ; first stage of the y path
xmp_a   ya   q    vdd  vdd sg13_lv_pmos w=1.2u l=0.13u   ; first stage of the y path
xmn_y   y    ya   vss  vss sg13_lv_nmos w=0.4u l=0.13u   ; release edge, not timed
xmp_y   y    ya   vdd  vdd sg13_lv_pmos w=2.4u l=0.13u   ; set edge into the output NAND

* out = not(x or rs)
xmp_o1  op   rs   vdd  vdd sg13_lv_pmos w={wpull} l=0.13u ; series pair charges about 7 fF
xmp_o2  out  x    op   vdd sg13_lv_pmos w={wpull} l=0.13u ; series pair charges about 7 fF
xmn_o1  out  rs   vss  vss sg13_lv_nmos w=1.2u l=0.13u   ; reset edge, shared by up and dn
xmn_o2  out  x    vss  vss sg13_lv_nmos w=0.6u l=0.13u   ; clear follows the flop, not timed

* outb = not(y and rsr)
xmn_b1  bn   rsr  vss  vss sg13_lv_nmos w=2u   l=0.13u   ; series pair discharges about 7 fF
xmn_b2  outb y    bn   vss sg13_lv_nmos w=2u   l=0.13u   ; series pair discharges about 7 fF
xmp_b1  outb rsr  vdd  vdd sg13_lv_pmos w=1.5u l=0.13u   ; reset edge, shared by up and dn
xmp_b2  outb y    vdd  vdd sg13_lv_pmos w=0.5u l=0.13u   ; clear follows the flop, not timed

cwire_xt  xt  vss 0.5f                                   ; wire estimate
cwire_x   x   vss 0.5f                                   ; wire estimate
cwire_ya  ya  vss 0.5f                                   ; wire estimate
cwire_y   y   vss 0.5f                                   ; wire estimate

.ends dll_pfd_drv

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------

.subckt dll_pfd ref refbuf fb arm linein up upb dn dnb early vdd vss

* clock inverters, equal on ref and fb
xmn_rn  refn ref  vss  vss sg13_lv_nmos w=0.5u l=0.13u   ; local clock phase, same as fb side
xmp_rn  refn ref  vdd  vdd sg13_lv_pmos w=1u   l=0.13u   ; local clock phase, same as fb side
xmn_rp  refp refn vss  vss sg13_lv_nmos w=0.3u l=0.13u   ; late clock for the release flop
xmp_rp  refp refn vdd  vdd sg13_lv_pmos w=0.5u l=0.13u   ; late clock for the release flop
xmn_fn  fbn  fb   vss  vss sg13_lv_nmos w=0.5u l=0.13u   ; local clock phase, same as ref side
xmp_fn  fbn  fb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u   ; local clock phase, same as ref side
xmn_fp  fbp  fbn  vss  vss sg13_lv_nmos w=0.3u l=0.13u   ; twin of the ref side late clock
xmp_fp  fbp  fbn  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u   ; twin of the ref side late clock

* detector flops
xff_up  ref  refn rclr qu qub vdd vss dll_pfd_dff ws=0.8u wr=1.2u wq=1.2u   ; up flop, ref clocks the slave directly
xff_dn  fb   fbn  rclr qd qdb vdd vss dll_pfd_dff ws=0.8u wr=1.2u wq=1.2u   ; dn flop, fb clocks the slave directly

* reset, rsb = not(qu and qd or armdb)
xmn_a1  rsb  qu   ax1  vss sg13_lv_nmos w=0.8u l=0.13u   ; both-high detect, stack order swapped
xmn_a2  ax1  qd   vss  vss sg13_lv_nmos w=0.8u l=0.13u   ; in the second half so qu and qd
xmn_a4  rsb  qd   ax2  vss sg13_lv_nmos w=0.8u l=0.13u   ; see equal loads and equal
xmn_a5  ax2  qu   vss  vss sg13_lv_nmos w=0.8u l=0.13u   ; detect delay
xmn_a3  rsb  armdb vss vss sg13_lv_nmos w=0.3u l=0.13u   ; disarm is not timed
xmp_a1  ap   qu   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u   ; release edge is not timed
xmp_a2  ap   qd   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u   ; release edge is not timed
xmp_a3  rsb  armdb ap  vdd sg13_lv_pmos w=0.5u l=0.13u   ; release edge is not timed

* reset delay
* Part of the delay is rppd resistance times gate capacitance, which spreads
* less between ss and ff than gate delay does. Gates alone spread the pulse
* width by 1.9 times between those corners.
xrd     rsb  rsd  vss rppd w=0.5u l=2.4u                 ; about 1.4 kohm into the reset pair inputs

* aligned reset pair for the output stages
xmn_rt  rst  vdd  rsd  vss sg13_lv_nmos w=0.8u l=0.13u   ; pass gate matched to one inverter delay
xmp_rt  rst  vss  rsd  vdd sg13_lv_pmos w=1.6u l=0.13u   ; pass gate matched to one inverter delay
xmn_r1  rs   rst  vss  vss sg13_lv_nmos w=0.6u l=0.13u   ; release edge, not timed
xmp_r1  rs   rst  vdd  vdd sg13_lv_pmos w=4u   l=0.13u   ; reset edge into both output NORs
xmn_r2  rsa  rsd  vss  vss sg13_lv_nmos w=0.4u l=0.13u   ; first stage of the rsr path
xmp_r2  rsa  rsd  vdd  vdd sg13_lv_pmos w=1.4u l=0.13u   ; first stage of the rsr path
xmn_r3  rsr  rsa  vss  vss sg13_lv_nmos w=1.6u l=0.13u   ; reset edge into both output NANDs
xmp_r3  rsr  rsa  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u   ; release edge, not timed

* flop clear
xmn_c1  rclr rsa  vss  vss sg13_lv_nmos w=1u   l=0.13u   ; drives the clear of both flops
xmp_c1  rclr rsa  vdd  vdd sg13_lv_pmos w=1u   l=0.13u   ; drives the clear of both flops

* outputs
* dn drives the nmos switch, which conducts only once dn clears pn by a
* threshold, and pn sits near vctrl. Its pull-up pair is made 5u so that dn
* comes close to the rail within the pulse at ss. A wider pair loses dn charge
* at the window bottom, where the switch has the most overdrive.
xdrv_up qu rs rsr up upb vdd vss dll_pfd_drv              ; pump switch gates
xdrv_dn qd rs rsr dn dnb vdd vss dll_pfd_drv wpull=5u     ; pump switch gates, full swing on the nmos switch

* ------------------------------------------------------------------------------
* Arming and line gate
* ------------------------------------------------------------------------------
* arm is sampled on the falling edge of refbuf, so the gate opens while refbuf
* is low and the first linein edge is a whole one. The release flop then waits
* for the next rising edge of ref, which the detector therefore ignores.

xmn_bn  rbn  refbuf vss vss sg13_lv_nmos w=0.3u l=0.13u  ; arm flop clock
xmp_bn  rbn  refbuf vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; arm flop clock
xff_arm rbn  refbuf arm  arm1  arm1b vdd vss dll_pfd_dff ws=0.3u wr=0.3u wq=0.3u   ; arm flop, not timed
xff_rel refp refn   arm1 armd  armdb vdd vss dll_pfd_dff ws=0.3u wr=0.3u wq=0.3u   ; release flop, not timed
xff_dum fbp  fbn    vdd  dumq  dumqb vdd vss dll_pfd_dff ws=0.3u wr=0.3u wq=0.3u   ; same clock load on fb as the release flop on ref

* line gate, linein = refbuf and arm1
xmn_g1  lgb  refbuf gx  vss sg13_lv_nmos w=4u   l=0.13u  ; refbuf to linein is the timed path
xmn_g2  gx   arm1   vss vss sg13_lv_nmos w=4u   l=0.13u  ; refbuf to linein is the timed path
xmp_g1  lgb  refbuf vdd vdd sg13_lv_pmos w=2u   l=0.13u  ; refbuf to linein is the timed path
xmp_g2  lgb  arm1   vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; gate close is not timed
xmn_g3  linein lgb  vss vss sg13_lv_nmos w=4u   l=0.13u  ; drives the line input inverter, about 6 fF
xmp_g3  linein lgb  vdd vdd sg13_lv_pmos w=8u   l=0.13u  ; drives the line input inverter, about 6 fF

* ------------------------------------------------------------------------------
* Early flag
* ------------------------------------------------------------------------------
* Each side records its first edge after release. early follows the dn record
* until the first up edge, then holds, so it keeps the first comparison.

xff_fu  up   upb    armd fup  fupb  vdd vss dll_pfd_dff ws=0.3u wr=0.3u wq=0.3u   ; first up record, light load on up
xff_fd  dn   dnb    armd fdn  fdnb  vdd vss dll_pfd_dff ws=0.3u wr=0.3u wq=0.3u   ; first dn record, light load on dn

xmp_e1  ep1  fdn    vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; latch input, open until the first up
xmp_e2  eb   fup    ep1 vdd sg13_lv_pmos w=0.3u l=0.13u  ; latch input, open until the first up
xmn_e2  eb   fupb   en1 vss sg13_lv_nmos w=0.3u l=0.13u  ; latch input, open until the first up
xmn_e1  en1  fdn    vss vss sg13_lv_nmos w=0.3u l=0.13u  ; latch input, open until the first up
xmp_e3  ep2  early  vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; latch hold after the first up
xmp_e4  eb   fupb   ep2 vdd sg13_lv_pmos w=0.3u l=0.13u  ; latch hold after the first up
xmn_e4  eb   fup    en2 vss sg13_lv_nmos w=0.3u l=0.13u  ; latch hold after the first up
xmn_e3  en2  early  vss vss sg13_lv_nmos w=0.3u l=0.13u  ; latch hold after the first up
xmn_eo  early eb    vss vss sg13_lv_nmos w=0.5u l=0.13u  ; drives a synchroniser input
xmp_eo  early eb    vdd vdd sg13_lv_pmos w=1u   l=0.13u  ; drives a synchroniser input

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cwire_refn  refn  vss 1f                                 ; wire estimate
cwire_refp  refp  vss 1f                                 ; wire estimate
cwire_fbn   fbn   vss 1f                                 ; wire estimate
cwire_fbp   fbp   vss 1f                                 ; wire estimate
cwire_qu    qu    vss 1.5f                               ; wire estimate
cwire_qd    qd    vss 1.5f                               ; wire estimate
cwire_rsb   rsb   vss 0.5f                               ; wire estimate
cwire_rsd   rsd   vss 1f                                 ; wire estimate
cwire_rsr   rsr   vss 1.5f                               ; wire estimate
cwire_rs    rs    vss 1.5f                               ; wire estimate
cwire_rclr  rclr  vss 2f                                 ; wire estimate
cwire_armd  armd  vss 1f                                 ; wire estimate
cwire_arm1  arm1  vss 1f                                 ; wire estimate
cwire_rbn   rbn   vss 1f                                 ; wire estimate
cwire_lgb   lgb   vss 1f                                 ; wire estimate
cwire_eb    eb    vss 0.5f                               ; wire estimate

.ends dll_pfd
