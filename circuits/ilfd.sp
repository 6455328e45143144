*-------------------------------------------------------------------------------
* ilfd.sp   rail-to-rail injection-locked divide-by-3 ring
*-------------------------------------------------------------------------------
.subckt ilfd vdd vss iring c0 c1 c2 c3 c4 c5 c6 injp injn i ib q qb

*---- unit reference ------------------------------------------------------------
XMd     iring iring vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ iring 25 uA into 3 units: 8.3 uA a unit nominal, Vgs ~0.9 V (strong inversion)
* The units' gates (~760 um of W at L 2, ~13 pF) hang on a line of their own, ig, held by a
* diode 48 units wide at 16 x iring (400 uA): gm ~2.3 mS against the 25 uA diode's ~0.15 mS,
* so the line settles in ~6 ns where iring's own settled over ~100 ns (a free run then
* depended on the run's start). Budget: 50 + 400 uA, 0.81 mW at tt.
XMg1    pg iring vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 2 x XMd: 50 uA into the PMOS diode
XMg2    pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ diode; ~0.6 pF on pg settles in ~3 ns
XMg3    ig pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6   $ 8 x: 400 uA; Vsd ~0.8 V over ~0.4 V of overdrive at slow
XMg4    ig ig vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ diode 48 units: 8.3 uA a unit, as XMd

*---- top-source reference: a replica array into the lvt PMOS diode --------------
XMRuf   aR ig dRf vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ floor: 24 units, one device
XMRsf   dRf vdd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ always on: the same drop as the bits' switches
XMRu0   aR ig dR0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ c0: 1 unit
XMRs0   dR0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch at the unit's source
XMRu1   aR ig dR1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ c1: 2 units
XMRs1   dR1 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRu2   aR ig dR2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ c2: 4 units
XMRs2   dR2 c2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRu3   aR ig dR3 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ c3: 8 units
XMRs3   dR3 c3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRu4   aR ig dR4 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ c4: 16 units
XMRs4   dR4 c4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRu5   aR ig dR5 vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ c5: 32 units
XMRs5   dR5 c5 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMRu6   aR ig dR6 vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6   $ c6: 64 units
XMRs6   dR6 c6 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6
XMRc    pd vcas aR vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ as the halves' cascodes
XMpd    pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6   $ diode: each half's top source copies it 1:1

* Each ring node is a half cell: a starved inverter and a keeper from the other node of its
* pair, on rails of its own (top source XM..t, bottom: cascode XM..c over the coded units).
* A half's rail carries one edge a ring cycle, so the 2 GHz current injected into it pulls
* that one edge; a rail shared by a pair would see the pull reversed every half cycle.
*---- half Qa: q = not ib, keeper from qb -----------------------------------------------------
XMQad   q ib pQa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ inverter: W 2/4 (sigma(trip) ~7 mV)
XMQae   q ib nQa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQak   q qb pQa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ keeper 1 x the inverter: at 0.5 x the ring runs in its 1.2-1.6 GHz mode
XMQal   q qb nQa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQat   pQa pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6   $ top source: lvt W 50 L 2, sets the half's current
XMQac   nQa vcas aQa vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ cascode: keeps the units' ~170 fF of drain off the rail
XMQauf  aQa ig dQaf vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ floor: 24 units, one device
XMQasf  dQaf vdd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ always on: the same drop as the bits' switches
XMQau0  aQa ig dQa0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ c0: 1 unit
XMQas0  dQa0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch at the unit's source
XMQau1  aQa ig dQa1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ c1: 2 units
XMQas1  dQa1 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQau2  aQa ig dQa2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ c2: 4 units
XMQas2  dQa2 c2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQau3  aQa ig dQa3 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ c3: 8 units
XMQas3  dQa3 c3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQau4  aQa ig dQa4 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ c4: 16 units
XMQas4  dQa4 c4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMQau5  aQa ig dQa5 vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ c5: 32 units
XMQas5  dQa5 c5 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMQau6  aQa ig dQa6 vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6   $ c6: 64 units
XMQas6  dQa6 c6 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6

*---- half Qb: qb = not i, keeper from q ------------------------------------------------------
XMQbd   qb i pQb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQbe   qb i nQb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQbk   qb q pQb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQbl   qb q nQb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQbt   pQb pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMQbc   nQb vcas aQb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMQbuf  aQb ig dQbf vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMQbsf  dQbf vdd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMQbu0  aQb ig dQb0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQbs0  dQb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQbu1  aQb ig dQb1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQbs1  dQb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQbu2  aQb ig dQb2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQbs2  dQb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQbu3  aQb ig dQb3 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQbs3  dQb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQbu4  aQb ig dQb4 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMQbs4  dQb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMQbu5  aQb ig dQb5 vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMQbs5  dQb5 c5 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMQbu6  aQb ig dQb6 vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6
XMQbs6  dQb6 c6 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6

*---- half Ia: i = not q, keeper from ib ------------------------------------------------------
XMIad   i q pIa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIae   i q nIa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIak   i ib pIa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIal   i ib nIa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIat   pIa pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMIac   nIa vcas aIa vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIauf  aIa ig dIaf vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMIasf  dIaf vdd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMIau0  aIa ig dIa0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIas0  dIa0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIau1  aIa ig dIa1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIas1  dIa1 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIau2  aIa ig dIa2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIas2  dIa2 c2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIau3  aIa ig dIa3 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIas3  dIa3 c3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIau4  aIa ig dIa4 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIas4  dIa4 c4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIau5  aIa ig dIa5 vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMIas5  dIa5 c5 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMIau6  aIa ig dIa6 vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6
XMIas6  dIa6 c6 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6

*---- half Ib: ib = not qb, keeper from i -----------------------------------------------------
XMIbd   ib qb pIb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIbe   ib qb nIb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIbk   ib i pIb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIbl   ib i nIb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIbt   pIb pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMIbc   nIb vcas aIb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIbuf  aIb ig dIbf vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMIbsf  dIbf vdd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMIbu0  aIb ig dIb0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIbs0  dIb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIbu1  aIb ig dIb1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIbs1  dIb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIbu2  aIb ig dIb2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIbs2  dIb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIbu3  aIb ig dIb3 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIbs3  dIb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIbu4  aIb ig dIb4 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIbs4  dIb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIbu5  aIb ig dIb5 vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMIbs5  dIb5 c5 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMIbu6  aIb ig dIb6 vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6
XMIbs6  dIb6 c6 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6

*---- injection into the bottom rails ----------------------------------------------
* I rails: transconductors, current in phase with the tank (gates AC-coupled, biased at vjn);
* Q rails: MIM into a common-gate source, current leading by 90 deg (q's third harmonic
* leads i's by 90 deg). Each rail also carries the other kind as a dummy, so all four match.
* The gates' bias resistors are res_high_po, a plain resistor in the kit's model: res_xhigh_po's
* body term turns negative past ~230 V across it, which a Newton step of gmin stepping reached
* at slow (the loop's oscillator fit stopped on it); poly's own ~3 fF a node is counted.
XCgia    injp gia sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ ~32 fF coupling against ~6 fF of gate and ~3 fF of poly
XRgia    vjn gia vss sky130_fd_pr__res_high_po w=0.35 l=50   $ ~50 kOhm, 1.9 ns with ~38 fF (wRC 24 at 2 GHz)
XMgia   nIa gia vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ transconductor, ~40 uA mean
XCgib    injn gib sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XRgib    vjn gib vss sky130_fd_pr__res_high_po w=0.35 l=50
XMgib   nIb gib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XChqa    injn shqa sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5   $ ~26 fF: w C = the transconductor's gm at 2 GHz
XMhqa   nQa vcas shqa vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ common gate: 1/gm ~1 kOhm against 1/(wC) ~3 kOhm
XBhqa   shqa ig vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ its bias: 10 units
XChqb    injp shqb sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XMhqb   nQb vcas shqb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBhqb   shqb ig vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCgqa    vss gqa sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XRgqa    vjn gqa vss sky130_fd_pr__res_high_po w=0.35 l=50
XMgqa   nQa gqa vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCgqb    vss gqb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XRgqb    vjn gqb vss sky130_fd_pr__res_high_po w=0.35 l=50
XMgqb   nQb gqb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XChia    vss shia sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XMhia   nIa vcas shia vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBhia   shia ig vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XChib    vss shib sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XMhib   nIb vcas shib vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBhib   shib ig vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMjn    vjn vjn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ transconductor bias: 1/8 of its width
XMjq    vjn pjm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1/8 of XMjm: ~5 uA
XMjm    pjm pjm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMjr    pjm ig vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 8 units
* vcas = vdd / 2 for cascodes and common gates, from ~14 kOhm so the ring's kicks settle in
* ~2 ns (at 115 kOhm the free run drifted by 14 % over 60 ns); ~33 uA
XRv1    vdd vcas vss sky130_fd_pr__res_high_po w=0.35 l=28   $ ~28 kOhm each, as res_xhigh_po w 0.35 l 4 was
XRv2    vcas vss vss sky130_fd_pr__res_high_po w=0.35 l=28

*---- start (design review R35) ---------------------------------------------------
* The two cells have an even number of inversions on every single-ended path, so all nodes
* low with the bias rising can settle in a common-mode state. st holds i low and ib high
* until the units' line ig conducts in XMsb, which outruns the weak pull-up XMsa; the other nodes
* carry equal dummies.
XMsa    st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ ~1 uA pull-up
XMsb    st ig vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 4 units
XMsc    stb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd    stb st vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs1    i st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ i low while st
XMs2    ib vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ dummy
XMs3    q vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ dummy
XMs4    qb vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ dummy
XMs5    ib stb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ ib high while st
XMs6    i vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ dummy
XMs7    q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ dummy
XMs8    qb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ dummy

*---- wire loads (floorplan, datasheet section 6: length x 0.26 fF/um) -------------
Cw_i     i vss 8f    $ ring net: 30 um in the core
Cw_ib    ib vss 8f    $ ring net: 30 um in the core
Cw_q     q vss 8f    $ ring net: 30 um in the core
Cw_qb    qb vss 8f    $ ring net: 30 um in the core
Cw_nQa   nQa vss 4f    $ bottom rail: 15 um to the cascode and injection
Cw_pQa   pQa vss 4f    $ top rail: 15 um to its source
Cw_aQa   aQa vss 5f    $ units' drains: 20 um along the array
Cw_nQb   nQb vss 4f    $ bottom rail: 15 um to the cascode and injection
Cw_pQb   pQb vss 4f    $ top rail: 15 um to its source
Cw_aQb   aQb vss 5f    $ units' drains: 20 um along the array
Cw_nIa   nIa vss 4f    $ bottom rail: 15 um to the cascode and injection
Cw_pIa   pIa vss 4f    $ top rail: 15 um to its source
Cw_aIa   aIa vss 5f    $ units' drains: 20 um along the array
Cw_nIb   nIb vss 4f    $ bottom rail: 15 um to the cascode and injection
Cw_pIb   pIb vss 4f    $ top rail: 15 um to its source
Cw_aIb   aIb vss 5f    $ units' drains: 20 um along the array
Cw_pd    pd vss 10f    $ top-source gate line: 40 um
Cw_vcas  vcas vss 10f  $ cascode gate line: 40 um
Cw_ig   ig vss 16f    $ unit gate line: 60 um over five arrays
Cw_iring iring vss 2f $ iring to its two mirrors: 8 um
Cw_pg   pg vss 3f     $ 12 um
.ends ilfd
