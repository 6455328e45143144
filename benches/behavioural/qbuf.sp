* qbuf, behavioural: a comparator of inp - inn into 100 ohm.
.subckt qbuf vdd vss inp inn out
Bo o vss V = 0.9 + 0.9 * tanh(50 * v(inp, inn))
Ro o out 100
.ends qbuf
