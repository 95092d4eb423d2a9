* small, written by poclay from its placement
.subckt small D G S B
XM1 D G S B sg13_lv_nmos w=5u l=0.13u ng=2
XM2 D B B B sg13_lv_nmos w=8u l=0.5u ng=4
.ends small
