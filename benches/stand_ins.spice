* ==============================================================================
* stand_ins.spice        Behavioural stand-ins for bringing up the loop
* ==============================================================================
* Bench use only. The loop bench includes a stand-in in place of a cell when
* asked, so the loop can be closed before every cell is drawn in transistors.
* Digital outputs swing 0 to 1.2 V whatever the corner's supply.

.model sb_adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12)
.model sb_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)
.model sb_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model sb_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model sb_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model sb_xnor d_xnor(rise_delay=1e-12 fall_delay=1e-12)
.model sb_dff d_dff(clk_delay=20e-12 set_delay=10e-12 reset_delay=10e-12)
.model sb_reset d_and(rise_delay=100e-12 fall_delay=10e-12)
.model sb_lead d_buffer(rise_delay=100e-12 fall_delay=100e-12)
.model sb_lag d_buffer(rise_delay=150e-12 fall_delay=150e-12)
.model sb_pass d_buffer(rise_delay=300e-12 fall_delay=300e-12)
.model sb_gate d_and(rise_delay=20e-12 fall_delay=20e-12)
.model sb_high d_pullup
.model sb_low d_pulldown

* ------------------------------------------------------------------------------
* Receiver
* ------------------------------------------------------------------------------
.subckt dll_rx in out buf en vdd vss
bstage1 s1 vss v = v(vdd)*0.5*(1+tanh(30*(v(in,vss)-v(vdd,vss)/2)))*u(v(en,vss)-0.6)
rstage1 s1 out 1k
cstage1 out vss 90f
bstage2 s2 vss v = v(vdd)*0.5*(1+tanh(30*(v(out,vss)-v(vdd,vss)/2)))
rstage2 s2 buf 1k
cstage2 buf vss 40f
.ends dll_rx

* ------------------------------------------------------------------------------
* Detector with arming and line gate
* ------------------------------------------------------------------------------
.subckt dll_pfd ref refbuf fb arm linein up upb dn dnb early vdd vss
aadc [ref fb arm refbuf] [dref dfb darm drefbuf] sb_adc
ahigh high sb_high
alow low sb_low
arefn dref drefn sb_inv
aarmn darm darmn sb_inv
aarm darm drefn low darmn armq armqn sb_dff
arel armq dref low darmn rel reln sb_dff
aboth [dup ddn] both sb_reset
aclr [both reln] clr sb_or
aup high dref low clr dup dupb sb_dff
adn high dfb low clr ddn ddnb sb_dff
agate [drefbuf armq] dline sb_gate
adac [dup dupb ddn ddnb dline low] [up upb dn dnb linein early] sb_dac
.ends dll_pfd

* ------------------------------------------------------------------------------
* Pump and filter
* ------------------------------------------------------------------------------
.subckt dll_cp up upb dn dnb en ibias vctrl vdd vss
rref ibias vss 25k
bpump vss vctrl i = 2*v(ibias,vss)/25k*(u(v(up,vss)-0.6)-u(v(dn,vss)-0.6))*u(v(en,vss)-0.6)
.ends dll_cp

.subckt dll_lf vctrl preset prechg top vdd vss
cfilter vctrl vss 1.5p
bpreset vss vctrl i = u(v(preset,vss)-0.6)*(v(vdd,vss)-v(vctrl,vss))/1k
bprechg vss vctrl i = u(v(prechg,vss)-0.6)*((v(vdd,vss)/2+u(v(top,vss)-0.6)*(v(vdd,vss)/2-0.35))-v(vctrl,vss))/3k
.ends dll_lf

* ------------------------------------------------------------------------------
* Line
* ------------------------------------------------------------------------------
* Each stage is a capacitor charged by a starved current that falls with vctrl.
.subckt dll_vcdl in out vctrl band0 band1 en ibias vdd vss
.param cstage=20f rbias=4k ifloor=20u
bist ist vss v = (max(v(vctrl,vss)-0.35,0)/rbias+ifloor)/(1+0.28*u(v(band0,vss)-0.6)+0.56*u(v(band1,vss)-0.6))*u(v(en,vss)-0.6)*1e4
rist ist vss 1meg
bib vss ibias i = v(ist,vss)*1e-4/3
b1 vss x1 i = v(ist,vss)*1e-4*(0.5*(1-tanh(30*(v(in,vss)-0.6)))*min(1,max(0,(v(vdd,vss)-v(x1,vss))/0.1)) - 0.5*(1+tanh(30*(v(in,vss)-0.6)))*min(1,max(0,v(x1,vss)/0.1)))
c1 x1 vss {cstage}
rleak1 x1 vss 1g
b2 vss x2 i = v(ist,vss)*1e-4*(0.5*(1-tanh(30*(v(x1,vss)-0.6)))*min(1,max(0,(v(vdd,vss)-v(x2,vss))/0.1)) - 0.5*(1+tanh(30*(v(x1,vss)-0.6)))*min(1,max(0,v(x2,vss)/0.1)))
c2 x2 vss {cstage}
rleak2 x2 vss 1g
b3 vss x3 i = v(ist,vss)*1e-4*(0.5*(1-tanh(30*(v(x2,vss)-0.6)))*min(1,max(0,(v(vdd,vss)-v(x3,vss))/0.1)) - 0.5*(1+tanh(30*(v(x2,vss)-0.6)))*min(1,max(0,v(x3,vss)/0.1)))
c3 x3 vss {cstage}
rleak3 x3 vss 1g
b4 vss x4 i = v(ist,vss)*1e-4*(0.5*(1-tanh(30*(v(x3,vss)-0.6)))*min(1,max(0,(v(vdd,vss)-v(x4,vss))/0.1)) - 0.5*(1+tanh(30*(v(x3,vss)-0.6)))*min(1,max(0,v(x4,vss)/0.1)))
c4 x4 vss {cstage}
rleak4 x4 vss 1g
b5 vss x5 i = v(ist,vss)*1e-4*(0.5*(1-tanh(30*(v(x4,vss)-0.6)))*min(1,max(0,(v(vdd,vss)-v(x5,vss))/0.1)) - 0.5*(1+tanh(30*(v(x4,vss)-0.6)))*min(1,max(0,v(x5,vss)/0.1)))
c5 x5 vss {cstage}
rleak5 x5 vss 1g
b6 vss x6 i = v(ist,vss)*1e-4*(0.5*(1-tanh(30*(v(x5,vss)-0.6)))*min(1,max(0,(v(vdd,vss)-v(x6,vss))/0.1)) - 0.5*(1+tanh(30*(v(x5,vss)-0.6)))*min(1,max(0,v(x6,vss)/0.1)))
c6 x6 vss {cstage}
rleak6 x6 vss 1g
b7 vss x7 i = v(ist,vss)*1e-4*(0.5*(1-tanh(30*(v(x6,vss)-0.6)))*min(1,max(0,(v(vdd,vss)-v(x7,vss))/0.1)) - 0.5*(1+tanh(30*(v(x6,vss)-0.6)))*min(1,max(0,v(x7,vss)/0.1)))
c7 x7 vss {cstage}
rleak7 x7 vss 1g
b8 vss x8 i = v(ist,vss)*1e-4*(0.5*(1-tanh(30*(v(x7,vss)-0.6)))*min(1,max(0,(v(vdd,vss)-v(x8,vss))/0.1)) - 0.5*(1+tanh(30*(v(x7,vss)-0.6)))*min(1,max(0,v(x8,vss)/0.1)))
c8 x8 vss {cstage}
rleak8 x8 vss 1g
bout so vss v = v(vdd,vss)*0.5*(1+tanh(30*(v(x8,vss)-0.6)))
rout so out 500
cout out vss 20f
.ends dll_vcdl

* ------------------------------------------------------------------------------
* Spine, divider, checker, decoupling
* ------------------------------------------------------------------------------
.subckt dll_spine_drv in out en vdd vss
bdrv s1 vss v = v(vdd,vss)*0.5*(1+tanh(30*(v(in,vss)-v(vdd,vss)/2)))*u(v(en,vss)-0.6)
rdrv s1 out 60
.ends dll_spine_drv

.subckt dll_spine near far vss
r1 near n1 40
c1 n1 vss 100f
r2 n1 n2 40
c2 n2 vss 100f
r3 n2 n3 40
c3 n3 vss 100f
r4 n3 far 40
c4 far vss 100f
.ends dll_spine

.subckt dll_div4 clk out en vdd vss
aadc [clk] [dclk] sb_adc
alow low sb_low
aff1 q1n dclk low low q1 q1n sb_dff
aff2 q2n q1 low low q2 q2n sb_dff
adac [q2] [out] sb_dac
.ends dll_div4

.subckt dll_chk ref fb en pass lead_ok lag_ok vdd vss
aadc [ref fb en] [dref dfb den] sb_adc
alow low sb_low
aenn den denn sb_inv
axnor [dref dfb] same sb_xnor
alead same samed sb_lead
alagclk dref refd sb_lag
apassclk dref refp sb_pass
aleadff samed dref low denn leadq leadqn sb_dff
alagff same refd low denn lagq lagqn sb_dff
aboth [leadq lagq] both sb_and
apassff both refp low denn passq passqn sb_dff
adac [passq leadq lagq] [pass lead_ok lag_ok] sb_dac
.ends dll_chk

.subckt dll_decap vdd vss
rdamp vdd mid 5
cdecap mid vss 20p
.ends dll_decap
