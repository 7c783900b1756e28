* ring on its own supply, everything else on vdd
vring vring 0 {vdd}
vdd vdd 0 {vdd}

* control, enable and band code through 50 ohm
vcontrol control 0 {vdd/3}
rcontrol control vctrl 50
ven en_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
ren en_source en 50
vb0 b0_source 0 0
rb0 b0_source b0 50
vb1 b1_source 0 0
rb1 b1_source b1 50
vb2 b2_source 0 0
rb2 b2_source b2 50
vb3 b3_source 0 0
rb3 b3_source b3 50

* ring with its converter, dummies and the converter's loads
xring vctrl en b0 b1 b2 b3 p1 n1 p2 n2 p3 n3 vring 0 ninring_ring
xconv p3 n3 clk_out vdd 0 ninring_d2s
xdummy1 p1 n1 spare1 vdd 0 ninring_d2s
xdummy2 p2 n2 spare2 vdd 0 ninring_d2s
xclkload clk_out 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_4
xdiv clk_out clk_div4 vdd 0 ninring_prescaler
xdivload clk_div4 0 0 vdd vdd div_clock sky130_fd_sc_hd__clkbuf_1
cw_clk clk_out 0 3f

* extraction allowance, set from the control block
cextra_p1 p1 0 1e-18
cextra_n1 n1 0 1e-18
cextra_p2 p2 0 1e-18
cextra_n2 n2 0 1e-18
cextra_p3 p3 0 1e-18
cextra_n3 n3 0 1e-18
