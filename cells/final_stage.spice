* Final stage

.subckt final_stage OUTP OUTN EN VDD VSS

* enable inverter
xen_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* header
xhead vddi enb VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.18 nf=16 ad=23.2 as=24.65 pd=180.64 ps=191.93

* gain inverter, unit fingers
xn OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.08 as=2.6 pd=20.16 ps=25.2
xp OUTN OUTP vddi vddi sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.24 as=7.8 pd=52.16 ps=65.2

* feedback resistor
xrf OUTP OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=4.6

* power-down clamp
xoff OUTN enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

cw_outp OUTP VSS 5f
cw_outn OUTN VSS 5f
cw_vddi vddi VSS 15f
.ends final_stage
