* ringamp block, study probe
* ----------------------------------------------------------------------
* probe_lvt.spice     third attempt with low-threshold devices
* ----------------------------------------------------------------------
* Written from the third attempt of the cold-corner study for a schematic
* probe, never for sign-off.
.subckt ringamp vdd vss in out
XM12  p1   bpf  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.25 W=96 nf=48
XM2   a    in   p1   vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=12
XM1   a    in   n1   vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=6
XM11  n1   bf   vss  vss  sky130_fd_pr__nfet_01v8 L=0.25 W=48 nf=24
XM8   t2p  bp   vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.25 W=16 nf=8
XM22  t2p  bpl  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.25 W=16 nf=8
XM4   vp   a    t2p  vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=4
XM3   vn   a    t2n  vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2
XM7   t2n  bn   vss  vss  sky130_fd_pr__nfet_01v8 L=0.25 W=8 nf=4
XM21  t2n  bfl  vss  vss  sky130_fd_pr__nfet_01v8 L=0.25 W=8 nf=4
XM5   out  vp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1
XM6   out  vn   vss  vss  sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.8 nf=1
XM9   bp   bp   vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=2
XM10  bn   bn   vss  vss  sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1
XM13  bf   bf   vss  vss  sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1
XM15  bpf  bf   vss  vss  sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1
XM14  bpf  bpf  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=2
XM17  bfl  bpf  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=2
XM16  bfl  bn   vss  vss  sky130_fd_pr__nfet_01v8 L=0.25 W=16 nf=8
XM18  bfl  bfl  vss  vss  sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1
XM19  bpl  bfl  vss  vss  sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1
XM20  bpl  bpl  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=2
XRB1   bp    rb_1  vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRB2   rb_1  rb_2  vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRB3   rb_2  rb_3  vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRB4   rb_3  rb_4  vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRB5   rb_4  rb_5  vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRB6   rb_5  rb_6  vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRB7   rb_6  rb_7  vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRB8   rb_7  bn    vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRDZ1  vp    rdz_1 vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRDZ2  rdz_1 vn    vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRF1   vdd   rf_1  vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRF2   rf_1  rf_2  vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRF3   rf_2  rf_3  vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRF4   rf_3  rf_4  vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRF5   rf_4  rf_5  vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRF6   rf_5  rf_6  vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRF7   rf_6  rf_7  vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRF8   rf_7  rf_8  vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRF9   rf_8  rf_9  vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRF10  rf_9  rf_10 vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRF11  rf_10 rf_11 vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRF12  rf_11 rf_12 vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRF13  rf_12 rf_13 vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
XRF14  rf_13 bf    vss  sky130_fd_pr__res_xhigh_po_0p35 L=0.6
.ends ringamp
