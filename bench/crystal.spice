* 24 MHz crystal, bench model (off chip)
* i0 is the motional current at the start of a transient run with uic.
.subckt crystal xin xout params: i0=0
lm xin m1 11m ic={i0}
cm m1 m2 4f
rm m2 xout 60
c0 xin xout 2p
.ends crystal
