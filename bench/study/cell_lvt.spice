.param lvt_wn=3.7 lvt_wp=8.6 lvt_l=0.35 lvt_wt=16.5 lvt_wc=4.75 lvt_cap=18

.subckt ninring_delay_cell inp inn outp outn vctrl vdd vss

* inverters
xmn1 outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w={lvt_wn} l={lvt_l} ad={lvt_wn*0.29} as={lvt_wn*0.29} pd={2*lvt_wn+0.58} ps={2*lvt_wn+0.58}
xmp1 outn inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={lvt_wp} l={lvt_l} ad={lvt_wp*0.29} as={lvt_wp*0.29} pd={2*lvt_wp+0.58} ps={2*lvt_wp+0.58}
xmn2 outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w={lvt_wn} l={lvt_l} ad={lvt_wn*0.29} as={lvt_wn*0.29} pd={2*lvt_wn+0.58} ps={2*lvt_wn+0.58}
xmp2 outp inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w={lvt_wp} l={lvt_l} ad={lvt_wp*0.29} as={lvt_wp*0.29} pd={2*lvt_wp+0.58} ps={2*lvt_wp+0.58}

* load capacitors
xcn outn loadn sky130_fd_pr__cap_mim_m3_1 w={lvt_cap} l={lvt_cap}
xcp outp loadp sky130_fd_pr__cap_mim_m3_1 w={lvt_cap} l={lvt_cap}

* coupling to the opposite output
xmc1 loadn outp vss vss sky130_fd_pr__nfet_01v8 w={lvt_wc} l=0.15 ad={lvt_wc*0.29} as={lvt_wc*0.29} pd={2*lvt_wc+0.58} ps={2*lvt_wc+0.58}
xmc2 loadp outn vss vss sky130_fd_pr__nfet_01v8 w={lvt_wc} l=0.15 ad={lvt_wc*0.29} as={lvt_wc*0.29} pd={2*lvt_wc+0.58} ps={2*lvt_wc+0.58}

* tuning, source on the other half's input
xmt1 loadn vctrl inn vdd sky130_fd_pr__pfet_01v8 w={lvt_wt} l=0.15 ad={lvt_wt*0.29} as={lvt_wt*0.29} pd={2*lvt_wt+0.58} ps={2*lvt_wt+0.58}
xmt2 loadp vctrl inp vdd sky130_fd_pr__pfet_01v8 w={lvt_wt} l=0.15 ad={lvt_wt*0.29} as={lvt_wt*0.29} pd={2*lvt_wt+0.58} ps={2*lvt_wt+0.58}

* estimated wire loads
cw_outn outn vss 3f
cw_outp outp vss 3f
cw_loadn loadn vss {(lvt_cap*lvt_cap*12.4e-3 + 4*lvt_cap*41e-3 + 1)*1f}
cw_loadp loadp vss {(lvt_cap*lvt_cap*12.4e-3 + 4*lvt_cap*41e-3 + 1)*1f}

.ends ninring_delay_cell
