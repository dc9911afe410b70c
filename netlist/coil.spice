* Lumped coil with a Q of 10 at 4 GHz and no substrate capacitance
.subckt coil A B l=1n
L1 A M {l}
* ngspice parameter expressions have no pi, so 2*pi*4e9/10 is written out
R1 M B {2.513274123e9*l}
.ends coil
