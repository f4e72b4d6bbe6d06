* ==============================================================================
* nodeset.inc    Hoonel operating point start for decks without a computed one
* ==============================================================================

* operating point start near normal operation, because Newton from zero
* runs into NaN on some mismatch samples; vcn and iref have none, because they
* move by about 0.5 V between fast_hot and slow_cold and a fixed value there lost
* the start at slow_cold (doc/notes/nodeset-vcn-bias-chain.md)
.nodeset v(vin)=0.45 v(xdut.n1)=0.45 v(xdut.n2)=0.45 v(xdut.nbp)=0.45 v(xdut.tbus)=0.45 v(out)=0.45
.nodeset v(xdut.vbp)=0.9 v(xdut.vcp)=0.9
