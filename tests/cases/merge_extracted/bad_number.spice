* a mos line whose width has no readable number
.subckt t d s g b
X0 d g s b sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1x l=0.13u
.ends t
