*-------------------------------------------------------------------------------
* ilfd.sp   rail-to-rail injection-locked divide-by-3 ring
*-------------------------------------------------------------------------------
.subckt ilfd vdd vss iring c0 c1 c2 c3 c4 c5 c6 injp injn i ib q qb

*---- unit reference ------------------------------------------------------------
XMd     iring iring vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ iring 25 uA into 3 units: 8.3 uA a unit nominal, Vgs ~0.9 V (strong inversion)

*---- top-source reference: a replica array into the lvt PMOS diode --------------
XMRuf   aR iring dRf vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ floor: 24 units, one device
XMRsf   dRf vdd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ always on: the same drop as the bits' switches
XMRu0   aR iring dR0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ c0: 1 unit
XMRs0   dR0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch at the unit's source
XMRu1   aR iring dR1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ c1: 2 units
XMRs1   dR1 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRu2   aR iring dR2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ c2: 4 units
XMRs2   dR2 c2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRu3   aR iring dR3 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ c3: 8 units
XMRs3   dR3 c3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRu4   aR iring dR4 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ c4: 16 units
XMRs4   dR4 c4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRu5   aR iring dR5 vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ c5: 32 units
XMRs5   dR5 c5 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMRu6   aR iring dR6 vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6   $ c6: 64 units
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
XMQauf  aQa iring dQaf vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ floor: 24 units, one device
XMQasf  dQaf vdd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ always on: the same drop as the bits' switches
XMQau0  aQa iring dQa0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ c0: 1 unit
XMQas0  dQa0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch at the unit's source
XMQau1  aQa iring dQa1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ c1: 2 units
XMQas1  dQa1 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQau2  aQa iring dQa2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ c2: 4 units
XMQas2  dQa2 c2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQau3  aQa iring dQa3 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ c3: 8 units
XMQas3  dQa3 c3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQau4  aQa iring dQa4 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ c4: 16 units
XMQas4  dQa4 c4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMQau5  aQa iring dQa5 vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ c5: 32 units
XMQas5  dQa5 c5 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMQau6  aQa iring dQa6 vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6   $ c6: 64 units
XMQas6  dQa6 c6 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6

*---- half Qb: qb = not i, keeper from q ------------------------------------------------------
XMQbd   qb i pQb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQbe   qb i nQb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQbk   qb q pQb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQbl   qb q nQb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQbt   pQb pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMQbc   nQb vcas aQb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMQbuf  aQb iring dQbf vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMQbsf  dQbf vdd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMQbu0  aQb iring dQb0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQbs0  dQb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQbu1  aQb iring dQb1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQbs1  dQb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQbu2  aQb iring dQb2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQbs2  dQb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQbu3  aQb iring dQb3 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQbs3  dQb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQbu4  aQb iring dQb4 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMQbs4  dQb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMQbu5  aQb iring dQb5 vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMQbs5  dQb5 c5 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMQbu6  aQb iring dQb6 vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6
XMQbs6  dQb6 c6 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6

*---- half Ia: i = not q, keeper from ib ------------------------------------------------------
XMIad   i q pIa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIae   i q nIa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIak   i ib pIa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIal   i ib nIa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIat   pIa pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMIac   nIa vcas aIa vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIauf  aIa iring dIaf vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMIasf  dIaf vdd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMIau0  aIa iring dIa0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIas0  dIa0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIau1  aIa iring dIa1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIas1  dIa1 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIau2  aIa iring dIa2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIas2  dIa2 c2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIau3  aIa iring dIa3 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIas3  dIa3 c3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIau4  aIa iring dIa4 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIas4  dIa4 c4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIau5  aIa iring dIa5 vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMIas5  dIa5 c5 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMIau6  aIa iring dIa6 vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6
XMIas6  dIa6 c6 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6

*---- half Ib: ib = not qb, keeper from i -----------------------------------------------------
XMIbd   ib qb pIb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIbe   ib qb nIb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIbk   ib i pIb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIbl   ib i nIb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIbt   pIb pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMIbc   nIb vcas aIb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIbuf  aIb iring dIbf vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMIbsf  dIbf vdd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMIbu0  aIb iring dIb0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIbs0  dIb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIbu1  aIb iring dIb1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIbs1  dIb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIbu2  aIb iring dIb2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIbs2  dIb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIbu3  aIb iring dIb3 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIbs3  dIb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIbu4  aIb iring dIb4 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIbs4  dIb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIbu5  aIb iring dIb5 vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMIbs5  dIb5 c5 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMIbu6  aIb iring dIb6 vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6
XMIbs6  dIb6 c6 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6

*---- injection into the bottom rails ----------------------------------------------
* I rails: transconductors, current in phase with the tank (gates AC-coupled, biased at vjn);
* Q rails: MIM into a common-gate source, current leading by 90 deg (q's third harmonic
* leads i's by 90 deg). Each rail also carries the other kind as a dummy, so all four match.
XCgia    injp gia sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ ~32 fF coupling against ~6 fF of gate
XRgia    vjn gia vss sky130_fd_pr__res_xhigh_po w=0.35 l=20
XMgia   nIa gia vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ transconductor, ~40 uA mean
XCgib    injn gib sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XRgib    vjn gib vss sky130_fd_pr__res_xhigh_po w=0.35 l=20
XMgib   nIb gib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XChqa    injn shqa sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5   $ ~26 fF: w C = the transconductor's gm at 2 GHz
XMhqa   nQa vcas shqa vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ common gate: 1/gm ~1 kOhm against 1/(wC) ~3 kOhm
XBhqa   shqa iring vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ its bias: 10 units
XChqb    injp shqb sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XMhqb   nQb vcas shqb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBhqb   shqb iring vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCgqa    vss gqa sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XRgqa    vjn gqa vss sky130_fd_pr__res_xhigh_po w=0.35 l=20
XMgqa   nQa gqa vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCgqb    vss gqb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XRgqb    vjn gqb vss sky130_fd_pr__res_xhigh_po w=0.35 l=20
XMgqb   nQb gqb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XChia    vss shia sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XMhia   nIa vcas shia vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBhia   shia iring vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XChib    vss shib sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XMhib   nIb vcas shib vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBhib   shib iring vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMjn    vjn vjn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ transconductor bias: 1/8 of its width
XMjq    vjn pjm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1/8 of XMjm: ~5 uA
XMjm    pjm pjm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMjr    pjm iring vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 8 units
* vcas = vdd / 2 for cascodes and common gates, from 11 kOhm so the ring's kicks settle in
* ~2 ns (at 115 kOhm the free run drifted by 14 % over 60 ns); ~40 uA
XRv1    vdd vcas vss sky130_fd_pr__res_xhigh_po w=0.35 l=4
XRv2    vcas vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=4

*---- start (design review R35) ---------------------------------------------------
* The two cells have an even number of inversions on every single-ended path, so all nodes
* low with the bias rising can settle in a common-mode state. st holds i low and ib high
* until iring's mirror XMsb outruns the weak pull-up XMsa; the other nodes carry equal dummies.
XMsa    st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ ~1 uA pull-up
XMsb    st iring vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 4 units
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
Cw_iring iring vss 16f $ unit gate line: 60 um over five arrays
.ends ilfd
