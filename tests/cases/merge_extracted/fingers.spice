* three fingers of one device (one with source and drain swapped), one of another gate
.subckt t d s g1 g2 b
X0 d g1 s b sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=2u w=1u l=0.13u pre_layout=0
X1 s g1 d b sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X2 d g1 s b sg13_lv_nmos ad=0.6p pd=3u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X3 d g2 s b sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X4 d g1 s b sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
Cw0 d s 1e-15
X5 d s cap_cmim l=5u w=5u
.ends t
