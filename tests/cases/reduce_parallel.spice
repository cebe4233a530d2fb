* hand case: net A reaches the device terminal A__t through two 1 kohm paths (500 ohm),
* net B through 300 ohm and 700 ohm branches to two terminals; D is a floating piece
.subckt cell A B
X1 A__t B__t1 B__t2 B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Ra1 A A__t 1k
Ra2 A A__t 1000
Rb1 B B__t1 300
Rb2 B B__t2 700
Rfloat0 D__p 0 1e15
C1 A__t B 0.25p
C2 A B__t1 250f
C3 D__p A__t 10f
C4 A__t B 1e-15
.ends cell
