.subckt jt_cell vdda vssa in out
xm1 mid in vssa vssa nfet w=1 l=1
.ends
