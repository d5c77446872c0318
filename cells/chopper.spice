.subckt chopper vdd vss a b ya yb s sb x xb wn=10u wp=20u ngn=1 ngp=2

* straight, s high
xstraight_an a s ya vss sg13_hv_nmos w={wn} l=0.45u ng={ngn}
xstraight_ap a sb ya vdd sg13_hv_pmos w={wp} l=0.4u ng={ngp}
xstraight_bn b s yb vss sg13_hv_nmos w={wn} l=0.45u ng={ngn}
xstraight_bp b sb yb vdd sg13_hv_pmos w={wp} l=0.4u ng={ngp}

* crossed, x high
xcross_an a x yb vss sg13_hv_nmos w={wn} l=0.45u ng={ngn}
xcross_ap a xb yb vdd sg13_hv_pmos w={wp} l=0.4u ng={ngp}
xcross_bn b x ya vss sg13_hv_nmos w={wn} l=0.45u ng={ngn}
xcross_bp b xb ya vdd sg13_hv_pmos w={wp} l=0.4u ng={ngp}
.ends
