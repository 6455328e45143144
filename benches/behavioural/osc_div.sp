* osc_div, behavioural: the oscillator, the divide-by-3 and the divide-by-5 as one block,
* for the loop bench's two-run form (specification, "The check"): f = f0 + kv (vctrl - v0),
* fitted at the corner by the bench's oscillator runs; the phase integrated by XSPICE; fb is
* the sign of sin(phase / 15 + th0), let through after tg. Its control port is the
* capacitance cv that the transistor VCO presents at that corner (measured there too).
.subckt osc_div vdd vss vctrl fb f0=2g kv=50meg v0=0.9 cv=1.6p th0=0 tg=0
Cv vctrl vss {cv}
Bf fr vss V = {f0} + {kv} * (v(vctrl, vss) - {v0})
Aph fr ph od_int
.model od_int int(gain=6.283185307179586 out_ic=0 out_lower_limit=-1e12 out_upper_limit=1e12
+ limit_range=1e-6)
Bfb o vss V = (time > {tg}) ? v(vdd, vss) * 0.5 * (1 + tanh(20 * sin(v(ph) / 15 + {th0}))) : 0
* div5's output stage drives the PFD: ~200 ohm
Rfb o fb 200
.ends osc_div
