.subckt isabo_level_up VDDD VDD VSS IN OUT HOLD

* complement on the logic supply
* thick oxide still switches at 1.08 V and leaks far less than the thin
xinvn inb IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinvp inb IN VDDD VDDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* pull-downs see only VDDD on their gates, so they are wide and the loads
* narrow and long, to win at 1.08 V against 3.6 V
xdowna x IN VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xdownb OUT inb VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* cross-coupled loads
* the output is taken straight from the latch, since its loads are a few
* gates; the load pmos still pulls 20 fF up in a few ns
xupa x OUT VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xupb OUT x VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* rest state without the logic supply
* HOLD pulls OUT low against xupb, then xupa lifts x and turns xupb off, so
* the latch rests with no current while both logic-side pull-downs are off
xhold OUT HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends isabo_level_up
