.subckt spad cathode anode trigger cd=0.2p rd=2k vbd=20 ilatch=100u trise=20p itransition=2u

cdetector cathode anode {cd}

* avalanche branch
bavalanche cathode sense I = V(state) * uramp(V(cathode, anode) - {vbd}) / {rd}
vavalanche sense anode 0

* trigger edge
* The delayed copy lags the trigger by 5 trise, so a rising edge leaves the
* difference above 0.5 V for about 3.5 trise, long enough to set the latch.
cdelayed delayed 0 1p
bdelayed 0 delayed I = 1p * (V(trigger) - V(delayed)) / (5 * {trise})

* avalanche latch
* V(state) runs from 0 (off) to 1 (latched) with time constant trise. It is
* pulled to 1 while the avalanche current exceeds ilatch or a trigger edge
* arrives, and to 0 otherwise, so the off state holds until the next edge.
* A trigger sets the latch only when the diode could carry more than ilatch,
* so a trigger below breakdown, or within ilatch * rd of it, does nothing.
* The switching terms are tanh steps itransition wide, because a hard switch
* at the latching current stops ngspice with a time step too small.
* Benches cap the time step near trise / 2, because a free step strides over
* the quench and the anode overshoots by a few percent.
cstate state 0 1p
bstate 0 state I = 1p * (1 - (1 - V(hold)) * (1 - V(set)) - V(state)) / {trise}
bhold hold 0 V = 0.5 * (1 + tanh((V(state) * uramp(V(cathode, anode) - {vbd}) / {rd} - {ilatch}) / {itransition}))
bset set 0 V = 0.25 * (1 + tanh((V(trigger) - V(delayed) - 0.5) / 0.02)) * (1 + tanh((uramp(V(cathode, anode) - {vbd}) / {rd} - {ilatch}) / {itransition}))

.ends spad
