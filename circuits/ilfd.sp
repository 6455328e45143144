* ilfd: injection-locked divide-by-3 of restrobe, a four-phase ring of two differential delay
* cells locked to the VCO's tank (architecture, section 2 'Divider technique'; design review R5).
* Ports: vdd vss iring c0 c1 c2 c3 c4 c5 c6 injp injn i ib q qb
*
* Ring. The Q cell follows (i, ib) and the I cell follows (qb, q): one crossing, so q lags i by
* a quarter of the ring period. A cell is NMOS pairs (L 0.3) with PMOS lvt diode loads and a
* cross-coupled PMOS lvt pair 1.4 x the diode (L 0.35): the negative conductance gives each
* stage the hysteresis for 90 deg at the ring frequency that a two-stage ring needs. A load
* unit is a pair of 2 x 2.5/0.3, diodes of 2 x 1.2/0.35 and a cross pair of 2 x 1.68/0.35:
* diodes 1.2 x the first cut's for 1.2 x its unit current, so the loads' current density (and
* the fast, small-swing mode of the cell) holds; a cross pair of 1.8 x (the first cut) or 1.5 x
* runs slower per microamp.
*
* Code (design review R20). iring takes 25 uA from bias into a diode of 5 units (5 uA a
* unit). Each cell's tail is 16 units always on (the floor: the ring starts at code 0) plus
* c[6:0] x 1..64 units: 16..143 units, 8.9 x the floor; slow trims to code 46 (62 units), so
* the top code gives 2.3 x the slow trimmed current for an extracted ring's extra load. Each
* cell is cut into segments in parallel, each a pair on its own tail with its own loads; a load
* unit takes 8 tail units.
* The floor segment (2 load units: 16 tail units plus c1, c0) is always on; the c2..c6
* segments (0.5, 1, 2, 4, 8 load units) have their loads on a PMOS switch from vdd, driven by
* the inverted bit, with their common source clamped to vss while off, and their pairs on their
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
* (injp -> q) the current turns by -90 deg and the two cells pull against each other.
* Scaling (design review R20). The transconductor's two tails, the dummy's two tails and the
* PMOS sources follow an injection reference of a quarter of a cell's units on the same bits
* (4 + c[6:2] x 1..16 units), so the pair's share of the ring current holds over the code; the
* MIM coupling does not scale, so the Q cell's pull is relatively weaker at high codes.
*
* Matching (design review R13, R21). The kit draws one mismatch value per instance and does not
* divide it by m, so every matched device is one wide device. At the ring nodes an offset
* current or voltage turns straight into a crossing shift (rising and falling crossings move
* opposite ways). Scratch mismatch runs of the first seven-bit cut at tt, 2.00 GHz, one device
* family at a time, showed the injection pair's DC split (nfet lvt on one tail) the largest
* part, then the loads (pfet lvt, 10.89 mV.um) and the pairs (nfet, 3.356 mV.um). So each
* transconductor side has its own mirrored tail (the MIM XCJs joins the sources at 2 GHz), the
* dummy's two sides likewise, and the mean-current sources are one wide 20/1 pfet each
* (sigma(Vt) ~1.6 mV, ~1 % of their current). Five scratch samples of this cell at tt, code 29,
* 2.00 GHz (schematic, every device of the ilfd bench's deck mismatched) moved the crossings
* by 1.5 deg rms (0.1 to 3.3 deg) about their 1.5 deg without mismatch. That spread is mostly a
* DC offset between i and ib (q and qb), which the buffers' MIM coupling removes: with the ring
* alone mismatched (five more such samples, the buffers without mismatch) the gaps after the
* buffers moved by 0.18 deg rms, within the budget's 0.5 deg, so the ring keeps its sizes.
* Power 1.34 mW at tt (ilfd bench, injected at 2.0 GHz).
* Balance. All four ring nodes see the same devices and DC current: the transconductor's mean
* current is supplied from vdd by PMOS sources, so the cells' loads carry their tails alone;
* the Q nodes get the same PMOS sources and a dummy transconductor (gates at vj, own tails);
* the I nodes carry a MIM to vss equal to the Q nodes' coupling MIM (the tank is an AC ground
* through ~150 ohm). Because the pair is AC-coupled, the ring's DC point and free-running
* frequency do not depend on the tank's DC level or on whether the VCO runs (the trim counts
* with the VCO off).
.subckt ilfd vdd vss iring c0 c1 c2 c3 c4 c5 c6 injp injn i ib q qb
* ---- I cell: segments in parallel on (qb, q) -> (i, ib), each an NMOS pair on its own tail
XMInfa ib qb tIf vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ input pair, floor segment: one wide device, not m= fingers (the kit's mismatch draw is per instance); L 0.3 for flicker
XMInfb i q tIf vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XMInfa
XMIwf sIf vss vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ load switch, always on: the same drop as the switched segments'
XMIdfa i i sIf vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ diode load, lvt: common mode ~1.1 V; L 0.35 the lvt minimum
XMIdfb ib ib sIf vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as XMIdfa
XMIxfa i ib sIf vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ cross pair 1.4 x the diode: hysteresis for 90 deg a stage
XMIxfb ib i sIf vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as XMIxfa
XMIn2a ib qb tI2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ input pair, 0.5 x the load unit
XMIn2b i q tI2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as XMIn2a
XMIw2 sI2 c2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ load switch, 2.4 um a load unit
XMIz2 sI2 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp: an idle segment's loads stay off
XMId2a i i sI2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ diode load, 0.5 x the load unit
XMId2b ib ib sI2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as XMId2a
XMIx2a i ib sI2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cross pair, 0.5 x the load unit
XMIx2b ib i sI2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMIx2a
XMIn3a ib qb tI3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ input pair, 1 x the load unit
XMIn3b i q tI3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XMIn3a
XMIw3 sI3 c3b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ load switch, 2.4 um a load unit
XMIz3 sI3 c3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp: an idle segment's loads stay off
XMId3a i i sI3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ diode load, 1 x the load unit
XMId3b ib ib sI3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMId3a
XMIx3a i ib sI3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ cross pair, 1 x the load unit
XMIx3b ib i sI3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XMIx3a
XMIn4a ib qb tI4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ input pair, 2 x the load unit
XMIn4b i q tI4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XMIn4a
XMIw4 sI4 c4b vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ load switch, 2.4 um a load unit
XMIz4 sI4 c4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp: an idle segment's loads stay off
XMId4a i i sI4 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ diode load, 2 x the load unit
XMId4b ib ib sI4 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as XMId4a
XMIx4a i ib sI4 vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ cross pair, 2 x the load unit
XMIx4b ib i sI4 vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as XMIx4a
XMIn5a ib qb tI5 vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input pair, 4 x the load unit
XMIn5b i q tI5 vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XMIn5a
XMIw5 sI5 c5b vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ load switch, 2.4 um a load unit
XMIz5 sI5 c5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp: an idle segment's loads stay off
XMId5a i i sI5 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ diode load, 4 x the load unit
XMId5b ib ib sI5 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as XMId5a
XMIx5a i ib sI5 vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ cross pair, 4 x the load unit
XMIx5b ib i sI5 vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ as XMIx5a
XMIn6a ib qb tI6 vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ input pair, 8 x the load unit
XMIn6b i q tI6 vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMIn6a
XMIw6 sI6 c6b vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 ad=5.568 as=5.568 pd=38.98 ps=38.98 $ load switch, 2.4 um a load unit
XMIz6 sI6 c6b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp: an idle segment's loads stay off
XMId6a i i sI6 vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ diode load, 8 x the load unit
XMId6b ib ib sI6 vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ as XMId6a
XMIx6a i ib sI6 vdd sky130_fd_pr__pfet_01v8_lvt w=13.44 l=0.35 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 $ cross pair, 8 x the load unit
XMIx6b ib i sI6 vdd sky130_fd_pr__pfet_01v8_lvt w=13.44 l=0.35 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 $ as XMIx6a
* ---- Q cell: segments in parallel on (i, ib) -> (q, qb), each an NMOS pair on its own tail
XMQnfa qb i tQf vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XMInfa
XMQnfb q ib tQf vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XMQnfa
XMQwf sQf vss vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ load switch, always on: the same drop as the switched segments'
XMQdfa q q sQf vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as XMIdfa
XMQdfb qb qb sQf vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as XMQdfa
XMQxfa q qb sQf vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as XMIxfa
XMQxfb qb q sQf vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as XMQxfa
XMQn2a qb i tQ2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as XMIn2a
XMQn2b q ib tQ2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as XMQn2a
XMQw2 sQ2 c2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ load switch, 2.4 um a load unit
XMQz2 sQ2 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp: an idle segment's loads stay off
XMQd2a q q sQ2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as XMId2a
XMQd2b qb qb sQ2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as XMQd2a
XMQx2a q qb sQ2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMIx2a
XMQx2b qb q sQ2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMQx2a
XMQn3a qb i tQ3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XMIn3a
XMQn3b q ib tQ3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XMQn3a
XMQw3 sQ3 c3b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ load switch, 2.4 um a load unit
XMQz3 sQ3 c3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp: an idle segment's loads stay off
XMQd3a q q sQ3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMId3a
XMQd3b qb qb sQ3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMQd3a
XMQx3a q qb sQ3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XMIx3a
XMQx3b qb q sQ3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XMQx3a
XMQn4a qb i tQ4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XMIn4a
XMQn4b q ib tQ4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XMQn4a
XMQw4 sQ4 c4b vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ load switch, 2.4 um a load unit
XMQz4 sQ4 c4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp: an idle segment's loads stay off
XMQd4a q q sQ4 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as XMId4a
XMQd4b qb qb sQ4 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as XMQd4a
XMQx4a q qb sQ4 vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as XMIx4a
XMQx4b qb q sQ4 vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as XMQx4a
XMQn5a qb i tQ5 vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XMIn5a
XMQn5b q ib tQ5 vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XMQn5a
XMQw5 sQ5 c5b vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ load switch, 2.4 um a load unit
XMQz5 sQ5 c5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp: an idle segment's loads stay off
XMQd5a q q sQ5 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as XMId5a
XMQd5b qb qb sQ5 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as XMQd5a
XMQx5a q qb sQ5 vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ as XMIx5a
XMQx5b qb q sQ5 vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ as XMQx5a
XMQn6a qb i tQ6 vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMIn6a
XMQn6b q ib tQ6 vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMQn6a
XMQw6 sQ6 c6b vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 ad=5.568 as=5.568 pd=38.98 ps=38.98 $ load switch, 2.4 um a load unit
XMQz6 sQ6 c6b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp: an idle segment's loads stay off
XMQd6a q q sQ6 vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ as XMId6a
XMQd6b qb qb sQ6 vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ as XMQd6a
XMQx6a q qb sQ6 vdd sky130_fd_pr__pfet_01v8_lvt w=13.44 l=0.35 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 $ as XMIx6a
XMQx6b qb q sQ6 vdd sky130_fd_pr__pfet_01v8_lvt w=13.44 l=0.35 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 $ as XMQx6a
* ---- inverted bits for the load switches (kit inverters)
XIV2 c2 vss vss vdd vdd c2b sky130_fd_sc_hd__inv_1 $ two switch gates and two clamps
XIV3 c3 vss vss vdd vdd c3b sky130_fd_sc_hd__inv_1 $ two switch gates and two clamps
XIV4 c4 vss vss vdd vdd c4b sky130_fd_sc_hd__inv_1 $ two switch gates and two clamps
XIV5 c5 vss vss vdd vdd c5b sky130_fd_sc_hd__inv_1 $ two switch gates and two clamps
XIV6 c6 vss vss vdd vdd c6b sky130_fd_sc_hd__inv_1 $ two switch gates and two clamps
* ---- injection into the I cell: transconductor pair, gates AC-coupled from the tank and biased at vj
XCJ1 injp gjp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ ~53 fF against ~12 fF of gate: ~0.8 of the tank swing reaches the gate
XCJ2 injn gjn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as XCJ1
XRJ1 vj gjp vss sky130_fd_pr__res_xhigh_po w=0.35 l=14 $ ~103 kOhm: a high-pass corner of ~24 MHz
XRJ2 vj gjn vss sky130_fd_pr__res_xhigh_po w=0.35 l=14 $ as XRJ1
XMG vj vj vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate bias: regular-Vt diode on one unit, vj ~0.98 V
XMPg vj pv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit into XMG
XMPv pv pv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS reference of the gate bias, one unit
XMBv pv iring vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit into the PMOS reference
XMJ1 i gjp tJa vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt for headroom over its tail at a 0.98 V gate
XMJ2 ib gjn tJb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMJ1; each side on its own tail, so its mean current is its mirror's, not set by the pair's offset
XCJs tJa tJb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ joins the sources at 2 GHz (~200 fF, ~200 ohm a side against 1/gm ~1.4 kOhm)
* ---- injection into the Q cell: coupling capacitors from the tank (crossed, see the header)
XCQ1 injn q sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ w*C at 2.0 GHz matches the pair's transconductance at the nominal code; first terminal on the tank
XCQ2 injp qb sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as XCQ1
* ---- balance: the I nodes get the Q nodes' coupling capacitance, the Q nodes the pair's mean current
XCI1 vss i sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ matches XCQ1 on q
XCI2 vss ib sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as XCI1
XMK1 q vj tKa vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy of XMJ1 on q, gate at vj, its own tail: the same mean current and drain
XMK2 qb vj tKb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMK1
* ---- bias: diode on iring, unit mirrors, code switches at the units' sources
XMB0 iring iring vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 units take the 25 uA from bias: 5 uA a unit
* I cell tail: floor and seven binary-weighted switched branches
XMIuf tIf iring dIf vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ floor: 16 units
XMIsf dIf vdd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ switch
XMIu0 tIf iring dI0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ c0: 1 units
XMIs0 dI0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMIu1 tIf iring dI1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ c1: 2 units
XMIs1 dI1 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XMIu2 tI2 iring dI2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ c2: 4 units
XMIs2 dI2 c2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
XMIu3 tI3 iring dI3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ c3: 8 units
XMIs3 dI3 c3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch
XMIu4 tI4 iring dI4 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ c4: 16 units
XMIs4 dI4 c4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ switch
XMIu5 tI5 iring dI5 vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ c5: 32 units
XMIs5 dI5 c5 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ switch
XMIu6 tI6 iring dI6 vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ c6: 64 units
XMIs6 dI6 c6 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ switch
* Q cell tail: floor and seven binary-weighted switched branches
XMQuf tQf iring dQf vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ floor: 16 units
XMQsf dQf vdd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ switch
XMQu0 tQf iring dQ0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ c0: 1 units
XMQs0 dQ0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMQu1 tQf iring dQ1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ c1: 2 units
XMQs1 dQ1 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XMQu2 tQ2 iring dQ2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ c2: 4 units
XMQs2 dQ2 c2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
XMQu3 tQ3 iring dQ3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ c3: 8 units
XMQs3 dQ3 c3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch
XMQu4 tQ4 iring dQ4 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ c4: 16 units
XMQs4 dQ4 c4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ switch
XMQu5 tQ5 iring dQ5 vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ c5: 32 units
XMQs5 dQ5 c5 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ switch
XMQu6 tQ6 iring dQ6 vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ c6: 64 units
XMQs6 dQ6 c6 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ switch
* ---- injection reference: a quarter of the cell's units on the same bits, into the PMOS diode XMP0;
* ---- the PMOS sources and, through XMPr and XMR0, the transconductor's and the dummy's four tails mirror it 1:1
XMRuf pj iring dRf vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ floor: 4 units
XMRsf dRf vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
XMRu2 pj iring dR2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ c2: 1 units
XMRs2 dR2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMRu3 pj iring dR3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ c3: 2 units
XMRs3 dR3 c3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XMRu4 pj iring dR4 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ c4: 4 units
XMRs4 dR4 c4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
XMRu5 pj iring dR5 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ c5: 8 units
XMRs5 dR5 c5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch
XMRu6 pj iring dR6 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ c6: 16 units
XMRs6 dR6 c6 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ switch
XMR0 nr nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode on a quarter of the reference: each tail below is 4 x
XMRJa tJa nr vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one wide device, 4 x XMR0
XMRJb tJb nr vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMRJa
XMRKa tKa nr vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMRJa
XMRKb tKb nr vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMRJa
* ---- the injection's mean current is supplied from vdd, not through the cells' loads: PMOS sources on all four nodes
XMP0 pj pj vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS reference diode
XMPr nr pj vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a quarter of the reference into XMR0: power
XMPi i pj vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one transconductor side's mean current on i: one wide device, for matching
XMPib ib pj vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMPi
XMPq q pj vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMPi
XMPqb qb pj vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMPi
* ---- estimated wire loads (length x 0.1 fF/um)
Cw_i i vss 4f $ ring node: 40 um to the pairs, loads, injection and three buffers
Cw_ib ib vss 4f $ ring node: 40 um to the pairs, loads, injection and three buffers
Cw_q q vss 4f $ ring node: 40 um to the pairs, loads, injection and three buffers
Cw_qb qb vss 4f $ ring node: 40 um to the pairs, loads, injection and three buffers
Cw_tIf tIf vss 2f $ segment tail: 20 um
Cw_sIf sIf vss 1f $ load segment source: 10 um
Cw_tI2 tI2 vss 2f $ segment tail: 20 um
Cw_sI2 sI2 vss 1f $ load segment source: 10 um
Cw_tI3 tI3 vss 2f $ segment tail: 20 um
Cw_sI3 sI3 vss 1f $ load segment source: 10 um
Cw_tI4 tI4 vss 2f $ segment tail: 20 um
Cw_sI4 sI4 vss 1f $ load segment source: 10 um
Cw_tI5 tI5 vss 2f $ segment tail: 20 um
Cw_sI5 sI5 vss 1f $ load segment source: 10 um
Cw_tI6 tI6 vss 2f $ segment tail: 20 um
Cw_sI6 sI6 vss 1f $ load segment source: 10 um
Cw_dIf dIf vss 0.5f $ unit source to switch: 5 um
Cw_dI0 dI0 vss 0.5f $ unit source to switch: 5 um
Cw_dI1 dI1 vss 0.5f $ unit source to switch: 5 um
Cw_dI2 dI2 vss 0.5f $ unit source to switch: 5 um
Cw_dI3 dI3 vss 0.5f $ unit source to switch: 5 um
Cw_dI4 dI4 vss 0.5f $ unit source to switch: 5 um
Cw_dI5 dI5 vss 0.5f $ unit source to switch: 5 um
Cw_dI6 dI6 vss 0.5f $ unit source to switch: 5 um
Cw_tQf tQf vss 2f $ segment tail: 20 um
Cw_sQf sQf vss 1f $ load segment source: 10 um
Cw_tQ2 tQ2 vss 2f $ segment tail: 20 um
Cw_sQ2 sQ2 vss 1f $ load segment source: 10 um
Cw_tQ3 tQ3 vss 2f $ segment tail: 20 um
Cw_sQ3 sQ3 vss 1f $ load segment source: 10 um
Cw_tQ4 tQ4 vss 2f $ segment tail: 20 um
Cw_sQ4 sQ4 vss 1f $ load segment source: 10 um
Cw_tQ5 tQ5 vss 2f $ segment tail: 20 um
Cw_sQ5 sQ5 vss 1f $ load segment source: 10 um
Cw_tQ6 tQ6 vss 2f $ segment tail: 20 um
Cw_sQ6 sQ6 vss 1f $ load segment source: 10 um
Cw_dQf dQf vss 0.5f $ unit source to switch: 5 um
Cw_dQ0 dQ0 vss 0.5f $ unit source to switch: 5 um
Cw_dQ1 dQ1 vss 0.5f $ unit source to switch: 5 um
Cw_dQ2 dQ2 vss 0.5f $ unit source to switch: 5 um
Cw_dQ3 dQ3 vss 0.5f $ unit source to switch: 5 um
Cw_dQ4 dQ4 vss 0.5f $ unit source to switch: 5 um
Cw_dQ5 dQ5 vss 0.5f $ unit source to switch: 5 um
Cw_dQ6 dQ6 vss 0.5f $ unit source to switch: 5 um
Cw_dRf dRf vss 0.5f $ unit source to switch: 5 um
Cw_dR2 dR2 vss 0.5f $ unit source to switch: 5 um
Cw_dR3 dR3 vss 0.5f $ unit source to switch: 5 um
Cw_dR4 dR4 vss 0.5f $ unit source to switch: 5 um
Cw_dR5 dR5 vss 0.5f $ unit source to switch: 5 um
Cw_dR6 dR6 vss 0.5f $ unit source to switch: 5 um
Cw_nr nr vss 3f $ reference gate line: 30 um
Cw_c2b c2b vss 3f $ inverted bit: 30 um to both cells' switches
Cw_c3b c3b vss 3f $ inverted bit: 30 um to both cells' switches
Cw_c4b c4b vss 3f $ inverted bit: 30 um to both cells' switches
Cw_c5b c5b vss 3f $ inverted bit: 30 um to both cells' switches
Cw_c6b c6b vss 3f $ inverted bit: 30 um to both cells' switches
Cw_tJa tJa vss 1f $ tail: 10 um
Cw_tJb tJb vss 1f $ tail: 10 um
Cw_tKa tKa vss 1f $ tail: 10 um
Cw_tKb tKb vss 1f $ tail: 10 um
Cw_pv pv vss 1f $ PMOS reference: 10 um
Cw_pj pj vss 3f $ PMOS source gate line: 30 um
Cw_vj vj vss 2f $ gate bias: 20 um
Cw_gjp gjp vss 1f $ pair gate: 10 um
Cw_gjn gjn vss 1f $ as Cw_gjp
Cw_iring iring vss 12f $ unit gate line: 120 um across the bias array
.ends ilfd
