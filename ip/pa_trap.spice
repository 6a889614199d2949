* Second-harmonic trap

.subckt pa_trap DRAIN VSS

* Series resonance at 1.83 GHz with the 1 nH VDDPA bond wire in series
.param inductance=9n
.param wire=1n
.param capacitance={1/((1.1498e10*1.1498e10)*(inductance+wire))}
* Series loss for Q 30 at 1.83 GHz
.param loss={1.1498e10*(inductance+wire)/30}

Ltrap DRAIN TUNE {inductance}
Ctrap TUNE LOSS {capacitance}
Rloss LOSS VSS {loss}

.ends pa_trap
