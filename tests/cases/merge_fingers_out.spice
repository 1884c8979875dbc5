* small extracted netlist, Magic's form
.subckt blk OUT A G VIO VSS
XF2 n1 G VSS VSS sg13_hv_nmos w=6e-06 l=0.6u ng=3 ad=1.2e-12 pd=7.2e-06 as=1.7e-12 ps=1.17e-05 pre_layout=0
XF3 OUT A VIO VIO sg13_hv_pmos w=4.5e-06 l=0.5u ng=3 ad=9e-13 pd=5.3e-06 as=9e-13 ps=5.3e-06 pre_layout=0
X3 OUT n1 VSS rhigh l=7.875u w=0.5u b=0
XF5 n1 G VSS VSS sg13_hv_nmos w=1e-06 l=1u ng=1 ad=2e-13 pd=1.4e-06 as=2e-13 ps=1.4e-06 pre_layout=0
XF6 n1 OUT VSS VSS sg13_hv_nmos w=1e-06 l=0.6u ng=1 ad=2e-13 pd=1.4e-06 as=2e-13 ps=1.4e-06 pre_layout=0
C0 OUT VSS 1.5e-15
Cw1 n1 G 2.0e-16
X8 fg OUT VSS rhigh l=7.875u w=0.5u b=0
Cw4 fg VSS 5e-16
Rfloat1 fg 0 1e15
.ends blk
