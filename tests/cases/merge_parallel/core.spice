* a small core in the form that Magic's extraction takes, written for the merge test
.subckt lna_core in col e2 vg vdd vss
X0 vdd vg col vdd sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X1 col vg vdd vdd sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X2 vdd vg col vdd sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=0.45u pre_layout=0
X3 col vg vdd vdd sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X4 vdd vg col vdd sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=10u l=0.45u pre_layout=0
X5 vss col vss rppd l=6u w=4u b=0
X6 in col cap_cmim l=14.8u w=14.8u
X7 col in vss vss npn13g2 nx=1
X8 col in vss vss npn13g2 nx=1
X9 col in vss vss npn13g2 nx=1
X10 col in vss vss npn13g2 nx=1
X11 col in vss vss npn13g2 nx=1
X12 col in vss vss npn13g2 nx=1
Cw0 col vss 1.52e-13
Cw1 in vss 1.51e-13
Rfloat0 net_1 0 1e15
.ends lna_core
