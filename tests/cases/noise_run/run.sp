* noise_contributors case: the top level as signoff writes it, with a plain resistor in the top cell
.include cells.spice
.subckt courail vdd vss inp inn out
xin_n vss inp inn itail_n fold_top_a fold_top_b input_n
rw out vss 1k
.ends courail
vin in_source 0 dc 2.5 ac 1
xdut vdd 0 inp out out courail
