.param series_wn=2.8 series_wp=6.4 series_l=0.35 series_wt=8 series_wc=2 series_cap=6

.subckt ninring_delay_cell inp inn outp outn vctrl vdd vss

* inverters
xmn1 outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w={series_wn} l={series_l} ad={series_wn*0.29} as={series_wn*0.29} pd={2*series_wn+0.58} ps={2*series_wn+0.58}
xmp1 outn inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={series_wp} l={series_l} ad={series_wp*0.29} as={series_wp*0.29} pd={2*series_wp+0.58} ps={2*series_wp+0.58}
xmn2 outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w={series_wn} l={series_l} ad={series_wn*0.29} as={series_wn*0.29} pd={2*series_wn+0.58} ps={2*series_wn+0.58}
xmp2 outp inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w={series_wp} l={series_l} ad={series_wp*0.29} as={series_wp*0.29} pd={2*series_wp+0.58} ps={2*series_wp+0.58}

* load capacitors
xcn outn loadn sky130_fd_pr__cap_mim_m3_1 w={series_cap} l={series_cap}
xcp outp loadp sky130_fd_pr__cap_mim_m3_1 w={series_cap} l={series_cap}

* coupling, from the far plate to the same half's input
xmc1 loadn outp inp vss sky130_fd_pr__nfet_01v8 w={series_wc} l=0.15 ad={series_wc*0.29} as={series_wc*0.29} pd={2*series_wc+0.58} ps={2*series_wc+0.58}
xmc2 loadp outn inn vss sky130_fd_pr__nfet_01v8 w={series_wc} l=0.15 ad={series_wc*0.29} as={series_wc*0.29} pd={2*series_wc+0.58} ps={2*series_wc+0.58}

* tuning, beside the coupling nfet
xmt1 loadn vctrl inp vdd sky130_fd_pr__pfet_01v8 w={series_wt} l=0.15 ad={series_wt*0.29} as={series_wt*0.29} pd={2*series_wt+0.58} ps={2*series_wt+0.58}
xmt2 loadp vctrl inn vdd sky130_fd_pr__pfet_01v8 w={series_wt} l=0.15 ad={series_wt*0.29} as={series_wt*0.29} pd={2*series_wt+0.58} ps={2*series_wt+0.58}

* estimated wire loads
cw_outn outn vss 3f
cw_outp outp vss 3f
cw_loadn loadn vss {(series_cap*series_cap*12.4e-3 + 4*series_cap*41e-3 + 1)*1f}
cw_loadp loadp vss {(series_cap*series_cap*12.4e-3 + 4*series_cap*41e-3 + 1)*1f}

.ends ninring_delay_cell
