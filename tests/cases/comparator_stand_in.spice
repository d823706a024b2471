* Behavioural comparator with the ports of the StrongARM cell. It decides on the sign of
* V(INP) - V(INN) - comparator_offset, a global .param in volts, where CLK rises, and holds that
* decision until CLK next rises.
.subckt comparator INP INN CLK OUTP OUTN RDY VDD VSS
* decision against the offset
Bdecide decided VSS V = V(VDD) / 2 * (1 + tanh(1e6 * (V(INP) - V(INN) - comparator_offset)))

* master tracks while CLK is low, slave while CLK is high
Bhold hold VSS V = 1 / (1 + exp(-50 * (V(CLK) - V(VDD) / 2)))
Btrack track VSS V = 1 - V(hold)
Smaster decided master track VSS switch
Cmaster master VSS 1p
Bbuffer buffered VSS V = V(master)
Sslave buffered slave hold VSS switch
Cslave slave VSS 1p
.model switch sw vt=0.5 vh=0 ron=1 roff=1e12

* outputs
Bpositive OUTP VSS V = V(slave)
Bnegative OUTN VSS V = V(VDD) - V(slave)
Bready RDY VSS V = V(CLK)
.ends comparator
