* Bench crystal: motional arm L1 C1 R1 with C0 across the pins. The arm's far end is held on XI
* until CONNECT rises and then moves to XO, so the arm closes with C1 uncharged. An EMF in series
* with it (KICK, set by the deck) starts the motional current at a chosen amplitude without
* disturbing the pins.
.subckt crystal XI XO KICK CONNECT inductance=8.106m capacitance=5f loss=60 shunt=3p
cshunt XI XO {shunt}
cmotional XI arm1 {capacitance}
lmotional arm1 arm2 {inductance}
rmotional arm2 arm3 {loss}
ekick arm3 arm4 KICK 0 1

* Hand-over from XI to XO
* An open arm end would let the switch's roff charge C1 while XO moves at enable, and the arm
* would close with a step. Both switches change state at the same CONNECT crossing.
bhold hold 0 v=1-v(CONNECT)
shold arm4 XI hold 0 closing
sconnect arm4 XO CONNECT 0 closing
.model closing sw vt=0.5 vh=0.1 ron=1m roff=1e12
.ends crystal
