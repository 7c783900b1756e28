.subckt ninring_ring vctrl en b0 b1 b2 b3 p1 n1 p2 n2 p3 n3 vdd vss

* delay cells, each fed through its own input gates
x1 in1p in1n p1 n1 vctrl vdd vss ninring_delay_cell
x2 in2p in2n p2 n2 vctrl vdd vss ninring_delay_cell
x3 in3p in3n p3 n3 vctrl vdd vss ninring_delay_cell

* band capacitors
xbank_p1 p1 b0 b1 b2 b3 vdd vss ninring_cap_bank
xbank_n1 n1 b0 b1 b2 b3 vdd vss ninring_cap_bank
xbank_p2 p2 b0 b1 b2 b3 vdd vss ninring_cap_bank
xbank_n2 n2 b0 b1 b2 b3 vdd vss ninring_cap_bank
xbank_p3 p3 b0 b1 b2 b3 vdd vss ninring_cap_bank
xbank_n3 n3 b0 b1 b2 b3 vdd vss ninring_cap_bank

* enable complement
xmen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives two gate pairs and a hold gate
xmen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; twice the nfet

* input gates, last stage crossed into the first
* Only the gates into the first stage open with en. While they are off, nothing drives in1p and in1n,
* so the hold devices below set the start state without fighting any output.
xgate_1p_n n3 en in1p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; its resistance slows the ring more than its junctions do
xgate_1p_p n3 en_b in1p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the nfet
xgate_1n_n p3 en in1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xgate_1p_n
xgate_1n_p p3 en_b in1n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as xgate_1p_p
xgate_2p_n p1 vdd in2p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; always on, as xgate_1p_n
xgate_2p_p p1 vss in2p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; always on, as xgate_1p_p
xgate_2n_n n1 vdd in2n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; always on, as xgate_1p_n
xgate_2n_p n1 vss in2n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; always on, as xgate_1p_p
xgate_3p_n p2 vdd in3p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; always on, as xgate_1p_n
xgate_3p_p p2 vss in3p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; always on, as xgate_1p_p
xgate_3n_n n2 vdd in3n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; always on, as xgate_1p_n
xgate_3n_p n2 vss in3n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; always on, as xgate_1p_p

* start state, in1p high and in1n low, so every stage waits with p high and n low
xhold_1p in1p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nothing else drives in1p while en is low
xhold_1n in1n en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xhold_1p

* hold dummies, held off, so every input node carries one of each
xdump_1n in1n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xhold_1p
xdumn_1p in1p vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xhold_1n
xdump_2p in2p vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xhold_1p
xdumn_2p in2p vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xhold_1n
xdump_2n in2n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xhold_1p
xdumn_2n in2n vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xhold_1n
xdump_3p in3p vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xhold_1p
xdumn_3p in3p vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xhold_1n
xdump_3n in3n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xhold_1p
xdumn_3n in3n vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xhold_1n
.ends ninring_ring
