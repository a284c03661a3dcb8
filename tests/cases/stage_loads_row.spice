* two-stage row with round capacitances, for tests/test_stage_loads.py
.subckt row in out pbias nbias band0 band1 vdd vss
X0 n1 in x1_sn vss sg13_lv_nmos w=1.5u l=0.13u
Cw0 in n1 0.1f
Cw1 n1 vss 1.0f
Cw2 n1 out 2e-16
Cw3 n1 x1_sn 0.3f
Cw4 x1_sp n1 4e-16
Cw5 out vdd 0.5f
Cw6 x1_cap0 vss 1.0f
Cw7 x1_cap1 vss 2.0f
Cw8 x2_sn vss 0.6f
Cw9 x2_sp vss 0.8f
Cw10 x2_cap0 vss 3.0f
Cw11 x2_cap1 vss 4.0f
Cw12 pbias vdd 5f
Cw13 nbias vss 6f
Cw14 band0 vss 7f
Cw15 band1 vss 8f
.ends row
