* reeftx off-core network: pad, bond wire, RF choke, series tank and L-match

* Lumped models for the benches only. Inductor loss is a series resistor for Q = 40 at the
* 430 MHz band centre, except the choke, whose loss is a parallel resistor with 1 ohm of DC
* resistance in series. Class-E load at the drain: R_E = 500 ohm (tank loss 62.5 ohm and
* L-match input 437.5 ohm), tank loaded Q 5, C1 = 199 fF in all at the drain.

.subckt offcore pad vpa ant gnd
.param fc=430e6 qind=40 twopi=6.2831853
.param lchoke=1.85u ltank=925n ctank=184f lmatch=51.5n cmatch=2.36p

* pad and bond wire
Cpad pad gnd 50f
Lbond pad pkg 1n

* choke, 10 R_E of reactance
Rchoke_dc vpa choke 1
Lchoke choke pkg {lchoke}
Rchoke_loss choke pkg {qind*twopi*fc*lchoke}

* series tank, resonant below the carrier for the class-E excess reactance
Ltank pkg tank1 {ltank}
Rtank tank1 tank2 {twopi*fc*ltank/qind}
Ctank tank2 match {ctank}

* L-match, 437.5 ohm to 50 ohm, loaded Q 2.8
Cmatch match gnd {cmatch}
Lmatch match match1 {lmatch}
Rmatch match1 ant {twopi*fc*lmatch/qind}
.ends offcore
