* Centre-tapped tank coil

.subckt coil outp outn ct vss

* half coils
* Each series resistor is the half-coil reactance at 6.4 GHz (20.106 Ohm) over coil_q.
lp outp tapp 0.5n $ half of the 1.0 nH differential coil
rp tapp ct {20.106/coil_q} $ sets Q = coil_q at 6.4 GHz
ln outn tapn 0.5n $ matches lp
rn tapn ct {20.106/coil_q} $ matches rp

* substrate at both ends
csubp outp subp 25f $ estimated oxide capacitance of one end of the coil
rsubp subp vss 20 $ small, so substrate loss stays far below the winding loss
csubn outn subn 25f $ matches csubp
rsubn subn vss 20 $ matches rsubp

.ends coil
