* two-level netlist for the flattening test
.subckt cml_div2_latch d ck q vss
xm1 q d track vss sg13_lv_nmos w=6u l=0.13u ng=2
xm5 track ck vss vss sg13_lv_nmos w=12u l=0.13u
+ ng=4
cw1 q vss 2f
.ends

.subckt cml_div2 in out vss
xmaster out in mid vss cml_div2_latch
xslave mid in out vss cml_div2_latch
.ends
