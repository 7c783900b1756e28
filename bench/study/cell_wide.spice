.param wide_wn=2.3 wide_wp=5.3 wide_ln=0.35 wide_l=0.35 wide_wf=5.6 wide_wg=1.4 wide_wt=23 wide_wc=3.3 wide_cap=15

.subckt ninring_delay_cell inp inn outp outn vctrl vdd vss

* inverters
xmn1 outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w={wide_wn} l={wide_ln} ad={wide_wn*0.29} as={wide_wn*0.29} pd={2*wide_wn+0.58} ps={2*wide_wn+0.58}
xmp1 outn inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wide_wp} l={wide_l} ad={wide_wp*0.29} as={wide_wp*0.29} pd={2*wide_wp+0.58} ps={2*wide_wp+0.58}
xmn2 outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w={wide_wn} l={wide_ln} ad={wide_wn*0.29} as={wide_wn*0.29} pd={2*wide_wn+0.58} ps={2*wide_wn+0.58}
xmp2 outp inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wide_wp} l={wide_l} ad={wide_wp*0.29} as={wide_wp*0.29} pd={2*wide_wp+0.58} ps={2*wide_wp+0.58}

* tuning feed, a finger of each inverter with its own output
xmf1 feedn inp vdd vdd sky130_fd_pr__pfet_01v8 w={wide_wf} l=0.15 ad={wide_wf*0.29} as={wide_wf*0.29} pd={2*wide_wf+0.58} ps={2*wide_wf+0.58}
xmf2 feedp inn vdd vdd sky130_fd_pr__pfet_01v8 w={wide_wf} l=0.15 ad={wide_wf*0.29} as={wide_wf*0.29} pd={2*wide_wf+0.58} ps={2*wide_wf+0.58}
xmg1 feedn inp vss vss sky130_fd_pr__nfet_01v8 w={wide_wg} l=0.15 ad={wide_wg*0.29} as={wide_wg*0.29} pd={2*wide_wg+0.58} ps={2*wide_wg+0.58}
xmg2 feedp inn vss vss sky130_fd_pr__nfet_01v8 w={wide_wg} l=0.15 ad={wide_wg*0.29} as={wide_wg*0.29} pd={2*wide_wg+0.58} ps={2*wide_wg+0.58}

* load capacitors
xcn outn loadn sky130_fd_pr__cap_mim_m3_1 w={wide_cap} l={wide_cap}
xcp outp loadp sky130_fd_pr__cap_mim_m3_1 w={wide_cap} l={wide_cap}

* coupling to the opposite output
xmc1 loadn outp vss vss sky130_fd_pr__nfet_01v8 w={wide_wc} l=0.15 ad={wide_wc*0.29} as={wide_wc*0.29} pd={2*wide_wc+0.58} ps={2*wide_wc+0.58}
xmc2 loadp outn vss vss sky130_fd_pr__nfet_01v8 w={wide_wc} l=0.15 ad={wide_wc*0.29} as={wide_wc*0.29} pd={2*wide_wc+0.58} ps={2*wide_wc+0.58}

* tuning, from the feed
xmt1 loadn vctrl feedn vdd sky130_fd_pr__pfet_01v8 w={wide_wt} l=0.15 ad={wide_wt*0.29} as={wide_wt*0.29} pd={2*wide_wt+0.58} ps={2*wide_wt+0.58}
xmt2 loadp vctrl feedp vdd sky130_fd_pr__pfet_01v8 w={wide_wt} l=0.15 ad={wide_wt*0.29} as={wide_wt*0.29} pd={2*wide_wt+0.58} ps={2*wide_wt+0.58}

* estimated wire loads
cw_outn outn vss 3f
cw_outp outp vss 3f
cw_feedn feedn vss 1f
cw_feedp feedp vss 1f
cw_loadn loadn vss {(wide_cap*wide_cap*12.4e-3 + 4*wide_cap*41e-3 + 1)*1f}
cw_loadp loadp vss {(wide_cap*wide_cap*12.4e-3 + 4*wide_cap*41e-3 + 1)*1f}

.ends ninring_delay_cell
