* CTLE

.subckt ctle V1 OUTP PEAK0 PEAK1 PEAK2 EN VDD VSS

* enable inverter, minimum size for the two headers
xen_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LF header, 11 um for the 90 uA of the LF PMOS
* Its drop matches the first and final stage headers, so the LF current into OUTP stays near zero with V1 at
* its trip point. L is 0.18 um because a 0.15 um header leaks at ff_hot.
xhead vddi enb VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.18 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58

* HP header, 14 um per unit finger of replica and HP current at the default setting
* The replicas and the HP fingers share it, so the fingers stay balanced while the drop moves with the code.
xhead_hp vddh enb VDD VDD sky130_fd_pr__pfet_01v8 w=70 l=0.18 nf=5 ad=12.18 as=12.18 pd=85.74 ps=85.74

* LF transconductor, three PMOS units and one NMOS unit
* Its degenerated gm times Rf2 sets the transimpedance. The mean photocurrent pulls V1 down by Rf1 times the
* mean, about 0.23 V at 30 uA, which turns an NMOS off at ss_cold, so the PMOS carries most of the gm and
* keeps it as V1 falls.
xlf_p OUTP V1 srcp vddi sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16
xlf_n OUTP V1 srcn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LF sink, two NMOS units on biasn
* It takes the rest of the PMOS current without gm from V1. biasn sits at the units' trip point, so the sink
* tracks the PMOS over the corners.
xlf_sink OUTP biasn srcsink VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* degeneration, 3.0 k, 14.7 k and 2.3 k
* The values null the LF current into OUTP with V1 at its trip point.
xrs_p vddi srcp VSS sky130_fd_pr__res_high_po w=0.69 l=5.3
xrs_n srcn VSS VSS sky130_fd_pr__res_high_po w=0.69 l=30
xrs_sink srcsink VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.7

* HP bias replicas, quarter fingers with their rail switches held on
* The HP fingers are quarters of the unit finger (0.5/0.15 and 1.5/0.35 um), which trip about 15 mV above
* the unit. Each replica is the same quarter with the same switches, so it biases the fingers at their own
* trip point, and switching a finger on or off moves little current into OUTP.
* NMOS bias, four quarters
xrep_nn0 biasn biasn snn0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrsw_nn0 snn0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_pn0 biasn biasn spn0 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrsw_pn0 spn0 VSS vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep_nn1 biasn biasn snn1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrsw_nn1 snn1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_pn1 biasn biasn spn1 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrsw_pn1 spn1 VSS vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep_nn2 biasn biasn snn2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrsw_nn2 snn2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_pn2 biasn biasn spn2 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrsw_pn2 spn2 VSS vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep_nn3 biasn biasn snn3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrsw_nn3 snn3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_pn3 biasn biasn spn3 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrsw_pn3 spn3 VSS vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PMOS bias, eight quarters, 1/gm about 400 ohm at tt
* The coupling current returns through this node, so its 1/gm adds to the gate bias resistor. It is kept
* apart from the NMOS bias and under a third of the resistor, because its spread over the corners raises
* the boost at ss_cold.
xrep_np0 biasp biasp snp0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrsw_np0 snp0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_pp0 biasp biasp spp0 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrsw_pp0 spp0 VSS vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep_np1 biasp biasp snp1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrsw_np1 snp1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_pp1 biasp biasp spp1 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrsw_pp1 spp1 VSS vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep_np2 biasp biasp snp2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrsw_np2 snp2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_pp2 biasp biasp spp2 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrsw_pp2 spp2 VSS vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep_np3 biasp biasp snp3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrsw_np3 snp3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_pp3 biasp biasp spp3 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrsw_pp3 spp3 VSS vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep_np4 biasp biasp snp4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrsw_np4 snp4 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_pp4 biasp biasp spp4 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrsw_pp4 spp4 VSS vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep_np5 biasp biasp snp5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrsw_np5 snp5 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_pp5 biasp biasp spp5 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrsw_pp5 spp5 VSS vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep_np6 biasp biasp snp6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrsw_np6 snp6 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_pp6 biasp biasp spp6 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrsw_pp6 spp6 VSS vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep_np7 biasp biasp snp7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrsw_np7 snp7 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_pp7 biasp biasp spp7 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrsw_pp7 spp7 VSS vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* NMOS bias decoupling, 1 pF
* No signal reaches this node, so the capacitor only filters the replica noise that every HP NMOS shares
* (16 nA of input noise at tt), and it charges through four quarters in about 1 ns at wake-up.
xcdec biasn VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* power-down clamps, minimum size
xoff_n biasn enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_p biasp enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS coupling, 70 fF
* Only the PMOS gates are high-passed. The PMOS gm rises from ss_cold to ff_hot more than the NMOS gm,
* so the boost falls less at ff_hot, where the first stage is slowest.
xcc V1 gp sky130_fd_pr__cap_mim_m3_1 w=5.766 l=5.766

* PMOS gate bias, 1.5 k
* With 70 fF, the gates of ten quarters and the replica's 1/gm it puts the high-pass corner at 880 MHz at
* tt, so the boost keeps rising to 600 MHz and the 50 MHz gain stays within 0.3 dB at the steepest code.
xrb gp biasp VSS sky130_fd_pr__res_high_po w=0.69 l=2.022

* bit inverters for the PMOS switches, the enable inverter's size
xinv0_n pb0 PEAK0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0_p pb0 PEAK0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1_n pb1 PEAK1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_p pb1 PEAK1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2_n pb2 PEAK2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_p pb2 PEAK2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HP fingers, quarters with a switch at each rail end
* Each switch is under a tenth of its device's 1/gm at tt (the unit's 2 and 6 um, at 0.15 um). Fixed and
* switched fingers carry the same switches, so every finger matches its replicas. Switching at the rails
* moves no capacitor's charge, because the gates, the coupling capacitor and the bias nodes keep their
* voltages at every code.
* three fixed fingers, so that code 0 has boost enough to keep the first step under 1 dB
xhp_nf0 OUTP biasn snf0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw_nf0 snf0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp_pf0 OUTP gp spf0 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsw_pf0 spf0 VSS vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhp_nf1 OUTP biasn snf1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw_nf1 snf1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp_pf1 OUTP gp spf1 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsw_pf1 spf1 VSS vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhp_nf2 OUTP biasn snf2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw_nf2 snf2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp_pf2 OUTP gp spf2 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsw_pf2 spf2 VSS vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PEAK0, one finger
xhp_na0 OUTP biasn sna0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw_na0 sna0 PEAK0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp_pa0 OUTP gp spa0 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsw_pa0 spa0 pb0 vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PEAK1, two fingers
xhp_nb0 OUTP biasn snb0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw_nb0 snb0 PEAK1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp_pb0 OUTP gp spb0 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsw_pb0 spb0 pb1 vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhp_nb1 OUTP biasn snb1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw_nb1 snb1 PEAK1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp_pb1 OUTP gp spb1 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsw_pb1 spb1 pb1 vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PEAK2, four fingers
xhp_nc0 OUTP biasn snc0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw_nc0 snc0 PEAK2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp_pc0 OUTP gp spc0 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsw_pc0 spc0 pb2 vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhp_nc1 OUTP biasn snc1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw_nc1 snc1 PEAK2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp_pc1 OUTP gp spc1 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsw_pc1 spc1 pb2 vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhp_nc2 OUTP biasn snc2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw_nc2 snc2 PEAK2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp_pc2 OUTP gp spc2 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsw_pc2 spc2 pb2 vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhp_nc3 OUTP biasn snc3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw_nc3 snc3 PEAK2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp_pc3 OUTP gp spc3 vddh sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsw_pc3 spc3 pb2 vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends ctle
