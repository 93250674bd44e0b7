* ivex_drv4: four-port output macro, one non-inverting two-stage buffer per port
* Diffusion areas and perimeters follow the kit's schematic symbols for nf fingers (0.29 um of diffusion beside the gate).

* PORT 0: standard devices
.subckt ivex_port0 in out VPWR VGND
XP1 mid in VPWR VPWR sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 mid in VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 out mid VPWR VPWR sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XN2 out mid VGND VGND sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ivex_port0

* PORT 1: low-threshold devices
.subckt ivex_port1 in out VPWR VGND
XP1 mid in VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 mid in VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 out mid VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XN2 out mid VGND VGND sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ivex_port1

* PORT 2: high-threshold pfet, standard nfet
.subckt ivex_port2 in out VPWR VGND
XP1 mid in VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 mid in VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 out mid VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XN2 out mid VGND VGND sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ivex_port2

* PORT 3: thick-oxide devices
* Four output fingers each, because at 1.8 V these devices carry about a fifth of the thin-oxide current.
.subckt ivex_port3 in out VPWR VGND
XP1 mid in VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1 mid in VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 out mid VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XN2 out mid VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
.ends ivex_port3

* TOP CELL
.subckt ivex_drv4 in0 in1 in2 in3 out0 out1 out2 out3 VPWR VGND
X0 in0 out0 VPWR VGND ivex_port0
X1 in1 out1 VPWR VGND ivex_port1
X2 in2 out2 VPWR VGND ivex_port2
X3 in3 out3 VPWR VGND ivex_port3
.ends ivex_drv4
