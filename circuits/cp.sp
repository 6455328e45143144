* cp: cascoded current-steering charge pump of restrobe (architecture, section 2).
* I_cp = 150 uA = 10 x the 15 uA that the bias block sources into pin icp; sourced into vcp
* while up is high, sunk from vcp while dn is high.  Each current source runs all the time and
* is steered between vcp and a dummy node vx, which a unity-gain OTA holds at vcp, so the
* sources' drains do not jump when the switches turn (no charge sharing).
* Sized at 20 uA in (200 uA out); the current was then lowered to 15 uA to centre the loop's
* bandwidth (design review R19), so the densities, Vgs and headroom figures below are those
* of 20 uA: at 15 uA each overdrive and switch drop is smaller.
* Pin icp is the input of a low-voltage cascode mirror: Mn0 (W 6 L 1) under its cascode Mn0c,
* with Mn0's gate on the pin, so the pin sits at Mn0's Vgs (~0.74 V at tt, 20 uA) and the
* master's Vds equals the output's (both ~0.27 V, set by vbn).
* The PMOS source copies a replica of the NMOS sink (Mn2/Mn2c), so up and dn come from the
* same reference through identical NMOS stacks.
* Headroom (tt, DC sweep): at vcp = 0.45 V the sink tail has Vds 0.27 V, its cascode 0.13 V and
* the switch 0.06 V; at vcp = 1.35 V the source tail has Vsd 0.16 V, its cascode 0.22 V and the
* switch 0.07 V; I_up and I_dn stay within 1.4 % of each other over 0.45..1.35 V
* (signoff sim signoff/restrobe.toml pump --corner tt).
* Switch gate loads are matched: each of up, upb, dn, dnb drives one PMOS and one NMOS gate
* (the second a dummy with source tied to drain on the tail node), so the PFD's four outputs
* see equal loads; the dummies of a complementary pair inject equal and opposite charge.
* Sizes from char/nfet_01v8.csv and char/pfet_01v8.csv (L 0.3, 0.5) and quick sweeps of the
* kit at tt for L 1 and the lvt devices: nfet_01v8 L 1: 3.3 uA/um at Vgs 0.74 V;
* pfet_01v8 L 0.5: 1.25 uA/um at Vsg ~1.1 V; pfet_01v8_lvt L 0.35: 60 uA/um at Vsg 1.2 V.
.subckt cp vdd vss up upb dn dnb icp vcp

* --- NMOS sink: master at pin icp, x10 output, x1 replica for the PMOS side ---------------
XMn0 n0 icp vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.6 ps=12.6   $ master, 3.3 uA/um: Vov ~0.12 V so the tails stay saturated at Vds ~0.27 V; L 1 for matching
XMn0c icp vbn n0 vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ master's cascode: sets Vds(Mn0) = Vds(Mn1); L 0.3 (gm/gds ~60, char table) so its Vgs hardly moves with drain
XMn1 nt icp vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 m=10   $ sink tail: 10 x master = 150 uA
XMn1c ns vbn nt vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10   $ sink cascode, 10 x master's: same density, same Vgs
XMn2 n2 icp vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.6 ps=12.6   $ replica of one sink unit: 15 uA for the PMOS master
XMn2c pg vbn n2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ replica cascode

* --- PMOS source: low-voltage cascode mirror of the replica's 15 uA, x10 -------------------
XMp0 p0 pg vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6   $ master, 1.25 uA/um: Vov ~0.1 V, saturated at Vsd ~0.17 V; L 0.5 (gm/gds ~130, char table)
XMp0c pg vbp p0 vdd sky130_fd_pr__pfet_01v8 W=6 L=0.3 ad=1.74 as=1.74 pd=12.6 ps=12.6   $ master's cascode; gate of Mp0 on its drain (pg)
XMp1 pt pg vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 m=10   $ source tail: 10 x master = 150 uA
XMp1c ps vbp pt vdd sky130_fd_pr__pfet_01v8 W=6 L=0.3 ad=1.74 as=1.74 pd=12.6 ps=12.6 m=10   $ source cascode, W 6 L 0.3 a unit: Vsd ~0.2 V at vcp 1.35 V without leaving saturation

* --- cascode gate lines: one diode each, 7.5 uA ---------------------------------------------
XMn3 vbp icp vss vss sky130_fd_pr__nfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ half a sink unit: 7.5 uA into the vbp diode
XMp3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ vbp diode, 3.3 uA/um at L 1: Vsg ~1.3 V puts vbp ~0.5 V, PMOS tails at Vsd ~0.17 V
XMp4 vbn pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ half a source unit: 7.5 uA into the vbn diode
XMn4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ vbn diode, 24 uA/um at L 1: Vgs ~1.08 V = cascode Vgs + 0.27 V for the NMOS tails

* --- steering switches: on vcp (up: PMOS on upb low; dn: NMOS on dn high) or on vx -------
XMpu vcp upb ps vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6   $ lvt, W 16: ~0.1 V at 200 uA when vcp = 1.35 V (Vsg ~1.4 V); lvt minimum L
XMpux vx up ps vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6   $ matched to XMpu
XMnd vcp dn ns vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ W 4: ~0.05 V at 200 uA when vcp = 0.45 V; minimum L for speed
XMndx vx dnb ns vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matched to XMnd
* gate-load dummies (source = drain, no current): make up/upb load equal dn/dnb load
XMdu ns up ns vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ copy of XMnd's gate on up
XMdub ns upb ns vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ copy of XMnd's gate on upb
XMdd ps dn ps vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6   $ copy of XMpu's gate on dn
XMddb ps dnb ps vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6   $ copy of XMpu's gate on dnb

* --- unity-gain OTA: vx follows vcp.  Two five-transistor OTAs, NMOS-input (works for vcp
* above ~0.75 V) and PMOS-input (below ~1.05 V), outputs tied: together they cover the
* window 0.45..1.35 V.  Non-inverting inputs (diode side) on vcp, so they load vcp by their
* gates only.  7.5 uA each; single pole at vx with Cx.
XMnt ta icp vss vss sky130_fd_pr__nfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ NMOS-input tail, half a unit: 7.5 uA
XMna da vcp ta vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt pair, 2.5 uA/um: Vgs ~0.6 V reaches down to vcp ~0.75 V
XMnb vx vx ta vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matched to XMna
XMpla da da vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mirror load, L 0.5 for gain
XMplb vx da vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matched to XMpla
XMpt tb pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ PMOS-input tail, half a unit: 7.5 uA
XMpa db vcp tb vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt pair: Vsg ~0.55 V reaches up to vcp ~1.05 V
XMpb vx vx tb vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matched to XMpa
XMnla db db vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ mirror load, L 1 for gain
XMnlb vx db vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ matched to XMnla
* vx reservoir: holds vx while one source alone is steered there during a phase error
* (150 uA for 1 ns moves it 75 mV), and sets the OTA's single pole (roughly 10 MHz)
XCx vx vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2.0 pF

* wire loads, estimated at 0.1 fF/um
Cw_n0 n0 vss 1f        $ 10 um
Cw_nt nt vss 6f        $ 60 um across the 10 sink units
Cw_ns ns vss 4f        $ 40 um to the switches
Cw_n2 n2 vss 1f        $ 10 um
Cw_pg pg vss 10f       $ 100 um gate line across the 12 source units and the OTA tail
Cw_p0 p0 vss 1f        $ 10 um
Cw_pt pt vss 6f        $ 60 um across the 10 source units
Cw_ps ps vss 4f        $ 40 um to the switches
Cw_vbn vbn vss 6f      $ 60 um cascode gate line
Cw_vbp vbp vss 6f      $ 60 um cascode gate line
Cw_vx vx vss 5f        $ 50 um: switches, OTA and Cx
Cw_ta ta vss 1f        $ 10 um
Cw_da da vss 1f        $ 10 um
Cw_tb tb vss 1f        $ 10 um
Cw_db db vss 1f        $ 10 um
.ends cp
