** noise_contributors case: the schematic netlist of input_n as xschem writes it
**.subckt input_n vss inp inn itail_n fold_top_a fold_top_b
*.iopin vss
XM1a fold_top_a inn sa vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=100 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM1b fold_top_b inp sb vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=50 nf=1 mult=1 m=1
XRsa sa tail vss sky130_fd_pr__res_high_po W=2.85 L=12.33 mult=1 m=1
**.ends
.end
