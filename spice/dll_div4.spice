* ==============================================================================
* dll_div4.spice         TSPC divide-by-4 of the reference buffer
* ==============================================================================

.subckt dll_div4 clk out en vdd vss

* ------------------------------------------------------------------------------
* First divide-by-2, clocked by clk
* ------------------------------------------------------------------------------
* The third stage output qa is the inverted sample, so it feeds back to the
* data input directly and toggles on every rising clk edge.
xpa1    pa1   qa    vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; data stage pull-up, one of two in series
xpa2    na1   clk   pa1   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; clock input, keeps clk near 5 fF
xna1    na1   qa    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u   ; data stage pull-down
xpa3    na2   clk   vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; precharge of the second stage
xna2    na2   na1   sa2   vss   sg13_lv_nmos w=0.6u  l=0.13u   ; evaluate, one of two in series
xna3    sa2   clk   vss   vss   sg13_lv_nmos w=0.6u  l=0.13u   ; clock input, keeps clk near 5 fF
xpa4    qa    na2   vdd   vdd   sg13_lv_pmos w=0.8u  l=0.13u   ; drives the feedback and xpc/xnc
xna4    qa    clk   sa3   vss   sg13_lv_nmos w=0.6u  l=0.13u   ; clock input, keeps clk near 5 fF
xna5    sa3   na2   vss   vss   sg13_lv_nmos w=0.6u  l=0.13u   ; one of two in series
cwire_na1   na1   vss   1f                                     ; wire estimate
cwire_na2   na2   vss   1f                                     ; wire estimate
cwire_qa    qa    vss   1f                                     ; wire estimate

* ------------------------------------------------------------------------------
* Clock of the second divide-by-2
* ------------------------------------------------------------------------------
xpc     ck2   qa    vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; restores the edges of qa
xnc     ck2   qa    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u   ; restores the edges of qa
cwire_ck2   ck2   vss   1f                                     ; wire estimate

* ------------------------------------------------------------------------------
* Second divide-by-2, clocked by ck2
* ------------------------------------------------------------------------------
xpb1    pb1   qb    vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; data stage pull-up, one of two in series
xpb2    nb1   ck2   pb1   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; same as the first divider
xnb1    nb1   qb    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u   ; data stage pull-down
xpb3    nb2   ck2   vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; precharge of the second stage
xnb2    nb2   nb1   sb2   vss   sg13_lv_nmos w=0.6u  l=0.13u   ; evaluate, one of two in series
xnb3    sb2   ck2   vss   vss   sg13_lv_nmos w=0.6u  l=0.13u   ; same as the first divider
xpb4    qb    nb2   vdd   vdd   sg13_lv_pmos w=0.8u  l=0.13u   ; drives the feedback and the buffer
xnb4    qb    ck2   sb3   vss   sg13_lv_nmos w=0.6u  l=0.13u   ; same as the first divider
xnb5    sb3   nb2   vss   vss   sg13_lv_nmos w=0.6u  l=0.13u   ; one of two in series
cwire_nb1   nb1   vss   1f                                     ; wire estimate
cwire_nb2   nb2   vss   1f                                     ; wire estimate
cwire_qb    qb    vss   1f                                     ; wire estimate

* ------------------------------------------------------------------------------
* Standby park
* ------------------------------------------------------------------------------
* With en low the receiver holds clk low, and qa, nb2 and qb would float and
* drift into crowbar current over about 100 us. They are held in the state
* that follows a rising edge of out, which is where dll_ctrl drops rx_en, so
* entering and leaving standby moves no node.
xpenb   enb   en    vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u   ; static control
xnenb   enb   en    vss   vss   sg13_lv_nmos w=0.15u l=0.13u   ; static control
xnpqa   qa    enb   vss   vss   sg13_lv_nmos w=0.15u l=0.13u   ; holds qa low, small drain on the toggle node
xnpnb2  nb2   enb   vss   vss   sg13_lv_nmos w=0.15u l=0.13u   ; holds nb2 low, small drain on the toggle node
xppqb   qb    en    vdd   vdd   sg13_lv_pmos w=0.15u l=0.13u   ; holds qb high, small drain on the toggle node

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
xpo1    ob    qb    vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; light load on qb
xno1    ob    qb    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u   ; light load on qb
xpo2    out   ob    vdd   vdd   sg13_lv_pmos w=1.6u  l=0.13u   ; 10 fF of logic input plus wire
xno2    out   ob    vss   vss   sg13_lv_nmos w=0.8u  l=0.13u   ; 10 fF of logic input plus wire
cwire_ob    ob    vss   1f                                     ; wire estimate

.ends dll_div4
