* lna_inductor: lumped series inductor, Q of 10 at 1 GHz

.subckt lna_inductor a b
* the kit has no inductor model, so the loss is a series resistor of wL/Q at 1 GHz
* 2.4 nH takes in the attenuator's switch capacitance at the pad (2.2 nH before it)
.param lval=2.4n
lcoil a mid {lval}
rloss mid b {2*3.14159265*1e9*lval/10}
.ends lna_inductor
