* noise_contributors case: input_n as extraction writes it, each finger a device of its own, one finger's
* drain and source swapped, and a resistor from the kit's drawn widths
.subckt input_n vss inp inn itail_n fold_top_a fold_top_b
X1 fold_top_a inn sa vss sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.29 as=14.5 ps=100.58 w=50 l=2
X2 sa inn fold_top_a vss sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.29 as=14.5 ps=100.58 w=50 l=2
X3 fold_top_b inp sb vss sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.29 as=14.5 ps=100.58 w=50 l=2
X4 sa tail vss sky130_fd_pr__res_high_po_2p85 l=12.33
X5 tail tail vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.29 as=14.5 ps=100.58 w=50 l=2
.ends
