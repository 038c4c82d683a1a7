* a capacitor whose value is cut
.subckt two a b vssa
Cw0 a vssa 1.5e-1x4
.ends two
