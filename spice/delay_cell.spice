.subckt ninring_delay_cell inp inn outp outn vctrl vdd vss

* inverters
xmn1 outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=3.1 l=0.35 ad=0.899 as=0.899 pd=6.78 ps=6.78 ; low threshold for less spread, wide enough for 432 MHz at band 0 at ss once extracted
xmp1 outn inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.35 ad=2.088 as=2.088 pd=14.98 ps=14.98 ; 2.3 times the nfet, even rise and fall
xmn2 outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.1 l=0.35 ad=0.899 as=0.899 pd=6.78 ps=6.78 ; mirror of xmn1
xmp2 outp inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.35 ad=2.088 as=2.088 pd=14.98 ps=14.98 ; mirror of xmp1

* feed fingers, each half's input inverted onto its own node
* The tuning branch draws its charge here and not from the ring node, because the start gates
* in front of the first stage would starve a branch fed from the input.
xmf1 feedn inp vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98 ; about the inverter pfet's current, so feedn rises with the output
xmg1 feedn inp vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 ; only empties feedn between edges
xmf2 feedp inn vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98 ; mirror of xmf1
xmg2 feedp inn vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 ; mirror of xmg1

* load capacitors
xcn outn loadn sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; about 460 fF, large against loadn so the far plate follows the feed
xcp outp loadp sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; mirror of xcn

* coupling to the opposite output
xmc1 loadn outp vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; empties loadn within the rise of outp
xmc2 loadp outn vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; mirror of xmc1

* tuning
* While feedn is high and outp has not yet fallen, xmt1 and xmc1 conduct together, so the branch
* carries DC from vdd to vss for part of each cycle (about 34 uA a half at tt and mid-scale).
xmt1 loadn vctrl feedn vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=7.308 as=7.308 pd=50.98 ps=50.98 ; minimum length, still on at 0.54 V at ss and -40 C
xmt2 loadp vctrl feedp vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=7.308 as=7.308 pd=50.98 ps=50.98 ; mirror of xmt1
.ends ninring_delay_cell
