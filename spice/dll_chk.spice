* ==============================================================================
* dll_chk.spice          XNOR phase-glitch lock checker with two samplers
* ==============================================================================

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt chk_inv in out vdd vss wn=0.3u wp=0.5u length=0.13u
xp   out in vdd vdd  sg13_lv_pmos w={wp} l={length}      ; sized per instance
xn   out in vss vss  sg13_lv_nmos w={wn} l={length}      ; sized per instance
.ends chk_inv

* a is the late input, placed next to the output
.subckt chk_nand2 a b out vdd vss wn=0.4u wp=0.4u
xpa  out a   vdd vdd sg13_lv_pmos w={wp} l=0.13u         ; sized per instance
xpb  out b   vdd vdd sg13_lv_pmos w={wp} l=0.13u         ; sized per instance
xna  out a   mid vss sg13_lv_nmos w={wn} l=0.13u         ; stacked, sized per instance
xnb  mid b   vss vss sg13_lv_nmos w={wn} l=0.13u         ; stacked, sized per instance
.ends chk_nand2

* out = not(a.b + c.d)
.subckt chk_aoi22 a b c d out vdd vss
xpa  up  a   vdd vdd sg13_lv_pmos w=0.8u l=0.13u         ; series pair, rise copied by the replica
xpb  up  b   vdd vdd sg13_lv_pmos w=0.8u l=0.13u         ; series pair, rise copied by the replica
xpc  out c   up  vdd sg13_lv_pmos w=0.8u l=0.13u         ; series pair, rise copied by the replica
xpd  out d   up  vdd sg13_lv_pmos w=0.8u l=0.13u         ; series pair, rise copied by the replica
xna  out a   m1  vss sg13_lv_nmos w=1.2u l=0.13u         ; fast fall, a 60 ps glitch reaches full swing
xnb  m1  b   vss vss sg13_lv_nmos w=1.2u l=0.13u         ; fast fall, a 60 ps glitch reaches full swing
xnc  out c   m2  vss sg13_lv_nmos w=1.2u l=0.13u         ; fast fall, a 60 ps glitch reaches full swing
xnd  m2  d   vss vss sg13_lv_nmos w=1.2u l=0.13u         ; fast fall, a 60 ps glitch reaches full swing
.ends chk_aoi22

* ------------------------------------------------------------------------------
* Flip-flop, rising edge, cleared while rb is low
* ------------------------------------------------------------------------------

.subckt chk_dff d ck rb q vdd vss

* clock phases
xckn  ck   ckn  vdd vss chk_inv wn=0.3u  wp=0.45u        ; local phase, FO3 into the pass gates
xckp  ckn  ckp  vdd vss chk_inv wn=0.3u  wp=0.45u        ; local phase, FO3 into the pass gates
cwire_ckn  ckn  vss 1f                                   ; wire estimate
cwire_ckp  ckp  vss 1f                                   ; wire estimate

* master, open while ck is low
* The keeper closes with ckn, so a stored level must have reached mf by then.
* Its setup time is part of the lead window.
xmtn  d    ckn  m1   vss sg13_lv_nmos w=0.5u  l=0.13u    ; wide pass gate keeps the aperture short
xmtp  d    ckp  m1   vdd sg13_lv_pmos w=0.6u  l=0.13u    ; wide pass gate keeps the aperture short
xmnd  m1   rb   m2   vdd vss chk_nand2 wn=0.6u wp=0.8u   ; fast loop keeps the setup short
xmfb  m2   mf   vdd vss chk_inv wn=0.3u wp=0.45u         ; fast loop keeps the setup short
xmkn  mf   ckp  m1   vss sg13_lv_nmos w=0.15u l=0.13u    ; keeper gate, minimum, loses to the input
xmkp  mf   ckn  m1   vdd sg13_lv_pmos w=0.15u l=0.13u    ; keeper gate, minimum, loses to the input

* slave, open while ck is high
xstn  m2   ckp  s1   vss sg13_lv_nmos w=0.3u  l=0.13u    ; pass gate, overdrives the keeper
xstp  m2   ckn  s1   vdd sg13_lv_pmos w=0.3u  l=0.13u    ; pass gate, overdrives the keeper
xsin  s1   qi   vdd vss chk_inv wn=0.3u  wp=0.45u        ; drives keeper and clear gate
xsnd  qi   rb   sf   vdd vss chk_nand2 wn=0.3u wp=0.3u   ; keeper with clear
xskn  sf   ckn  s1   vss sg13_lv_nmos w=0.15u l=0.13u    ; keeper gate, minimum, loses to the input
xskp  sf   ckp  s1   vdd sg13_lv_pmos w=0.15u l=0.13u    ; keeper gate, minimum, loses to the input

* output
xout  sf   q    vdd vss chk_inv wn=0.4u  wp=0.8u         ; synchroniser input and its route
.ends chk_dff

* ------------------------------------------------------------------------------
* Checker
* ------------------------------------------------------------------------------

.subckt dll_chk ref fb en pass lead_ok lag_ok vdd vss

* input gating
xrin  ref  en   ra   vdd vss chk_nand2 wn=0.8u wp=0.6u   ; one gate on each pin keeps it near 3 fF
xfin  fb   en   fa   vdd vss chk_nand2 wn=0.8u wp=0.6u   ; same as the reference side
cwire_ra   ra   vss 2f                                   ; wire estimate
cwire_fa   fa   vss 2f                                   ; wire estimate

* Split phases. The complement passes a gate that is always on, so that it
* switches together with the true phase and equal edges give no glitch.
xrp   ra   rp   vdd vss chk_inv wn=0.6u  wp=0.9u         ; FO2 into the XNOR
xrnn  ra   vdd  rn   vss sg13_lv_nmos w=0.3u  l=0.13u    ; always on, matches the inverter delay
xrnp  ra   vss  rn   vdd sg13_lv_pmos w=0.4u  l=0.13u    ; always on, matches the inverter delay
xfp   fa   fp   vdd vss chk_inv wn=0.6u  wp=0.9u         ; same as the reference side
xfnn  fa   vdd  fn   vss sg13_lv_nmos w=0.3u  l=0.13u    ; same as the reference side
xfnp  fa   vss  fn   vdd sg13_lv_pmos w=0.4u  l=0.13u    ; same as the reference side
cwire_rp   rp   vss 1f                                   ; wire estimate
cwire_rn   rn   vss 1f                                   ; wire estimate
cwire_fp   fp   vss 1f                                   ; wire estimate
cwire_fn   fn   vss 1f                                   ; wire estimate

* gate stubs on the feedback side equal to the clock taps on ra
xdan1 vss  fa   vss  vss sg13_lv_nmos w=0.3u  l=0.13u    ; dummy load, lead clock inverter
xdap1 vdd  fa   vdd  vdd sg13_lv_pmos w=0.45u l=0.13u    ; dummy load, lead clock inverter
xdan2 vss  fa   vss  vss sg13_lv_nmos w=1.2u  l=0.13u    ; dummy load, replica input
xdap2 vdd  fa   vdd  vdd sg13_lv_pmos w=0.8u  l=0.13u    ; dummy load, replica input
xdan3 vss  fa   vss  vss sg13_lv_nmos w=0.3u  l=0.13u    ; dummy load, pass clock inverter
xdap3 vdd  fa   vdd  vdd sg13_lv_pmos w=0.45u l=0.13u    ; dummy load, pass clock inverter

* phase XNOR, loaded by one inverter only so that short glitches reach full swing
xxnor rp   fn   fp   rn   x    vdd vss chk_aoi22         ; low while ref and fb differ
cwire_x    x    vss 1f                                   ; wire estimate

* lead chain, also the data input of the lag sampler
xxb   x    xb   vdd vss chk_inv wn=0.4u wp=0.6u          ; light load on the XNOR
xxd   xb   xd   vdd vss chk_inv wn=0.6u wp=0.9u          ; drives both sampler inputs
xxl   xb   xbl  vdd vss chk_inv wn=0.6u wp=0.9u          ; gate load, widens the lead window by about 10 ps at ff
cwire_xb   xb   vss 1f                                   ; wire estimate
cwire_xbl  xbl  vss 1f                                   ; wire estimate
cwire_xd   xd   vss 2f                                   ; wire estimate

* lead sample
* Three stages on the reference side place the sample late enough that the
* lead window is set by the sampling and not by the glitch reaching xd.
xckl1 ra   cl1  vdd vss chk_inv wn=0.3u wp=0.45u         ; FO1, trims the lead window
xckl2 cl1  cl2  vdd vss chk_inv wn=0.3u wp=0.45u         ; FO1, trims the lead window
xckl3 cl2  cklead vdd vss chk_inv wn=0.3u wp=0.45u       ; FO1 into the flop clock
cwire_cl1  cl1  vss 1f                                   ; wire estimate
cwire_cl2  cl2  vss 1f                                   ; wire estimate
cwire_cklead cklead vss 1f                               ; wire estimate
xlead xd   cklead en   lead_ok vdd vss chk_dff            ; sizes inside

* lag sample, reference through a replica of the XNOR and its buffers
xrep  vdd  ra   vss  vss  y    vdd vss chk_aoi22         ; replica of the XNOR rising path
xyb   y    yb   vdd vss chk_inv wn=0.4u wp=0.6u          ; copy of xxb
cwire_y    y    vss 1f                                   ; wire estimate
cwire_yb   yb   vss 1f                                   ; wire estimate
xlg1  yb   yl1  vdd vss chk_inv wn=0.4u wp=0.6u          ; sets the lag window
xlg2  yl1  yl2  vdd vss chk_inv wn=0.4u wp=0.6u          ; sets the lag window
xlg3  yl2  yl3  vdd vss chk_inv wn=0.4u wp=0.6u          ; sets the lag window
xlg4  yl3  yl4  vdd vss chk_inv wn=0.4u wp=0.6u          ; sets the lag window
xlg5  yl4  yl5  vdd vss chk_inv wn=0.4u wp=0.6u          ; sets the lag window
xlg6  yl5  yl6  vdd vss chk_inv wn=0.4u wp=0.6u          ; sets the lag window
xlg7  yl6  cklag vdd vss chk_inv wn=0.4u wp=0.6u         ; sets the lag window
cwire_yl1  yl1  vss 1f                                   ; wire estimate
cwire_yl2  yl2  vss 1f                                   ; wire estimate
cwire_yl3  yl3  vss 1f                                   ; wire estimate
cwire_yl4  yl4  vss 1f                                   ; wire estimate
cwire_yl5  yl5  vss 1f                                   ; wire estimate
cwire_yl6  yl6  vss 1f                                   ; wire estimate
cwire_cklag cklag vss 1f                                 ; wire estimate
xlag  xd   cklag  en   lag_ok  vdd vss chk_dff            ; sizes inside

* pass register on the next reference edge
* At ss and 600 MHz lag_ok settles about 0.65 T after its edge, too late for
* the falling edge. The pass clock has one stage, and lead_ok changes at least
* five stages after the same edge, which covers the hold time.
xboth lead_ok lag_ok pn vdd vss chk_nand2 wn=0.3u wp=0.3u   ; minimum, a period to settle
xand  pn   dpass vdd vss chk_inv wn=0.15u wp=0.3u        ; minimum, a period to settle
cwire_pn    pn    vss 1f                                 ; wire estimate
cwire_dpass dpass vss 1f                                 ; wire estimate
xckp  ra   ckpass vdd vss chk_inv wn=0.3u wp=0.45u       ; FO1 into the flop clock
cwire_ckpass ckpass vss 1f                               ; wire estimate
xpass dpass ckpass en  pass    vdd vss chk_dff            ; sizes inside

.ends dll_chk
