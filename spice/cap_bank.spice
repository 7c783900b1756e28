.subckt ninring_cap_bank node b0 b1 b2 b3 vdd vss

* bit 0
xc0 node bot0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 ; about 15 fF, 0.066 of the extracted code-0 node; a 2.8 um unit breaks met3.3c
xs0 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; on resistance well under the stage delay for one unit

* bit 1
xc1a node bot1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 ; as xc0
xc1b node bot1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 ; as xc0
xs1 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; twice bit 0

* bit 2
xc2a node bot2 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 ; as xc0
xc2b node bot2 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 ; as xc0
xc2c node bot2 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 ; as xc0
xc2d node bot2 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 ; as xc0
xs2 bot2 b2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four times bit 0

* bit 3
xc3a node bot3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 ; as xc0
xc3b node bot3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 ; as xc0
xc3c node bot3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 ; as xc0
xc3d node bot3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 ; as xc0
xc3e node bot3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 ; as xc0
xc3f node bot3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 ; as xc0
xc3g node bot3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 ; as xc0
xc3h node bot3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 ; as xc0
xs3 bot3 b3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; eight times bit 0

* bottom-plate leakers
* An off unit's bottom plate follows the node through the MIM, and without these the switch's
* junction clamps it at -0.42 V at ff and 85 C. Each leaker is a low-threshold pfet held off between
* the node and the plate, and its leakage outruns the switch's, so the plate rides above the node's
* low level and stays above +0.4 V there. Its gate sits on vdd, so it adds almost no capacitance.
* The length is 1 um because at 0.35 um the leakers of units that are on drew 6 uA from high nodes
* with en low at ff and 85 C.
xk0 node vdd bot0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; leakage only, follows the bit's weight
xk1 node vdd bot1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice xk0
xk2 node vdd bot2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times xk0
xk3 node vdd bot3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; eight times xk0
.ends ninring_cap_bank
