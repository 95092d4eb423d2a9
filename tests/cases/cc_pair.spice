* cc_pair, written by poclay from its placement
.subckt cc_pair D1 D2 G1 G2 S VSS
XMDUM0 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XMA0 D1 G1 S VSS sg13_lv_nmos w=10u l=0.13u ng=2
XMB0 D2 G2 S VSS sg13_lv_nmos w=10u l=0.13u ng=2
XMB1 D2 G2 S VSS sg13_lv_nmos w=10u l=0.13u ng=2
XMA1 D1 G1 S VSS sg13_lv_nmos w=10u l=0.13u ng=2
XMDUM1 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
.ends cc_pair
