.subckt ninring_clamp cal vctrl vdd vss

* enable inverter
xmn1 cal_n cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, its load is two switch gates
xmp1 cal_n cal vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a little over twice the nfet, even edges

* divider switches
xmp2 top cal_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.87 k on at tt, 1.12 k at ss cold, about twice the bottom switch so the tap stays near a third
xmn2 bottom cal vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.40 k on at tt, 0.26 to 0.49 k over the crossings, 5% of a unit

* divider, three equal units
xr1 top middle vss sky130_fd_pr__res_high_po w=0.35 l=7.3 ; 8.2 k unit, 25 k in all keeps the divider near 0.13 mW
xr2 middle tap vss sky130_fd_pr__res_high_po w=0.35 l=7.3 ; same unit as xr1, matched
xr3 tap bottom vss sky130_fd_pr__res_high_po w=0.35 l=7.3 ; same unit as xr1, matched

* transmission gate to vctrl
xmn3 tap cal vctrl vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.36 k at tt, 0.56 k at ss cold with the source at the tap, a tenth of the divider's 5.6 k
xmp3 tap cal_n vctrl vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off with its source at a third of the supply, kept so its charge partly cancels the nfet's at turn-off

* estimated wire loads
ccal_n cal_n vss 2f
ctop top vss 1f
cmiddle middle vss 1f
ctap tap vss 2f
cbottom bottom vss 1f

.ends ninring_clamp
