* Supply choke

.subckt pa_choke SUPPLY DRAIN

* Tuned to resonate the drain, pad and trap at 915 MHz
.param inductance=15n
* Parallel loss for Q 30 at 915 MHz, which keeps the DC drop at zero
.param loss={30*5.749e9*inductance}

Lchoke SUPPLY DRAIN {inductance}
Rloss SUPPLY DRAIN {loss}

.ends pa_choke
