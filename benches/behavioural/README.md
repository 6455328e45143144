# Behavioural blocks (development scaffolding, not the product)

Each file here models one block of `circuits/` with the same subcircuit name and ports,
in ngspice behavioural sources and XSPICE digital models. They served to close the loop
before the transistor blocks existed, and to swap the blocks in one at a time: the loop
bench takes `RESTROBE_BEHAVIOURAL=vco,ilfd,...` (development only) and then prints its
figures under `behavioural_*` names, which no row reads. Nothing here is part of the IP.
