* a hand-written ring cell in the form of signoff's flat Magic extraction: three inverters, nodes n1-n3
.subckt ring n1 n2 n3 TOP BOT NB PB
X0 n1 n3 TOP PB sky130_fd_pr__pfet_01v8 ad=0.644 pd=5.16 as=0.644 ps=5.16 w=2.3 l=0.15
X1 n1 n3 BOT NB sky130_fd_pr__nfet_01v8 ad=0.3248 pd=2.88 as=0.3248 ps=2.88 w=1.16 l=0.15
X2 n2 n1 TOP PB sky130_fd_pr__pfet_01v8 ad=0.644 pd=5.16 as=0.644 ps=5.16 w=2.3 l=0.15
X3 n2 n1 BOT NB sky130_fd_pr__nfet_01v8 ad=0.3248 pd=2.88 as=0.3248 ps=2.88 w=1.16 l=0.15
X4 n3 n2 TOP PB sky130_fd_pr__pfet_01v8 ad=0.644 pd=5.16 as=0.644 ps=5.16 w=2.3 l=0.15
X5 n3 n2 BOT NB sky130_fd_pr__nfet_01v8 ad=0.3248 pd=2.88 as=0.3248 ps=2.88 w=1.16 l=0.15
Cw0 BOT NB 8e-16
Cw1 NB PB 2.2e-15
Cw2 PB TOP 8e-16
Cw3 BOT n1 3e-16
Cw4 BOT n2 3e-16
Cw5 BOT n3 2.5e-16
Cw6 NB n1 2e-16
Cw7 NB n2 2e-16
Cw8 NB n3 6.5e-16
Cw9 PB n1 1.5e-16
Cw10 PB n2 1.5e-16
Cw11 PB n3 2e-16
Cw12 TOP n1 6e-16
Cw13 TOP n2 6e-16
Cw14 TOP n3 6.5e-16
Cw15 n1 n2 1.4e-16
Cw16 n1 n3 2e-16
Cw17 n2 n3 2e-16
.ends ring
