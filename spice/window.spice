* =============================================================================
* window.spice: window comparator on the differencing output
* =============================================================================

.subckt window VOUT VTH_HI VTH_LO CMP FLAG PD VDD VSS

* above and below the window; each samples its inputs before it fires
xabove VOUT   VTH_HI CMP above VDD VSS strongarm
xbelow VTH_LO VOUT   CMP below VDD VSS strongarm

* decisions cleared in power-down
* Each latch output is pulled low while PD is high, so that both latches
* leave power-up and every wake with FLAG low, never in a state left by the
* supply ramp. The StrongARM is precharged then, so the NOR latch behind it
* follows without a fight.
xmclr1 above PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclr2 below PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold decoupling: 1 pF MIM each, 22 x 22 um
* holds a threshold against a sampling switch's charge and the hold
* cap's share at reclose (about 10 fC: 10 mV, gone in a few ns)
xcap_hi VTH_HI VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xcap_lo VTH_LO VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

* OR of the two decisions: minimum NOR, hvt series pair at twice the width
* hvt PMOS: off in power-down, leaks pA at 70 C (min-L pfet_01v8: 32 nA/um)
xmor1 flag_b above VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmor2 flag_b below VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmor3 nor_mid above VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmor4 flag_b below nor_mid VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter: twice minimum, drives the FLAG line to the sequencer
xmor5 FLAG flag_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmor6 FLAG flag_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends window
