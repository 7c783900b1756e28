.subckt ninring_delay_cell inp inn outp outn vctrl vdd vss

* inverters
xmn1 outn inp vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=0.15 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 ; 480 MHz at band 7 within the 2.4 mW ring budget
xmp1 outn inp vdd vdd sky130_fd_pr__pfet_01v8 w=4.9 l=0.15 ad=1.421 as=1.421 pd=10.38 ps=10.38 ; twice the nfet, even rise and fall
xmn2 outp inn vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=0.15 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 ; mirror of xmn1
xmp2 outp inn vdd vdd sky130_fd_pr__pfet_01v8 w=4.9 l=0.15 ad=1.421 as=1.421 pd=10.38 ps=10.38 ; mirror of xmp1

* load capacitors, bottom plate on loadn and loadp
xcn outn loadn sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; about 660 fF, large against loadn yet small enough to settle soon after enable
xcp outp loadp sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; mirror of xcn

* coupling to the opposite output
xmc1 loadn outp vss vss sky130_fd_pr__nfet_01v8 w=4.75 l=0.15 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 ; empties loadn within the rise of outp
xmc2 loadp outn vss vss sky130_fd_pr__nfet_01v8 w=4.75 l=0.15 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 ; mirror of xmc1

* tuning
* The source is the input of the other half, which is high while outn is high and xmc1 is off, so the
* charge goes through the capacitor into outn and never to vss. The n-well is on vdd, the source level
* while the pfet conducts, so the loadn junction stays reverse biased when inn falls.
xmt1 loadn vctrl inn vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 ; minimum length, sets the control gain
xmt2 loadp vctrl inp vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 ; mirror of xmt1

* estimated wire loads
* The loadn and loadp values hold the metal3 bottom plate over substrate (12.4 aF/um2 and 41 aF/um
* from the kit's Magic extraction rules) and 1 fF of wiring.
cw_outn outn vss 3f
cw_outp outp vss 3f
cw_loadn loadn vss 8.0f
cw_loadp loadp vss 8.0f

.ends ninring_delay_cell
