* A hand-typed flat netlist in the form Magic writes (tests of layout/merge.py)
.subckt dac TAIL G VSS
X0 TAIL G VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=10u l=0.3u pre_layout=0
X1 VSS G TAIL VSS sg13_lv_nmos ad=2p pd=8u as=1p ps=4u w=10u l=0.3u pre_layout=0
X2 TAIL G VSS VSS sg13_lv_nmos ad=3p pd=6u as=4p ps=10u w=10u l=0.3u pre_layout=0
X3 TAIL G VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=5u l=0.3u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=10u l=0.3u pre_layout=0
X5 VSS G VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=10u l=0.3u pre_layout=0
X6 TAIL VSS rppd l=7.4u w=2u
C0 TAIL VSS 1.5f
C1 G VSS 0.25f
.ends
