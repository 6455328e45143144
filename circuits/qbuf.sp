*-------------------------------------------------------------------------------
* qbuf.sp   slicers on a ring pair, CMOS into 100 fF
*-------------------------------------------------------------------------------
.subckt qbuf vdd vss inp inn outp outn
* outp is high while inp is high (inn low), outn the other way

*---- slicers ------------------------------------------------------------------
XMSan sa inp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ W 3/6: sigma(trip) ~5.8 mV (the kit inverter's 5 mV at W 4/8, by area), 0.48 deg at 2.9 V/ns
XMSap sa inp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSbn sb inn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ as XMSan
XMSbp sb inn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

*---- cross pair: sa and sb switch together, at the pair's crossing -------------
* W 0.5/1 left the single-ended shape (nodes rise slower than they fall, 43 % high at the
* trip) in the outputs, 4.5 % of duty error; W 4/8 kicked back into the ring and moved it
XMXan sa sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ W 2/4: buffered duty within 0.6 % on the ring at tt
XMXap sa sb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXbn sb sa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXbp sb sa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

*---- restore and drivers -------------------------------------------------------
XMRan ra sa vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRap ra sa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRbn rb sb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRbp rb sb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMDan outn ra vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ fan-out ~5 into 100 fF
XMDap outn ra vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDbn outp rb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDbp outp rb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

*---- wire loads (0.26 fF/um) -----------------------------------------------------
Cw_sa sa vss 2f
Cw_sb sb vss 2f
Cw_ra ra vss 1f
Cw_rb rb vss 1f
.ends qbuf
