* A MOS instance continued on a second line, which layout/merge.py does not read (must fail)
.subckt dac TAIL G VSS
X0 TAIL G VSS VSS sg13_lv_nmos w=10u l=0.3u
+ ad=1p as=2p
.ends
