* a tail of three fingers and a pair device of two, as Magic writes them, one finger turned round
.subckt stage vdd vss a b
X0 tail_mid ref vss vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.88p ps=5.24u w=4u l=4u pre_layout=0
X1 vss ref tail_mid vss sg13_hv_nmos ad=0.88p pd=5.24u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X2 tail_mid ref vss vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.88p ps=5.24u w=4u l=4u pre_layout=0
X3 a g common common sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X4 common g a common sg13_hv_nmos ad=1.1p pd=6u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X5 a g common common sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1.2u pre_layout=0
X6 vdd pb b vdd sg13_hv_pmos ad=0.5p pd=3u as=0.6p ps=4u w=2u l=1u ng=2
C0 a vss 1.2f
.ends
