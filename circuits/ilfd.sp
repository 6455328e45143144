* ilfd: injection-locked divide-by-3 of restrobe, a four-phase ring of two differential delay
* cells locked to the VCO's tank (architecture, section 2 'Divider technique'; design review R5).
* Ports: vdd vss iring c0 c1 c2 c3 c4 c5 injp injn i ib q qb
*
* Ring. The Q cell follows (i, ib) and the I cell follows (qb, q): one crossing, so q lags i by
* a quarter of the ring period. A cell is NMOS pairs (L 0.3) with PMOS lvt diode loads and a
* cross-coupled PMOS lvt pair 1.8 x the diode (L 0.35): the negative conductance gives each
* stage the hysteresis for 90 deg at the ring frequency that a two-stage ring needs.
*
* Code. iring takes 25 uA from bias into a diode of 6 units (4.17 uA a unit). Each cell's tail
* is 16 units always on (the floor: the ring starts at code 0) plus c[5:0] x 1..32 units. Each
* cell is cut into segments in parallel, each a pair on its own tail with its own loads; a load
* unit (pair 2 x 2.5/0.3, diodes 2 x 1/0.35, cross pair 2 x 1.8/0.35) takes 8 tail units.
* The floor segment (2 load units: 16 tail units plus c1, c0) is always on; the c2, c3, c4, c5
* segments (0.5, 1, 2, 4 load units) have their loads on a PMOS switch from vdd, driven by the
* inverted bit, with their common source clamped to vss while off, and their pairs on their
* bit's tail branch. The current density, and so the swing and common mode, stays about the
* same over the code while the frequency follows the tail current. The tail switches sit at
* the units' sources (in series at the drains they put the ring into a large-swing mode at
* half the speed; design failures note).
*
* Injection at two points of the ring, strengths matched at 2.0 GHz (design review R5):
* - I cell: an NMOS transconductor pair, gate injp -> drain i and gate injn -> drain ib, gates
*   AC-coupled and biased at vj; the current into i is -gm*v(injp), in phase with the tank.
* - Q cell: MIM coupling, injn -> q and injp -> qb; the current into q is j*w*C*v(injn).
* Polarity. q lags i by 90 deg at the ring frequency, so its third harmonic (the one the tank
* locks) is 3 x (-90) = -270 = +90 deg from i's. For both cells to be pulled at the same point
* of their own cycle, the current into q must be the current into i turned by +90 deg:
* j*(-gm*v(injp)) = j*gm*v(injn), the capacitor from injn with w*C = gm. Both pulls vanish at
* the lock centre and q - i stays near 90 deg across the range. With the other crossing
* (injp -> q) the current turns by -90 deg and the two cells pull against each other: in a
* first-cut run at tt (0.3 V tank, an earlier sizing) that lock held at 2.0 GHz only, with q - i
* at 115 deg, and not at 1.9 or 2.1 GHz.
* Strength: the pair (100 uA tail) switches over most of the least swing (0.3 V a side, ~0.8
* of it at the gates), a fundamental of up to (4/pi) x 50 uA = 64 uA a side; the 3 x 3 MIM
* (~20 fF) gives w*C*0.3 V = 75 uA at 2.0 GHz. The MIM size was set, between 2.5 x 2.5 and
* 3.5 x 3.5, by the flattest q - i over 1.9..2.1 GHz in first-cut runs at tt.
* Balance. All four ring nodes see the same devices and DC current: the pair's mean current is
* supplied from vdd by PMOS sources, so the cells' loads carry their tails alone; the Q nodes
* get the same PMOS sources and a dummy pair (gates at vj, its own tail); the I nodes carry a
* MIM to vss equal to the Q nodes' coupling MIM (the tank is an AC ground through ~150 ohm).
* Because the pair is AC-coupled, the ring's DC point and free-running frequency do not depend
* on the tank's DC level or on whether the VCO runs (the trim counts with the VCO off).
* The tank sees ~28 fF a side (coupling MIM, and the pair's gate through its coupling MIM).
.subckt ilfd vdd vss iring c0 c1 c2 c3 c4 c5 injp injn i ib q qb
* ---- I cell: segments in parallel on (qb, q) -> (i, ib), each an NMOS pair on its own tail
XMInfa ib qb tIf vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 $ input pair: 33 uA a side on 5 um, 6.7 uA/um: gm/ID ~12.7, fT ~6 GHz at L 0.3 (char/nfet_01v8.csv); L 0.3 for flicker
XMInfb i q tIf vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 $ as XMInfa
XMIwf sIf vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ load switch, 2 um a load unit: ~20 mV drop at 33 uA
XMIdfa i i sIf vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ diode load, lvt: common mode ~1.2 V (pfet_01v8 needs ~1.0 V of Vsg at L 0.35, char/pfet_01v8.csv); L 0.35 the lvt minimum
XMIdfb ib ib sIf vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ as XMIdfa
XMIxfa i ib sIf vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18 m=2 $ cross pair 1.8 x the diode: hysteresis for 90 deg a stage, ~0.33 V peak to peak at the ring nodes
XMIxfb ib i sIf vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18 m=2 $ as XMIxfa
XMIn2a ib qb tI2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ input pair, 0.5 x the floor segment
XMIn2b i q tI2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as XMIn2a
XMIw2 sI2 c2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load switch, 2 um a load unit: ~20 mV drop at 33 uA
XMIz2 sI2 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMIz3
XMId2a i i sI2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ diode, 0.5 x the floor segment
XMId2b ib ib sI2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMId2a
XMIx2a i ib sI2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.35 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ cross, 0.5 x the floor segment
XMIx2b ib i sI2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.35 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as XMIx2a
XMIn3a ib qb tI3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ input pair, 1 x the floor segment
XMIn3b i q tI3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XMIn3a
XMIw3 sI3 c3b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load switch, 2 um a load unit: ~20 mV drop at 33 uA
XMIz3 sI3 c3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp: holds an idle segment's source at vss, so its loads stay off instead of joining the outputs
XMId3a i i sI3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, 1 x the floor segment
XMId3b ib ib sI3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMId3a
XMIx3a i ib sI3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ cross, 1 x the floor segment
XMIx3b ib i sI3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as XMIx3a
XMIn4a ib qb tI4 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 $ input pair, 2 x the floor segment
XMIn4b i q tI4 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 $ as XMIn4a
XMIw4 sI4 c4b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ load switch, 2 um a load unit: ~20 mV drop at 33 uA
XMIz4 sI4 c4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMIz3
XMId4a i i sI4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ diode, 2 x the floor segment
XMId4b ib ib sI4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ as XMId4a
XMIx4a i ib sI4 vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18 m=2 $ cross, 2 x the floor segment
XMIx4b ib i sI4 vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18 m=2 $ as XMIx4a
XMIn5a ib qb tI5 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4 $ input pair, 4 x the floor segment
XMIn5b i q tI5 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4 $ as XMIn5a
XMIw5 sI5 c5b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ load switch, 2 um a load unit: ~20 mV drop at 33 uA
XMIz5 sI5 c5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMIz3
XMId5a i i sI5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ diode, 4 x the floor segment
XMId5b ib ib sI5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ as XMId5a
XMIx5a i ib sI5 vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18 m=4 $ cross, 4 x the floor segment
XMIx5b ib i sI5 vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18 m=4 $ as XMIx5a
* ---- Q cell: segments in parallel on (i, ib) -> (q, qb), each an NMOS pair on its own tail
XMQnfa qb i tQf vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 $ as XMInfa
XMQnfb q ib tQf vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 $ as XMQnfa
XMQwf sQf vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ as XMIwf
XMQdfa q q sQf vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ as XMIdfa
XMQdfb qb qb sQf vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ as XMQdfa
XMQxfa q qb sQf vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18 m=2 $ as XMIxfa
XMQxfb qb q sQf vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18 m=2 $ as XMQxfa
XMQn2a qb i tQ2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as XMIn2a
XMQn2b q ib tQ2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as XMQn2a
XMQw2 sQ2 c2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMIw2
XMQz2 sQ2 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMIz3
XMQd2a q q sQ2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMId2a
XMQd2b qb qb sQ2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMQd2a
XMQx2a q qb sQ2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.35 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as XMIx2a
XMQx2b qb q sQ2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.35 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as XMQx2a
XMQn3a qb i tQ3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XMIn3a
XMQn3b q ib tQ3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XMQn3a
XMQw3 sQ3 c3b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMIw3
XMQz3 sQ3 c3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMIz3
XMQd3a q q sQ3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMId3a
XMQd3b qb qb sQ3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMQd3a
XMQx3a q qb sQ3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as XMIx3a
XMQx3b qb q sQ3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as XMQx3a
XMQn4a qb i tQ4 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 $ as XMIn4a
XMQn4b q ib tQ4 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 $ as XMQn4a
XMQw4 sQ4 c4b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ as XMIw4
XMQz4 sQ4 c4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMIz3
XMQd4a q q sQ4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ as XMId4a
XMQd4b qb qb sQ4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ as XMQd4a
XMQx4a q qb sQ4 vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18 m=2 $ as XMIx4a
XMQx4b qb q sQ4 vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18 m=2 $ as XMQx4a
XMQn5a qb i tQ5 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4 $ as XMIn5a
XMQn5b q ib tQ5 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4 $ as XMQn5a
XMQw5 sQ5 c5b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ as XMIw5
XMQz5 sQ5 c5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMIz3
XMQd5a q q sQ5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ as XMId5a
XMQd5b qb qb sQ5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ as XMQd5a
XMQx5a q qb sQ5 vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18 m=4 $ as XMIx5a
XMQx5b qb q sQ5 vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18 m=4 $ as XMQx5a
* ---- inverted bits for the load switches (kit inverters)
XIV2 c2 vss vss vdd vdd c2b sky130_fd_sc_hd__inv_1 $ minimum inverter: two switch gates and a clamp
XIV3 c3 vss vss vdd vdd c3b sky130_fd_sc_hd__inv_1 $ minimum inverter: two switch gates and a clamp
XIV4 c4 vss vss vdd vdd c4b sky130_fd_sc_hd__inv_1 $ minimum inverter: two switch gates and a clamp
XIV5 c5 vss vss vdd vdd c5b sky130_fd_sc_hd__inv_1 $ minimum inverter: two switch gates and a clamp
* ---- injection into the I cell: transconductor pair, gates on the tank
* gates AC-coupled from the tank and biased at vj, so the pair's current (and the ring's DC
* point) does not depend on the tank's DC level, nor on whether the VCO runs (trim runs with it off)
XCJ1 injp gjp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ ~53 fF against ~12 fF of gate (char/nfet_01v8.csv, cgg at L 0.3): ~0.8 of the tank swing reaches the gate
XCJ2 injn gjn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as XCJ1
XRJ1 vj gjp vss sky130_fd_pr__res_xhigh_po w=0.35 l=14 $ ~103 kOhm (7.4 kOhm/um at w 0.35): with ~65 fF a high-pass corner of ~24 MHz
XRJ2 vj gjn vss sky130_fd_pr__res_xhigh_po w=0.35 l=14 $ as XRJ1
XMG vj vj vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate bias: a regular-Vt diode, long and narrow, on one unit: vj ~0.98 V, ~0.29 V above the lvt pair's Vgs (the tail's headroom)
XMPg vj pj vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit into XMG
XMJ1 i gjp tJ vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt for headroom over its tail at a 0.98 V gate; L 0.3 for output resistance; W with XCQ1 for matched strengths
XMJ2 ib gjn tJ vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMJ1
* ---- injection into the Q cell: coupling capacitors from the tank (crossed, see the header)
XCQ1 injn q sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ ~20 fF: w*C at 2.0 GHz matches the pair's transconductance at the least swing (the flattest q - i over 1.9..2.1 GHz); first terminal on the tank
XCQ2 injp qb sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as XCQ1
* ---- balance: the I nodes get the Q nodes' coupling capacitance, the Q nodes the pair's mean current
XCI1 vss i sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ matches XCQ1 on q
XCI2 vss ib sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as XCI1
XMK1 q vj tK vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy of XMJ1 on q, gate at vj: the same mean current, drain and tail voltage
XMK2 qb vj tK vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMK1
XMBK tK iring vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 $ dummy tail, as XMBJ
* ---- the injection's mean current is supplied from vdd, not through the cells' loads, so the
* ---- loads carry only the tail at every code: PMOS sources of the same current on all four nodes
XMBP pj iring vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ 4 units into the PMOS reference diode
XMP0 pj pj vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ PMOS reference, 4 units; L 1 for matching
XMPi i pj vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 $ 12 units = the pair's mean current on i; Vsd ~0.6 V at a ~1.2 V node
XMPib ib pj vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 $ as XMPi
XMPq q pj vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 $ as XMPi
XMPqb qb pj vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 $ as XMPi
* ---- bias: diode on iring, unit mirrors (L 1 for matching and output resistance), code switches
XMB0 iring iring vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 $ 6 units take the 25 uA from bias: 4.17 uA a unit
XMBJ tJ iring vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 $ transconductor tail 100 uA: the pair switches over most of the 0.3 V least swing
* I cell tail: floor and six binary-weighted switched branches
XMIuf tIf iring dIf vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ floor 67 uA: the ring starts at code 0
XMIsf dIf vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ source switch, one finger a unit: the same drop in every branch, and the tail sees only the unit's drain
XMIu0 tIf iring dI0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ c0: 1 unit
XMIs0 dI0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMIu1 tIf iring dI1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ c1: 2 units
XMIs1 dI1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ switch
XMIu2 tI2 iring dI2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ c2: 4 units
XMIs2 dI2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ switch
XMIu3 tI3 iring dI3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ c3: 8 units
XMIs3 dI3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ switch
XMIu4 tI4 iring dI4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ c4: 16 units
XMIs4 dI4 c4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ switch
XMIu5 tI5 iring dI5 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 $ c5: 32 units
XMIs5 dI5 c5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 $ switch
* Q cell tail: floor and six binary-weighted switched branches
XMQuf tQf iring dQf vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ as XMIuf
XMQsf dQf vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ switch
XMQu0 tQf iring dQ0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMIu0
XMQs0 dQ0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMQu1 tQf iring dQ1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ as XMIu1
XMQs1 dQ1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ switch
XMQu2 tQ2 iring dQ2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ as XMIu2
XMQs2 dQ2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ switch
XMQu3 tQ3 iring dQ3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ as XMIu3
XMQs3 dQ3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ switch
XMQu4 tQ4 iring dQ4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ as XMIu4
XMQs4 dQ4 c4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ switch
XMQu5 tQ5 iring dQ5 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 $ as XMIu5
XMQs5 dQ5 c5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 $ switch
* ---- estimated wire loads (length x 0.1 fF/um)
Cw_i i vss 4f $ ring node: 40 um to the pair, loads, injection and three buffers
Cw_ib ib vss 4f $ ring node: 40 um to the pair, loads, injection and three buffers
Cw_q q vss 4f $ ring node: 40 um to the pair, loads, injection and three buffers
Cw_qb qb vss 4f $ ring node: 40 um to the pair, loads, injection and three buffers
Cw_tIf tIf vss 2f $ segment tail: 20 um to the bias array
Cw_sIf sIf vss 1f $ load segment source: 10 um
Cw_tI2 tI2 vss 2f $ segment tail: 20 um to the bias array
Cw_sI2 sI2 vss 1f $ load segment source: 10 um
Cw_tI3 tI3 vss 2f $ segment tail: 20 um to the bias array
Cw_sI3 sI3 vss 1f $ load segment source: 10 um
Cw_tI4 tI4 vss 2f $ segment tail: 20 um to the bias array
Cw_sI4 sI4 vss 1f $ load segment source: 10 um
Cw_tI5 tI5 vss 2f $ segment tail: 20 um to the bias array
Cw_sI5 sI5 vss 1f $ load segment source: 10 um
Cw_dIf dIf vss 0.5f $ unit source to switch: 5 um
Cw_dI0 dI0 vss 0.5f $ unit source to switch: 5 um
Cw_dI1 dI1 vss 0.5f $ unit source to switch: 5 um
Cw_dI2 dI2 vss 0.5f $ unit source to switch: 5 um
Cw_dI3 dI3 vss 0.5f $ unit source to switch: 5 um
Cw_dI4 dI4 vss 0.5f $ unit source to switch: 5 um
Cw_dI5 dI5 vss 0.5f $ unit source to switch: 5 um
Cw_tQf tQf vss 2f $ segment tail: 20 um to the bias array
Cw_sQf sQf vss 1f $ load segment source: 10 um
Cw_tQ2 tQ2 vss 2f $ segment tail: 20 um to the bias array
Cw_sQ2 sQ2 vss 1f $ load segment source: 10 um
Cw_tQ3 tQ3 vss 2f $ segment tail: 20 um to the bias array
Cw_sQ3 sQ3 vss 1f $ load segment source: 10 um
Cw_tQ4 tQ4 vss 2f $ segment tail: 20 um to the bias array
Cw_sQ4 sQ4 vss 1f $ load segment source: 10 um
Cw_tQ5 tQ5 vss 2f $ segment tail: 20 um to the bias array
Cw_sQ5 sQ5 vss 1f $ load segment source: 10 um
Cw_dQf dQf vss 0.5f $ unit source to switch: 5 um
Cw_dQ0 dQ0 vss 0.5f $ unit source to switch: 5 um
Cw_dQ1 dQ1 vss 0.5f $ unit source to switch: 5 um
Cw_dQ2 dQ2 vss 0.5f $ unit source to switch: 5 um
Cw_dQ3 dQ3 vss 0.5f $ unit source to switch: 5 um
Cw_dQ4 dQ4 vss 0.5f $ unit source to switch: 5 um
Cw_dQ5 dQ5 vss 0.5f $ unit source to switch: 5 um
Cw_c2b c2b vss 3f $ inverted bit: 30 um to both cells' switches
Cw_c3b c3b vss 3f $ inverted bit: 30 um to both cells' switches
Cw_c4b c4b vss 3f $ inverted bit: 30 um to both cells' switches
Cw_c5b c5b vss 3f $ inverted bit: 30 um to both cells' switches
Cw_tJ tJ vss 1f $ transconductor tail: 10 um
Cw_tK tK vss 1f $ dummy tail: 10 um
Cw_pj pj vss 3f $ PMOS reference gate line: 30 um
Cw_vj vj vss 2f $ gate bias: 20 um
Cw_gjp gjp vss 1f $ pair gate: 10 um
Cw_gjn gjn vss 1f $ as Cw_gjp
Cw_iring iring vss 10f $ unit gate line: 100 um across the bias array
.ends ilfd
