* three parallel fingers, one swapped, one other size, one other gate
.subckt block VDD VSS A B
X0 a g VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=14
X1 VDD g a VDD sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=14
X2 a g VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=14
X3 a g VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=14
X4 b h VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=14
X5 RAMP VSS sky130_fd_pr__cap_mim_m3_1 l=28.75 w=28.75
C0 a VSS 1.5e-15
C1 a b 2e-16
.ends
