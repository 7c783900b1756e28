.subckt ninring_delay_cell inp inn outp outn vctrl vdd vss

* inverters
xmn1 outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=2.3 l=0.35 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; low threshold, so the ring spreads 2.1 times and not 2.7; 0.8 um2 of gate for matching
xmp1 outn inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.3 l=0.35 ad=1.537 as=1.537 pd=11.18 ps=11.18 ; 2.3 times the nfet, even rise and fall
xmn2 outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.3 l=0.35 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; mirror of xmn1
xmp2 outp inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.3 l=0.35 ad=1.537 as=1.537 pd=11.18 ps=11.18 ; mirror of xmp1

* feed fingers, each half's input inverted onto its own node
* The tuning branch draws its charge here and not from the ring node, because the start gates
* in front of the first stage would starve a branch fed from the input.
xmf1 feedn inp vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 ; about the inverter pfet's current, so feedn rises with the output
xmg1 feedn inp vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; only empties feedn between edges
xmf2 feedp inn vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 ; mirror of xmf1
xmg2 feedp inn vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; mirror of xmg1

* load capacitors
xcn outn loadn sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; about 460 fF, large against loadn so the far plate follows the feed
xcp outp loadp sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; mirror of xcn

* coupling to the opposite output
xmc1 loadn outp vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 ; empties loadn within the rise of outp
xmc2 loadp outn vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 ; mirror of xmc1

* tuning
* While feedn is high and outp has not yet fallen, xmt1 and xmc1 conduct together, so the branch
* carries DC from vdd to vss for part of each cycle (about 30 uA a half at tt and mid-scale).
xmt1 loadn vctrl feedn vdd sky130_fd_pr__pfet_01v8 w=23 l=0.15 ad=6.67 as=6.67 pd=46.58 ps=46.58 ; minimum length, still on at 0.54 V at ss and -40 C
xmt2 loadp vctrl feedp vdd sky130_fd_pr__pfet_01v8 w=23 l=0.15 ad=6.67 as=6.67 pd=46.58 ps=46.58 ; mirror of xmt1

* estimated wire loads
* loadn and loadp hold the metal3 bottom plate over substrate and 1 fF of wiring.
cw_outn outn vss 3f
cw_outp outp vss 3f
cw_feedn feedn vss 1f
cw_feedp feedp vss 1f
cw_loadn loadn vss 6.3f
cw_loadp loadp vss 6.3f

.ends ninring_delay_cell
