* crystal model with its motional capacitor missing, for a test
.subckt crystal xin xout params: i0=0
lm xin m1 11m ic={i0}
rm m1 xout 60
c0 xin xout 2p
.ends crystal
