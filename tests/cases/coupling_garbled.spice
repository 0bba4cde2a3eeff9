.subckt cell vop von tc
C0 vop tc 1.2e-15
C1 von tc 1.2e-15 extra
.ends
