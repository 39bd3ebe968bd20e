.ports topp botp topn botn
* Sampling capacitors
C1 topp botp cmim w=25.77u l=25.77u ; 1.00 pF at tt, square for the least perimeter
C2 topn botn cmim w=25.77u l=25.77u ; matched to C1
