* the same stage extracted flat, the tail split into fingers and renamed
.subckt stage vdd vss a b
X0 xleft_tail_mid ref_a vss vss sg13_hv_nmos w=20u l=4u
X1 xleft_tail_mid ref_a vss vss sg13_hv_nmos w=20u l=4u
X2 ref_a ref_a vss vss sg13_hv_nmos w=8u l=4u ng=2
X3 xsample_mid ref_a vss vss sg13_hv_nmos w=4u l=4u
X4 a ref_a common_a common_a sg13_hv_pmos w=60u l=4u
C0 a vss 1.2f
.ends
