* small extracted netlist, Magic's form
.subckt blk OUT A G VIO VSS
X0 n1 G VSS VSS sg13_hv_nmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2u l=0.6u pre_layout=0
X1 VSS G n1 VSS sg13_hv_nmos ad=0.7p pd=4.7u as=0.4p ps=2.4u w=2u l=0.6u pre_layout=0
X2 OUT A VIO VIO sg13_hv_pmos ad=0.6p pd=3.4u as=0.6p ps=3.4u w=3u l=0.5u ng=2 pre_layout=0
X3 OUT n1 VSS rhigh l=7.875u w=0.5u b=0
X4 n1 G VSS VSS sg13_hv_nmos ad=0.4p pd=2.4u as=0.3p ps=2.3u w=2u l=0.6u pre_layout=0
X5 n1 G VSS VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=1u pre_layout=0
X6 VIO A OUT VIO sg13_hv_pmos ad=0.3p pd=1.9u as=0.3p ps=1.9u w=1.5u l=0.5u pre_layout=0
X7 n1 OUT VSS VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.6u pre_layout=0
C0 OUT VSS 1.5e-15
Cw1 n1 G 2.0e-16
Cw2 net_n1_5 VSS 9.8e-16
Cw3 OUT net_n1_5 1.4e-18
X8 fg OUT VSS rhigh l=7.875u w=0.5u b=0
Cw4 fg VSS 5e-16
Rfloat0 net_n1_5 0 1e15
Rfloat1 fg 0 1e15
.ends blk
